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

A twin run that set band_step to each pair's own fitted step before the step (doc/notes/model-drift-attempt-band-step.md) held the window: code error 1 with no drop for both temperature ramps at every corner, and 2 at tt and ss for the supply ramps stretched to 16,000 cycles (40 us). At ff the stretched supply ramp reached 4 codes, as cause 1 predicts. The carries make the step differ by up to 3.3 units between neighbouring pairs within one corner (ss 11.24 against 14.51, ff 20.64 against 17.30), so no single band_step value can come within 0.5 units of both pairs, even one chosen for each corner.

## Fix

This needs a logic or ring change, which is not made here. The gains and rtl/ are unchanged. Both of the following are needed:

- The integrator move for a locked band step must match that pair's own step within 0.5 fine units. A single band_step cannot do this across the carries.
- The supply ramp must be slower than the table's 5% ramp time, or the loop must follow a frequency ramp with no steady error while locked (a second integrator in the tracking gear). A regulated ring supply would also reduce the ramp seen by the ring.

The model bench prints `drift_band_step_miss_units`, the larger gap between band_step and the two fitted steps beside the locked band, so you can watch this cause at each corner.

## Attempts

The row `drift_hold` (model.drift_code_error_max at most 3 codes, the lock window) stays unmet. Three attempts were made in the model, and all of them, with the design as it is, are in one script, benches/model/drift_attempts.py. Every figure in this section is from the model fitted to the schematic (tests/cases/model_<corner>.json, made by the model bench) with the ring sensitivities that the model bench measured, slope and curvature, as in the first table. No transistor run and no RTL simulation was made for them. rtl/, model/logic.py and the reset gains are unchanged. You can repeat the runs with

```
python benches/model/drift_attempts.py --out build/drift_attempts
```

which takes about 5 minutes on one CPU and writes drift_attempts.json in that folder. The figures below are from one run of that command. Each table gives the largest code error of each ramp from the first lock on, and the lock drops of the four ramps in the same order.

### The design as it is

The script reproduces the model bench's figures exactly.

| corner | supply down | supply up | temperature up | temperature down | lock drops |
|---|---|---|---|---|---|
| tt_0p70v_25c | 16 | 16 | 11 | 16 | 1, 1, 1, 1 |
| ss_0p665v_105c | 16 | 16 | 1 | 1 | 1, 1, 0, 0 |
| ff_0p735v_m40c | 16 | 16 | 13 | 8 | 2, 1, 2, 2 |

The three attempts are recorded one a note, each with its cause:

- doc/notes/model-drift-attempt-band-step.md
- doc/notes/model-drift-attempt-tracking-gains.md
- doc/notes/model-drift-attempt-second-integrator.md

### Ramps and ring sensitivity that hold

The script also searched, at each corner, for the shortest 5% supply ramp that both supply ramps hold within 3 codes with no drop, and for the largest share of the measured supply sensitivity at which the 5% in 10 us ramps hold. Both searches bisect and take the result to be monotonic, to 5% in ramp time and 1% in sensitivity. The ramp search stops at 320 us.

| corner | 5% ramp that holds, design as it is | 5% ramp that holds, own band step | supply sensitivity that holds 5% in 10 us, as it is | same, own band step |
|---|---|---|---|---|
| tt_0p70v_25c | none up to 320 us | 26.5 us or slower | 0.271 %/% (x 0.170) | 0.607 %/% (x 0.381) |
| ss_0p665v_105c | none up to 320 us | 15.4 us or slower | 0.453 %/% (x 0.285) | 1.044 %/% (x 0.656) |
| ff_0p735v_m40c | none up to 320 us | 45.6 us or slower | 0.090 %/% (x 0.062) | 0.329 %/% (x 0.224) |

With the design as it is, a 5% supply change always needs a locked band step, and band_step misses the pair's own step however slow the ramp, so no ramp holds. The sensitivity that holds is the one at which the ramp stays inside the fine range without a band step. With each pair's own step, the limits follow cause 1: the ramp holds once its steady code is about 2.7 codes. For the 5% in 10 us ramp to hold at every corner, a regulated ring supply must cut the ring's supply sensitivity by a factor of 16.3 (24 dB) with the design as it is, or by 4.5 (13 dB) with a per-pair band step, at ff in both cases and over the ramp's 10 us.

### What is out of reach

No register setting of the present logic holds the row. The tracking gains of doc/notes/model-drift-attempt-tracking-gains.md hold every ramp within 2 codes only by moving the bandwidth row out of the specification at ss (22.5 MHz against 20 MHz) and out of the review's F2 window at every corner. They also rely on the per-pair band step, which needs a logic change. A second integrator (also a logic change) that keeps the peaking row peaks at 11 codes. With the design as it is the best figure is 16 codes, the TDC's saturation. The best figure that keeps every loop row is 11 codes, at ff with the second integrator and the per-pair step. The row can be met with a per-pair band step together with a ring supply regulated by at least 4.5 times, or with a supply whose 5% moves take at least 46 us.
