* Resampler bench

.param tck=312.5p tref=2.5n walk=2p
.param cklead=100p setup0=25p dlead={cklead+3*tck-setup0}

* Supplies
* Ramp the supply with uic, because the operating point fails with the TDC at ff
Vdd vdd 0 pwl(0 0 50p {vdd})
Vss vss 0 0

* Clock through a clock-buffer output stage into 20 fF
Vck ckin 0 pulse({vdd} 0 {cklead} 8p 8p {tck/2-8p} {tck})
Nmnc ck ckin vss vss nmos_rvt l=20n nfin=16
Nmpc ck ckin vdd vdd pmos_rvt l=20n nfin=16
Cck ck vss {20f*cap_scale}

* Reference near 400 MHz, walked 2 ps a cycle through the sampling edge
Vref refin 0 pulse({vdd} 0 {dlead} 8p 8p {(tref+walk)/2-8p} {tref+walk})
Nmnr d refin vss vss nmos_rvt l=20n nfin=12
Nmpr d refin vdd vdd pmos_rvt l=20n nfin=16
Cd d vss {2f*cap_scale}

* Flop loaded by Late's gates in the TDC
Xflop d ck q vdd vss resampler
Cwq q vss {wire_cap}
Xload q vdd vss tdc_late_load

* TDC load on Late
* Devices and local nets as in circuits/tdc.sp, with Early tied low. The delay chain is left out and every tap is
* held where it sits while Late is low (even taps high, odd taps low), so the 32 latches are 16 identical pairs.
* Latch 0 and latch 1 stand in for them with every device and wire at m=16, which the kit's devices take per line
* and not from a subcircuit instance.
.subckt tdc_late_load late vdd vss

* Input gate, Early low
Nmn_early0 early_b vss vss vss nmos_rvt l=20n nfin=1
Nmp_early0 early_b vss hold_stack vdd pmos_rvt l=20n nfin=1
Nmn_hold early_b late vss vss nmos_rvt l=20n nfin=1
Nmp_hold hold_stack late vdd vdd pmos_rvt l=20n nfin=1
Nmn_early1 tap_in early_b vss vss nmos_rvt l=20n nfin=2
Nmp_early1 tap_in early_b vdd vdd pmos_rvt l=20n nfin=2
Cearly_b early_b vss {wire_cap}
Chold_stack hold_stack vss {wire_cap}
Ctap_in tap_in vss {wire_cap}
Ctrim_in tap_in vss {0.22f*cap_scale}

* Late distribution
Nmn_late0 clock_b late vss vss nmos_rvt l=20n nfin=4
Nmp_late0 clock_b late vdd vdd pmos_rvt l=20n nfin=4
Nmn_late1 clock clock_b vss vss nmos_rvt l=20n nfin=6
Nmp_late1 clock clock_b vdd vdd pmos_rvt l=20n nfin=6
Cclock_b clock_b vss {wire_cap}
Cclock clock vss {wire_cap}

* Even latches, falling tap held high
Nmp_data0 data_stack0 vdd vdd vdd pmos_rvt l=20n nfin=1 m=16
Nmp_clock0 q0 clock data_stack0 vdd pmos_rvt l=20n nfin=1 m=16
Nmn_data0 q0 vdd vss vss nmos_rvt l=20n nfin=1 m=16
Nmn_invert0 inverted0 q0 vss vss nmos_rvt l=20n nfin=1 m=16
Nmp_invert0 inverted0 q0 vdd vdd pmos_rvt l=20n nfin=1 m=16
Nmp_keep0 keep_high0 inverted0 vdd vdd pmos_rvt l=20n nfin=1 m=16
Nmp_keep_clock0 q0 clock_b keep_high0 vdd pmos_rvt l=20n nfin=1 m=16
Nmn_keep0 keep_low0 inverted0 vss vss nmos_rvt l=20n nfin=1 m=16
Nmn_keep_clock0 q0 clock keep_low0 vss nmos_rvt l=20n nfin=1 m=16
Cdata_stack0 data_stack0 vss {wire_cap} m=16
Cinverted0 inverted0 vss {wire_cap} m=16
Ckeep_high0 keep_high0 vss {wire_cap} m=16
Ckeep_low0 keep_low0 vss {wire_cap} m=16

* Odd latches, rising tap held low
Nmp_data1 held1 vss vdd vdd pmos_rvt l=20n nfin=1 m=16
Nmn_clock1 held1 clock_b data_stack1 vss nmos_rvt l=20n nfin=1 m=16
Nmn_data1 data_stack1 vss vss vss nmos_rvt l=20n nfin=1 m=16
Nmn_invert1 q1 held1 vss vss nmos_rvt l=20n nfin=1 m=16
Nmp_invert1 q1 held1 vdd vdd pmos_rvt l=20n nfin=1 m=16
Nmp_keep1 keep_high1 q1 vdd vdd pmos_rvt l=20n nfin=1 m=16
Nmp_keep_clock1 held1 clock_b keep_high1 vdd pmos_rvt l=20n nfin=1 m=16
Nmn_keep1 keep_low1 q1 vss vss nmos_rvt l=20n nfin=1 m=16
Nmn_keep_clock1 held1 clock keep_low1 vss nmos_rvt l=20n nfin=1 m=16
Cdata_stack1 data_stack1 vss {wire_cap} m=16
Cheld1 held1 vss {wire_cap} m=16
Ckeep_high1 keep_high1 vss {wire_cap} m=16
Ckeep_low1 keep_low1 vss {wire_cap} m=16

.ends tdc_late_load

* Let the truncation error set the step, with chgtol near the charge on the flop's internal nets rather than
* the default 1e-14 C, which would let the step grow through the edges. The idle stretches then take 20 ps.
.options method=trap chgtol=3e-18

.control
set num_threads=1
save v(ck) v(d) v(q) v(vdd)
tran 0.5p 88n 0 20p uic

meas tran supply find v(vdd) at=1n
let half = supply/2
let steps = 34

* Mark rising crossings of q
let high = v(q) gt half
let points = length(high)
let last = points - 1
let beforelast = points - 2
let previous = high[0,$&beforelast]
let current = high[1,$&last]
let later = time[1,$&last]
let edges = current gt previous

* Count them in every reference period
let good = 0
let k = 1
while k le steps
  meas tran tstart when v(d)=$&half rise=$&k
  let tstop = tstart + 2.502e-9
  let window = (later ge tstart) and (later lt tstop)
  let count = mean(edges*window)*length(edges)
  if abs(count - 1) lt 0.5
    let good = good + 1
  end
  let k = k + 1
end
let lateok = good eq steps

* Walk rising data through the sampling edge
let setuprise = 1e3
let k = 1
while k le steps
  meas tran ta when v(d)=$&half rise=$&k
  let early = ta - 78e-12
  meas tran tb when v(ck)=$&half rise=1 td=$&early
  meas tran tc when v(q)=$&half rise=1 td=$&tb
  let margin = (tb - ta)*1e12
  let delay = (tc - tb)*1e12
  echo "rising data $&margin ps before the clock, clock to q $&delay ps"
  if k eq 1
    let cqrise = delay
    let limit = 1.1*cqrise
  end
  if setuprise gt 999
    if delay gt limit
      let setuprise = lastmargin + (limit - lastdelay)*(margin - lastmargin)/(delay - lastdelay)
    end
  end
  let lastmargin = margin
  let lastdelay = delay
  let k = k + 1
end

* Walk falling data through the sampling edge
let setupfall = 1e3
let k = 1
while k le steps
  meas tran ta when v(d)=$&half fall=$&k
  let early = ta - 78e-12
  meas tran tb when v(ck)=$&half rise=1 td=$&early
  meas tran tc when v(q)=$&half fall=1 td=$&tb
  let margin = (tb - ta)*1e12
  let delay = (tc - tb)*1e12
  echo "falling data $&margin ps before the clock, clock to q $&delay ps"
  if k eq 1
    let cqfall = delay
    let limit = 1.1*cqfall
  end
  if setupfall gt 999
    if delay gt limit
      let setupfall = lastmargin + (limit - lastdelay)*(margin - lastmargin)/(delay - lastdelay)
    end
  end
  let lastmargin = margin
  let lastdelay = delay
  let k = k + 1
end

* Report the worse edge
let setup = setuprise
if setupfall gt setuprise
  let setup = setupfall
end

echo "clk_to_q_rise_ps = $&cqrise"
echo "clk_to_q_fall_ps = $&cqfall"
* Leave the figures out when the walk never reached the aperture
if setup lt 999
  echo "setup_rise_ps = $&setuprise"
  echo "setup_fall_ps = $&setupfall"
  echo "setup_ps = $&setup"
else
  echo "setup not reached within the walk"
end
echo "late_ok = $&lateok"
.endc

.end
