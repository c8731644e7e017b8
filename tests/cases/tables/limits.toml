# Limits of the table generator's test configuration

kind = "models"
kit = "asap7"

[[corner]]
name = "tt_0p70v_25c"
process = "tt"
vdd = 0.70
temp = 25
params = { cap_scale = 1.0, wire_cap = 0.15e-15, vt_sigma_2fin = 0.015 }

[[corner]]
name = "ss_0p665v_105c"
process = "ss"
vdd = 0.665
temp = 105
params = { cap_scale = 1.1, wire_cap = 0.15e-15, vt_sigma_2fin = 0.015 }

[[corner]]
name = "ff_0p735v_m40c"
process = "ff"
vdd = 0.735
temp = -40
params = { cap_scale = 0.9, wire_cap = 0.15e-15, vt_sigma_2fin = 0.015 }

[[spec]]
name = "swing"
figure = "model.swing_v"
min = 1
max = 5
unit = "V"
about = "Output swing at the pin (model, fitted to block benches at this corner)"

[[spec]]
name = "edge"
figure = "clkbuf.edge_ps"
max = 10
unit = "ps"
about = "Edge of the test clock into 20 fF. Held to the rising edge's limit (clock buffer bench, transistors, schematic)"

[[spec]]
name = "span"
figure = "tdc.span_periods"
min = 1
unit = "periods"
corners = ["ss_0p665v_105c"]
reason = "The span row holds at the slow corner."
about = "Span at the slow corner (TDC bench, transistors, schematic)"

[[spec]]
name = "route"
figure = "flow.route_violations"
max = 0
unit = "violations"
corners = ["tt_0p70v_25c"]
reason = "The flow runs once."
about = "Route violations of the logic"
