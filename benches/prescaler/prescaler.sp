Prescaler bench

* Bench inverter
.subckt bench_inverter a y vdd vss fins=3
Nbench_p y a vdd vdd pmos_rvt l=20n nfin={fins}
Nbench_n y a vss vss nmos_rvt l=20n nfin={fins}
.ends bench_inverter

.param period_low=833.333p period_high=100p edge=12.5p

* Supplies
Vdrive drive 0 {vdd}
Vlow   supply_low 0 {vdd}
Vhigh  supply_high 0 {vdd}

* Oscillator phases
* Each source first falls one period in, so the inverter output rises near every whole period. The low
* source and the enable corners sit a few picoseconds off the 100 ps grid of the high source.
Vosc_low  osc_low  0 PULSE({vdd} 0 {period_low+3p} {edge} {edge} {period_low/2-edge} {period_low})
Vosc_high osc_high 0 PULSE({vdd} 0 {period_high} {edge} {edge} {period_high/2-edge} {period_high})
Xbuffer_low  osc_low  in_low  drive 0 bench_inverter fins=4
Xbuffer_high osc_high in_high drive 0 bench_inverter fins=4
Cwire_low  in_low  0 {wire_cap}
Cwire_high in_high 0 {wire_cap}

* Enables from the reference logic
* en of the low instance rises in the high phase of in and falls in its low phase. The high instance has the
* opposite phases, so the gate is opened and closed once from each phase of in. The low instance closes just
* after its second output edge and before the high instance, which bounds the length of the run.
Vref_low  ref_low  0 PWL(0 {vdd} 6.113n {vdd} 6.133n 0 19.736n 0 19.756n {vdd})
Vref_high ref_high 0 PWL(0 {vdd} 6.143n {vdd} 6.163n 0 20.008n 0 20.028n {vdd})
Xlogic_low  ref_low  en_low  drive 0 bench_inverter fins=3
Xlogic_high ref_high en_high drive 0 bench_inverter fins=3

* Prescalers
Xlow  in_low  en_low  out_low  supply_low  0 prescaler
Xhigh in_high en_high out_high supply_high 0 prescaler

* Counter clock input and its route
Xcounter_low  out_low  counter_low  drive 0 bench_inverter fins=2
Xcounter_high out_high counter_high drive 0 bench_inverter fins=2
Croute_low  out_low  0 {1f*cap_scale}
Croute_high out_high 0 {1f*cap_scale}

* Counter clock loads
* Load each counter clock net with a wire. Without it Newton fails at an output edge at the fast corner
* with a 2.3 ps step.
Cload_low  counter_low  0 {wire_cap}
Cload_high counter_high 0 {wire_cap}

.control
set num_threads=1
option method=trap klu

* Run the gated-off stretch from the power-up state at a fine step
* The operating point of this deck does not converge at the fast, cold corner, even with gmin and source
* stepping, so each run starts from zero and settles in reset before any figure is taken. The gated-off
* power is a few nanowatts beside the switching current of the gates on in, and a step above 0.9 ps moves
* it by several percent, so this run stops before the enables rise. A 1 ps step lands a femtosecond short
* of source corners on the 100 ps grid and ngspice stops with a time step too small.
tran 1p 6.05n 0 0.9p uic

* Check that each run reached its end
* ngspice runs the control block even after an aborted transient. Every figure is divided by one of these
* flags, so a short run gives an error and no figures.
let whole_idle = vecmax(time) ge 6.04n

* Measure supply power gated off with the clock running
* Power is integrated over the simulator's own time points, since a resampled average of the switching
* spikes is off by nanoamperes.
let native = length(time)
let native_last = native - 1
let native_before = native - 2
let step = time[1,$&native_last] - time[0,$&native_before]
let middle = (time[1,$&native_last] + time[0,$&native_before]) / 2
let low_drawn = -i(vlow) * v(supply_low)
let high_drawn = -i(vhigh) * v(supply_high)
let low_power = (low_drawn[1,$&native_last] + low_drawn[0,$&native_before]) / 2
let high_power = (high_drawn[1,$&native_last] + high_drawn[0,$&native_before]) / 2
let idle_low_window = (middle ge 1.66667n) * (middle lt 5.83333n) * step
let idle_high_window = (middle ge 2n) * (middle lt 6n) * step
let gated_leak_low_uw = mean(low_power * idle_low_window) / mean(idle_low_window) * 1e6 / whole_idle
let gated_leak_high_uw = mean(high_power * idle_high_window) / mean(idle_high_window) * 1e6 / whole_idle
let gated_leak_uw = max(gated_leak_low_uw, gated_leak_high_uw)
echo "gated_leak_low_uw = $&gated_leak_low_uw"
echo "gated_leak_high_uw = $&gated_leak_high_uw"
echo "gated_leak_uw = $&gated_leak_uw"

* Run the whole stimulus at a coarse step
* No spacing of the source corners is a whole number of 2.3 ps steps, so the step cannot walk onto them.
tran 1p 22n 0 2.3p uic
let whole_run = vecmax(time) ge 21.99n

* Measure supply power while counting at 10 GHz
let native = length(time)
let native_last = native - 1
let native_before = native - 2
let step = time[1,$&native_last] - time[0,$&native_before]
let middle = (time[1,$&native_last] + time[0,$&native_before]) / 2
let high_drawn = -i(vhigh) * v(supply_high)
let high_power = (high_drawn[1,$&native_last] + high_drawn[0,$&native_before]) / 2
let count_window = (middle ge 10n) * (middle lt 18n) * step
let count_high_uw = mean(high_power * count_window) / mean(count_window) * 1e6 / whole_run
echo "count_high_uw = $&count_high_uw"

* Resample on a 1 ps grid
linearize v(drive) v(in_low) v(in_high) v(en_low) v(en_high) v(out_low) v(out_high) v(xlow.gated) v(xhigh.gated) i(vlow) i(vhigh)
let supply = mean(v(drive))
let half = supply/2
let points = length(time)
let last = points - 1
let before = points - 2
let stamp = time[1,$&last]
let never = 1

* Mark rising and falling crossings after the power-up settles
let settled = stamp gt 1n
let in_low_up = (v(in_low)[1,$&last] ge half) * (v(in_low)[0,$&before] lt half) * settled
let in_high_up = (v(in_high)[1,$&last] ge half) * (v(in_high)[0,$&before] lt half) * settled
let out_low_up = (v(out_low)[1,$&last] ge half) * (v(out_low)[0,$&before] lt half) * settled
let out_high_up = (v(out_high)[1,$&last] ge half) * (v(out_high)[0,$&before] lt half) * settled
let en_low_up = (v(en_low)[1,$&last] ge half) * (v(en_low)[0,$&before] lt half) * settled
let en_high_up = (v(en_high)[1,$&last] ge half) * (v(en_high)[0,$&before] lt half) * settled
let en_low_down = (v(en_low)[1,$&last] lt half) * (v(en_low)[0,$&before] ge half) * settled
let en_high_down = (v(en_high)[1,$&last] lt half) * (v(en_high)[0,$&before] ge half) * settled

* Find enable edges
let en_low_rise = vecmin(stamp * en_low_up + never * (1 - en_low_up))
let en_high_rise = vecmin(stamp * en_high_up + never * (1 - en_high_up))
let en_low_down = en_low_down * (stamp gt en_low_rise)
let en_high_down = en_high_down * (stamp gt en_high_rise)
let en_low_fall = vecmin(stamp * en_low_down + never * (1 - en_low_down))
let en_high_fall = vecmin(stamp * en_high_down + never * (1 - en_high_down))

* Find first and last output edges while enabled
let window_low = (stamp gt en_low_rise) * (stamp lt en_low_fall)
let window_high = (stamp gt en_high_rise) * (stamp lt en_high_fall)
let out_low_counted = out_low_up * window_low
let out_high_counted = out_high_up * window_high
let out_low_first = vecmin(stamp * out_low_counted + never * (1 - out_low_counted))
let out_high_first = vecmin(stamp * out_high_counted + never * (1 - out_high_counted))
let out_low_last = vecmax(stamp * out_low_counted)
let out_high_last = vecmax(stamp * out_high_counted)
let out_low_edges = mean(out_low_counted) * length(out_low_counted)
let out_high_edges = mean(out_high_counted) * length(out_high_counted)

* Count input edges per output edge
let span_low = in_low_up * (stamp gt out_low_first) * (stamp le out_low_last)
let span_high = in_high_up * (stamp gt out_high_first) * (stamp le out_high_last)
let ratio_low = mean(span_low) * length(span_low) / (out_low_edges - 1) / tran2.whole_run
let ratio_high = mean(span_high) * length(span_high) / (out_high_edges - 1) / tran2.whole_run

* Count input edges from en rising to the first output edge
* The first edge counted is the first rising edge of in after en crosses half supply, and out must rise
* before the ninth, so a count of 8 also bounds the delay from in to out to one period.
let lead_low = in_low_up * (stamp gt en_low_rise) * (stamp le out_low_first)
let lead_high = in_high_up * (stamp gt en_high_rise) * (stamp le out_high_first)
let first_edge_count_low = mean(lead_low) * length(lead_low) / tran2.whole_run
let first_edge_count_high = mean(lead_high) * length(lead_high) / tran2.whole_run

* Count output edges while gated off
let idle_low = out_low_up * (1 - window_low)
let idle_high = out_high_up * (1 - window_high)
let gated_out_edges = (mean(idle_low) * length(idle_low) + mean(idle_high) * length(idle_high)) / tran2.whole_run

* Count runt pulses of the gated clock
* A pulse of the gated clock that is high for under 40% of the high time of in is a runt. On the 1 ps grid
* that is 167 samples at 1.2 GHz and 20 at 10 GHz.
let gated_low_up = (v(xlow.gated)[1,$&last] ge half) * (v(xlow.gated)[0,$&before] lt half) * settled
let gated_high_up = (v(xhigh.gated)[1,$&last] ge half) * (v(xhigh.gated)[0,$&before] lt half) * settled
let reach_low = points - 169
let reach_high = points - 22
let runt_low = gated_low_up[0,$&reach_low] * (v(xlow.gated)[168,$&last] lt half)
let runt_high = gated_high_up[0,$&reach_high] * (v(xhigh.gated)[21,$&last] lt half)
let gated_runts = (mean(runt_low) * length(runt_low) + mean(runt_high) * length(runt_high)) / tran2.whole_run

echo "ratio_low = $&ratio_low"
echo "ratio_high = $&ratio_high"
echo "first_edge_count_low = $&first_edge_count_low"
echo "first_edge_count_high = $&first_edge_count_high"
echo "gated_out_edges = $&gated_out_edges"
echo "gated_runts = $&gated_runts"

* Count devices of the block
* ngspice drops the spaces around an equals sign in a shell line, so tr writes it.
shell grep -c ^N cells.spice | sed -e "s/^/mosfets : /" | tr a: a=
.endc

.end
