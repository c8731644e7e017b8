Reference buffer bench

* Supply
Vsupply vdd 0 {vdd}

* Reference through the pad
* The source has 100 ps edges and sits behind 1 kOhm and 2 fF of pad capacitance.
Vreference source 0 PULSE(0 {vdd} 100p 100p 100p 1.15n 2.5n)
Rsource source in 1k
Cpad in 0 {2f*cap_scale}

* Buffer under test
Xbuf in out vdd 0 refbuf

* Logic clock, resampler and replica inputs
Cload out 0 {3f*cap_scale}
Cwire out 0 {wire_cap}

.control
set num_threads=1
option method=trap
tran 0.5p 8n 0 0.5p

* Thresholds
meas tran supply avg v(vdd) from=0 to=100p
let half = 0.5*supply
let low = 0.2*supply
let high = 0.8*supply

* Input edges after the first cycle
meas tran in_rise when v(in)=$&half rise=2
meas tran in_fall when v(in)=$&half fall=1 td=$&in_rise
meas tran in_next when v(in)=$&half rise=1 td=$&in_fall

* Output edges following them
meas tran out_rise when v(out)=$&half rise=1 td=$&in_rise
meas tran out_fall when v(out)=$&half fall=1 td=$&in_fall
meas tran out_next when v(out)=$&half rise=1 td=$&in_next

* Delays and duty
let delay_rise_ps = (out_rise - in_rise)*1e12
let delay_fall_ps = (out_fall - in_fall)*1e12
let period = in_next - in_rise
let duty_in = (in_fall - in_rise)/period
let duty_out = (out_fall - out_rise)/(out_next - out_rise)
let duty_error_pct = 100*(duty_out - duty_in)

* Output slews from 20 to 80 percent
let start_rise = in_rise - 0.1*period
let start_fall = in_fall - 0.1*period
meas tran out_r20 when v(out)=$&low rise=1 td=$&start_rise
meas tran out_r80 when v(out)=$&high rise=1 td=$&start_rise
meas tran out_f80 when v(out)=$&high fall=1 td=$&start_fall
meas tran out_f20 when v(out)=$&low fall=1 td=$&start_fall
let slew_rise_ps = (out_r80 - out_r20)*1e12
let slew_fall_ps = (out_f20 - out_f80)*1e12

* Input slew for reference
meas tran in_r20 when v(in)=$&low rise=1 td=$&start_rise
meas tran in_r80 when v(in)=$&high rise=1 td=$&start_rise
let in_slew_ps = (in_r80 - in_r20)*1e12

* Power over one whole period
meas tran supply_current avg i(vsupply) from=$&in_rise to=$&in_next
let power_uw = -1e6*supply_current*supply

* Figures
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "slew_rise_ps = $&slew_rise_ps"
echo "slew_fall_ps = $&slew_fall_ps"
echo "duty_error_pct = $&duty_error_pct"
echo "power_uw = $&power_uw"
echo "in_slew_ps = $&in_slew_ps"

* Count the devices of the block in the netlist that signoff wrote beside the deck
* ngspice drops the spaces around an equals sign in a shell line, so tr writes it.
shell grep -c ^N cells.spice | sed -e "s/^/mosfets : /" | tr a: a=
.endc

.end
