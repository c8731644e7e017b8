# Small limits file for the sweep tests (made-up corners)

kind = "models"
kit = "asap7"

[[corner]]
name = "tt_0p60v_50c"
process = "tt"
vdd = 0.60
temp = 50
params = { cap_scale = 1.0, wire_cap = 0.2e-15 }

[[corner]]
name = "ss_0p55v_120c"
process = "ss"
vdd = 0.55
temp = 120
params = { cap_scale = 1.2, wire_cap = 0.35e-15 }

[[corner]]
name = "ff_0p65v_m20c"
process = "ff"
vdd = 0.65
temp = -20
params = { cap_scale = 0.8, wire_cap = 0.2e-15 }

[[spec]]
name = "edge"
figure = "buffer.slew_ps"
max = 16.5
unit = "ps"

[[spec]]
name = "duty"
figure = "buffer.duty_error_pct"
min = -0.5
max = 0.5
unit = "%"

[[spec]]
name = "span"
figure = "chain.span_periods"
min = 1.0
unit = "periods"
corners = ["ss_0p55v_120c"]
reason = "The chain spans a whole period at the slow corner only."
