# Locked ramps lose lock at every corner

## Failure

The model bench runs the loop from a preset lock through four ramps of the ring: the supply by -5% and +5% in 4,000 reference cycles (10 us) and the temperature by +20 C and -20 C in 40,000 cycles (100 us). The ring's sensitivity comes from five ring runs at the code nearest 3.2 GHz (schematic, 2 ps step). In the runs `signoff sim signoff/jujube_strobe.toml model --corner C` the loop left the lock window in 10 of the 12 ramps. Only the two temperature ramps at ss, which needed no band step, held it.

| corner | supply sensitivity | temperature sensitivity | supply ramps, code error | temperature ramps, code error | lock drops |
|---|---|---|---|---|---|
| tt_0p70v_25c | 1.591 %/% | -891 ppm/C | 16, 16 | 11, 16 | 4 |
| ss_0p665v_105c | 1.592 %/% | -432 ppm/C | 16, 16 | 1, 1 | 2 |
| ff_0p735v_m40c | 1.467 %/% | -1,309 ppm/C | 16, 16 | 13, 8 | 7 |

The code error is the largest |code - TDCos| from the first lock on, so 16 means that the TDC saturated. The ring's temperature runs at the fast corner reach -60 C and at the slow corner 125 C, beyond the specification's -40 to 105 C, because the ramps start from the corner's own temperature.

## Cause 1: the supply ramp is faster than the integral path

A frequency ramp of r fine units a cycle leaves a steady code of r times 2^9 in the tracking gear, since the integrator moves by code / 512 units a cycle (tracking integral shift 9). The supply ramp moves the ring by 5% times the supply sensitivity over 4,000 cycles.

| corner | Kf | r | steady code | 5% ramp time for a 2-code error |
|---|---|---|---|---|
| tt_0p70v_25c | 4.48 MHz | 0.0142 units a cycle | 7.3 | 36 us |
| ss_0p665v_105c | 7.63 MHz | 0.0084 units a cycle | 4.3 | 21 us |
| ff_0p735v_m40c | 2.48 MHz | 0.0237 units a cycle | 12.1 | 61 us |

The twin at tt showed a mean code of -7.2 during the ramp up. Lock dropped 63 cycles into the ramp, before the fine word reached the step threshold, so no locked band step was taken. The sequencer then stays in tracking with the code outside the window, and after the 1,024-cycle acquisition timeout it raises band_fail and holds the filter. A lock drop during a long ramp therefore ends in a failure that only a restart clears.

## Cause 2: band_step does not match the band step

A locked band step moves the integrator by band_step, 18 fine units at reset (0x9000). The fitted tables put the bands beside each corner's locked band this far apart at 3.2 GHz:

| corner | locked band | lower pair | upper pair |
|---|---|---|---|
| tt_0p70v_25c | 21 | 20/21: 15.95 units | 21/22: 14.44 units |
| ss_0p665v_105c | 5 | 4/5: 14.51 units | 5/6: 11.24 units |
| ff_0p735v_m40c | 48 | 47/48: 20.64 units | 48/49: 17.30 units |

The difference is a frequency step of that many fine units on the step's edge. In the twin with the fitted parameters in tests/cases, a frequency step of 0.5 units from lock peaks at 3 codes at every corner, 1 unit at 5 to 6 codes, and 2 units at 10 to 16 codes, and each step of 1 unit or more drops lock. The tt temperature ramps took one locked step each and peaked at 11 codes (2.05 units short) and 16 codes (3.56 units over).

A twin run that set band_step to each pair's own fitted step before the step (attempt 2 below) held the window: code error 1 with no drop for both temperature ramps at every corner, and 2 at tt and ss for the supply ramps stretched to 16,000 cycles (40 us). At ff the stretched supply ramp reached 4 codes, as cause 1 predicts. The carries make the step differ by up to 3.3 units between neighbouring pairs within one corner (ss 11.24 against 14.51, ff 20.64 against 17.30), so no single band_step value can come within 0.5 units of both pairs, even one chosen for each corner.

## Fix

This needs a logic or ring change, which is not made here. The gains and rtl/ are unchanged. Both of the following are needed:

- The integrator move for a locked band step must match that pair's own step within 0.5 fine units. A single band_step cannot do this across the carries.
- The supply ramp must be slower than the table's 5% ramp time, or the loop must follow a frequency ramp with no steady error while locked (a second integrator in the tracking gear). A regulated ring supply would also reduce the ramp seen by the ring.

The model bench prints `drift_band_step_miss_units`, the larger gap between band_step and the two fitted steps beside the locked band, so you can watch this cause at each corner.

## Attempts

The row `drift_hold` (model.drift_code_error_max at most 3 codes, the lock window) stays unmet. Three attempts were made in the model, and all of them are in one script, benches/model/drift_attempts.py. Every figure in this section is from the model fitted to the schematic (tests/cases/model_<corner>.json, made by the model bench) with the ring sensitivities that the model bench measured, slope and curvature, as in the first table. No transistor run and no RTL simulation was made for them. rtl/, model/logic.py and the reset gains are unchanged. You can repeat the runs with

```
python benches/model/drift_attempts.py --out build/drift_attempts
```

which takes about 5 minutes on one CPU and writes drift_attempts.json in that folder. The figures below are from one run of that command. Each table gives the largest code error of each ramp from the first lock on, and the lock drops of the four ramps in the same order.

### Attempt 1: the design as it is

The script reproduces the model bench's figures exactly.

| corner | supply down | supply up | temperature up | temperature down | lock drops |
|---|---|---|---|---|---|
| tt_0p70v_25c | 16 | 16 | 11 | 16 | 1, 1, 1, 1 |
| ss_0p665v_105c | 16 | 16 | 1 | 1 | 1, 1, 0, 0 |
| ff_0p735v_m40c | 16 | 16 | 13 | 8 | 2, 1, 2, 2 |

### Attempt 2: each pair's own band step

Before every edge the twin's band_step register is written with the step of the pair that a band step on that edge would cross, taken from the fitted table at the frequency the scaled ring needs at that moment. This is the best that a per-pair step table or a learned step in the logic could give.

| corner | supply down | supply up | temperature up | temperature down | lock drops |
|---|---|---|---|---|---|
| tt_0p70v_25c | 16 | 16 | 1 | 1 | 1, 1, 0, 0 |
| ss_0p665v_105c | 16 | 16 | 1 | 1 | 1, 1, 0, 0 |
| ff_0p735v_m40c | 16 | 16 | 1 | 1 | 1, 1, 0, 0 |

Every temperature ramp now holds, including the ones at tt and ff that take one or two locked band steps. The supply ramps still drop lock before the first band step, because the steady ramp code of cause 1 is already outside the window. No loop row moves, since the gains are unchanged. The RTL has a single band_step register, so this attempt needs a logic change.

### Attempt 3: tracking gains for the supply ramp

A steady ramp code of at most 2 at every corner needs an integral shift of 6 or less, since the fastest ramp (ff, 0.0237 units a cycle) leaves 1.52 codes at shift 6 and 3.03 at shift 7. The script searched every setting of the tracking and iir registers with an integral shift of 1 to 6 (proportional shift 1 to 6, second proportional shift off or 1 to 6 above it, IIR shifts 0 to 2 with the second no smaller than the first). Of these, 377 are stable at every corner's G. None of them meets the specification's bandwidth and peaking rows at every corner, and none meets the review's F2 window. The setting chosen is the one with the least worst-corner bandwidth among those that peak under 2 dB at every corner: tracking = 0x0632 (Kp = 2^-2 + 2^-3, Ki = 2^-6) and iir = 0x0000 (no IIR smoothing), run with attempt 2's band step.

| corner | supply down | supply up | temperature up | temperature down | lock drops |
|---|---|---|---|---|---|
| tt_0p70v_25c | 1 | 1 | 1 | 1 | 0, 0, 0, 0 |
| ss_0p665v_105c | 1 | 1 | 1 | 1 | 0, 0, 0, 0 |
| ff_0p735v_m40c | 2 | 2 | 1 | 1 | 0, 0, 0, 0 |

The ramps hold, but the loop rows move out of their limits. The figures below are from model/transfer.py at each corner's G.

| corner | G | bandwidth_mhz | peaking_db | margin | zero ratio |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.466 | 19.61 | 1.47 | 61.7 degrees | 4.39 |
| ss_0p665v_105c | 0.516 | 22.50 | 1.38 | 61.3 degrees | 4.85 |
| ff_0p735v_m40c | 0.355 | 14.14 | 1.75 | 61.8 degrees | 3.39 |

The bandwidth at ss exceeds the specification's 20 MHz. Against the review's F2 window (3.75 to 16 MHz, peaking under 1.5 dB, crossover 4 to 6 times the integral zero) tt and ss are too wide, and ff peaks by 1.75 dB with its zero at a 3.4th of the crossover. The setting nearest from the other side, Kp = 2^-2 + 2^-4 with the same integral shift, stays under 20 MHz (16.3, 18.3 and 12.2 MHz) but peaks by 2.28 dB at ff. The iir register is shared with the acquisition gear, so lock_time_us would also move. It was not run.

The reason is the loop's shape. An integral gain of 2^-6 is eight times the present 2^-9, and a type II loop with the two IIR poles and 1.5 cycles of latency keeps its peaking down only when the integral zero sits well below the crossover. That needs a proportional gain so high that the bandwidth leaves the specification's row, and the 1.46:1 spread of G over corners leaves no setting between the two edges.

### Second integrator in the tracking gear

The RTL has no second integrator, and no register field can add one. The script therefore adds it to a scratch variant of the twin's loop filter. The second accumulator integrates the same filtered error, and its value is added to the first integrator each tracking cycle, so the controller gains K2 z^-1 / (1 - z^-1)^2 and a frequency ramp leaves no steady code. With the reset tracking gains (0x0953) the largest K2 that keeps every corner stable is 2^-14, which peaks by 4.8 to 8.2 dB. Peaking falls under 2 dB at every corner only from 2^-17 down (7.28, 8.25 and 5.32 MHz, 1.29, 1.18 and 1.63 dB at tt, ss and ff). That K2 was run with attempt 2's band step.

| corner | supply down | supply up | temperature up | temperature down | lock drops |
|---|---|---|---|---|---|
| tt_0p70v_25c | 6 | 6 | 1 | 1 | 2, 2, 0, 0 |
| ss_0p665v_105c | 4 | 4 | 1 | 1 | 1, 0, 0, 0 |
| ff_0p735v_m40c | 11 | 10 | 1 | 1 | 2, 2, 0, 0 |

The peak ramp error is 11 codes at ff. The code first climbs toward the type II ramp code of cause 1 (7.3, 4.3 and 12.1 codes) within about a hundred cycles. At 2^-17 the second integrator needs about 2^17 / 2^9 = 256 cycles of that code to build up the ramp rate, so the peak comes close to the type II code before it is taken out. Its peaking at ff (1.63 dB) is also over the review's 1.5 dB.

### Ramps and ring sensitivity that hold

The script also searched, at each corner, for the shortest 5% supply ramp that both supply ramps hold within 3 codes with no drop, and for the largest share of the measured supply sensitivity at which the 5% in 10 us ramps hold. Both searches bisect and take the result to be monotonic, to 5% in ramp time and 1% in sensitivity. The ramp search stops at 320 us.

| corner | 5% ramp that holds, design as it is | 5% ramp that holds, own band step | supply sensitivity that holds 5% in 10 us, as it is | same, own band step |
|---|---|---|---|---|
| tt_0p70v_25c | none up to 320 us | 26.5 us or slower | 0.271 %/% (x 0.170) | 0.607 %/% (x 0.381) |
| ss_0p665v_105c | none up to 320 us | 15.4 us or slower | 0.453 %/% (x 0.285) | 1.044 %/% (x 0.656) |
| ff_0p735v_m40c | none up to 320 us | 45.6 us or slower | 0.090 %/% (x 0.062) | 0.329 %/% (x 0.224) |

With the design as it is, a 5% supply change always needs a locked band step, and band_step misses the pair's own step however slow the ramp, so no ramp holds. The sensitivity that holds is the one at which the ramp stays inside the fine range without a band step. With each pair's own step, the limits follow cause 1: the ramp holds once its steady code is about 2.7 codes. For the 5% in 10 us ramp to hold at every corner, a regulated ring supply must cut the ring's supply sensitivity by a factor of 16.3 (24 dB) with the design as it is, or by 4.5 (13 dB) with a per-pair band step, at ff in both cases and over the ramp's 10 us.

### What is out of reach

No register setting of the present logic holds the row. Attempt 3 holds every ramp within 2 codes only by moving the bandwidth row out of the specification at ss (22.5 MHz against 20 MHz) and out of the review's F2 window at every corner. It also relies on attempt 2's per-pair band step, which needs a logic change. A second integrator (also a logic change) that keeps the peaking row peaks at 11 codes. With the design as it is the best figure is 16 codes, the TDC's saturation. The best figure that keeps every loop row is 11 codes, at ff with the second integrator and the per-pair step. The row can be met with a per-pair band step together with a ring supply regulated by at least 4.5 times, or with a supply whose 5% moves take at least 46 us.
