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

* Flop loaded by the TDC, its chain held still
Xflop d ck q vdd vss resampler
Cwq q vss {wire_cap}
Xtdc vss q t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 vdd vss tdc

.options method=trap

.control
set num_threads=1
save v(ck) v(d) v(q) v(vdd)
tran 0.5p 88n 0 1p uic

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
