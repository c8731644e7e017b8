Clock buffer bench

* Supplies
Vsupply vdd 0 {vdd}
Vanalog vdda 0 {vdd}

* Ring-like source
* The pulse drives an 8-fin inverter like a ring stage. The ring node also carries the next stage and
* 8 fF of bank capacitance, which gives input edges of 15 to 38 ps 20-80% over the corners.
Vclock clock 0 PULSE(0 {vdd} 50p 30p 30p 126.25p 312.5p)
Nmdn ring clock 0 0 nmos_rvt l=20n nfin=8
Nmdp ring clock vdd vdd pmos_rvt l=20n nfin=8
Nmln next ring 0 0 nmos_rvt l=20n nfin=8
Nmlp next ring vdd vdd pmos_rvt l=20n nfin=8
Cbank ring 0 {8f*cap_scale}
Cring ring 0 {wire_cap}
Cnext next 0 {wire_cap}

* Input current probe
Vprobe ring in 0

* Buffer under test
Xbuf in out vdda 0 clkbuf

* PHY load and resampler clock pin
Cload out 0 {20.5f*cap_scale}
Cwire out 0 {wire_cap}

.control
set num_threads=1
option method=trap
tran 0.2p 2.5n 0 0.5p

* Thresholds
meas tran supply avg v(vdd) from=0 to=100p
let half = 0.5*supply
let low = 0.2*supply
let high = 0.8*supply

* Input edges after settling
meas tran in_rise when v(in)=$&half rise=4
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

* Input slews for reference
meas tran in_r20 when v(in)=$&low rise=1 td=$&start_rise
meas tran in_r80 when v(in)=$&high rise=1 td=$&start_rise
let in_slew_ps = (in_r80 - in_r20)*1e12

* Input capacitance
* Integrate the probe current over a quarter period either side of the rising input edge, so that the
* Miller charge of the first stage is counted, and divide by the input's voltage change in that window.
let charge_from = in_rise - 0.25*period
let charge_to = in_rise + 0.25*period
meas tran charge integ i(vprobe) from=$&charge_from to=$&charge_to
meas tran v_from find v(in) at=$&charge_from
meas tran v_to find v(in) at=$&charge_to
let cin_ff = 1e15*charge/(v_to - v_from)

* Power over one whole input period
meas tran supply_current avg i(vanalog) from=$&in_rise to=$&in_next
let power_uw = -1e6*supply_current*supply

* Figures
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "slew_rise_ps = $&slew_rise_ps"
echo "slew_fall_ps = $&slew_fall_ps"
echo "duty_error_pct = $&duty_error_pct"
echo "cin_ff = $&cin_ff"
echo "power_uw = $&power_uw"
echo "in_slew_ps = $&in_slew_ps"
.endc

.end
