# DCO fine unit as a switched MOS capacitor

Each fine unit of the dco is a 3-fin `nmos_rvt` whose gate sits on the ring node and whose source and drain are tied together to the unit's driver output. Every slice holds 32 of them, one slice on each of the eight ring nodes, and the 32 `dco_driver4` drivers are unchanged. Each unit replaces a PMOS switch with one device, so the dco still holds 412 MOSFETs.

A fine code bit at vdd pulls its driver output low. The unit's channel then inverts whenever the node is above threshold, and the node sees the gate-to-channel capacitance over the top of its swing. With the bit low the driver holds source and drain at vdda, the device stays off through the whole swing, and only its overlap and fringe capacitance remain. The step is the difference between these two states of the device itself, and every net of the unit is either the ring node or a driven net.

## Why the step no longer hangs on the net

The previous unit was a 0.1065 fF capacitor in series with a 2-fin PMOS switch. With the switch off its local net floated, and the step was Cf^2 / (Cf + Cnet), which fell by 35% when `wire_cap` doubled (see the note "Fine overlap collapses with doubled wire loads"). The new unit has no series element. The wire load on the driver output sits on a net that a 4-fin inverter holds, and the eight units on that net sit on nodes spread round the ring, so the charge that they draw from it largely cancels. With `wire_cap` doubled, the period that one unit adds moved by 0.13 to 0.46% at the three corners.

## Sizes

| device | size | reason |
|---|---|---|
| `Nf0` to `Nf31` | `nmos_rvt`, l=20n, 3 fins | 2 fins left 14.6% least overlap at ss with doubled wire loads, and 4 would put the ss step near 10 MHz |
| `dco_driver4` | 4 fins, unchanged | eight 3-fin channels on each output |
| `Cfix` | 7.6 fF, unchanged | the unit's off state adds about what the old unit's series net did, so the band ends moved by 3.4% or less |
| coarse bits | unchanged | |

The 2-fin figure comes from a dco bench run at ss_0p665v_105c with `wire_cap=3e-16`, on a copy of the netlist with 2-fin units (schematic). The 4-fin figure is the 3-fin step scaled by 4/3 and was not run.

The band ends moved little because the 3-fin unit's overlap capacitance is close to what the old unit added through its series net with every switch off.

| corner | band_low before | band_low now | band_high before | band_high now |
|---|---|---|---|---|
| tt_0p70v_25c | 1.638 GHz | 1.620 GHz | 6.040 GHz | 6.018 GHz |
| ss_0p665v_105c | 1.023 GHz | 1.027 GHz | 3.984 GHz | 4.033 GHz |
| ff_0p735v_m40c | 2.659 GHz | 2.569 GHz | 9.107 GHz | 8.922 GHz |

The "before" figures are from the whole CI run of commit 827e78b. Band 0 at ff stays under 10 GHz and band 63 under the plan's 2.70 GHz, so `Cfix` keeps its value and its comment.

## Measuring the step against the wire load

The dco bench reruns the band nearest 3.2 GHz (the band whose fine span has its middle nearest 3.2 GHz) at fine 0 and fine 32, once with the bench's wire load and once with twice it, in its own run folder (`fine_step/single` and `fine_step/doubled`), at the checked 2 ps step over two periods. Both loads are rerun, so that the two steps come from the same kind of run. Each step is taken at 3.2 GHz, as the model takes Kf: 3.2 GHz squared times the band's mean period of one unit (`fine_step_mhz`, `fine_step_doubled_mhz`). `fine_step_wire_move_pct` is 100 x (doubled / single - 1), signed, and the project's row `fine_step_wire` holds it within plus or minus 5%.

The band's fine span in Hz moves more (`fine_span_wire_move_pct`, also printed). That move belongs to the band and not to the unit. Doubled wire on the ring node and on the off coarse bits' local nets slows the whole band, by 1.8% at tt, 3.4% at ss and 0.6% at ff, and a step in Hz goes with the square of the frequency. An ideal unit that no wire touches would read the same move of its span, so the span move cannot tell you whether a unit hangs on a net. The coarse bits still carry their series nets, which you should keep in mind when you read the band ends with doubled loads.

## Figures

Schematic, run on 2026-12-22 with `JUJUBE_JOBS=2`. The estimated loads come from `make bench BLOCK=dco CORNER=<corner>`, and the doubled loads from `signoff sim signoff/jujube_strobe.toml dco --corner <corner> --at wire_cap=3e-16`, each corner in its own folder. The fine step is the one at 3.2 GHz, and the Hz step is the band's own span over 32 units.

| corner | loads | band | fine step | Hz step | step move | span move | least overlap | widest span | band_low | band_high | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | estimated | 21 | 6.597 MHz | 6.570 MHz | -0.13% | -3.72% | 63.3% | 279.9 MHz | 1.620 GHz | 6.018 GHz | 3.1 |
| tt_0p70v_25c | doubled | 20 | 6.593 MHz | 6.579 MHz | -0.29% | -7.60% | 45.9% | 282.7 MHz | 1.616 GHz | 5.699 GHz | 3.3 |
| ss_0p665v_105c | estimated | 5 | 7.598 MHz | 7.791 MHz | -0.26% | -6.92% | 50.8% | 317.4 MHz | 1.027 GHz | 4.033 GHz | 2.2 |
| ss_0p665v_105c | doubled | 4 | 7.561 MHz | 7.687 MHz | -0.46% | -13.47% | 41.5% | 307.2 MHz | 1.025 GHz | 3.818 GHz | 2.2 |
| ff_0p735v_m40c | estimated | 47 | 5.980 MHz | 5.992 MHz | -0.01% | -1.30% | 74.2% | 256.4 MHz | 2.569 GHz | 8.922 GHz | 3.8 |
| ff_0p735v_m40c | doubled | 47 | 5.979 MHz | 5.914 MHz | -0.03% | -2.52% | 61.9% | 255.9 MHz | 2.562 GHz | 8.459 GHz | 3.8 |

In the doubled rows the bench's own load is already 0.3 fF, so their step and span moves compare 0.3 fF with 0.6 fF, and their band is the one nearest 3.2 GHz at 0.3 fF. The estimated rows are the ones that compare 0.15 fF with 0.3 fF. The CPU minutes are those that each bench printed, on a machine that other runs shared.

The coarse carries keep their overlap at every corner with both loads.

| corner | loads | 7/8 | 15/16 | 31/32 | 47/48 |
|---|---|---|---|---|---|
| tt_0p70v_25c | estimated | 65.7% | 63.3% | 62.3% | 63.5% |
| tt_0p70v_25c | doubled | 55.1% | 45.9% | 37.8% | 46.3% |
| ss_0p665v_105c | estimated | 55.2% | 52.1% | 51.1% | 51.7% |
| ss_0p665v_105c | doubled | 41.5% | 29.7% | 19.5% | 29.4% |
| ff_0p735v_m40c | estimated | 75.6% | 73.7% | 72.8% | 74.2% |
| ff_0p735v_m40c | doubled | 68.0% | 61.0% | 54.9% | 61.9% |

The carries lose overlap with doubled loads because each off coarse bit adds nearly its whole local net in series, so a carry that turns off more bits than it turns on steps further. At ss only bands 1 to 10 reach into 2.8 to 3.6 GHz, so the 19.5% of the 31/32 carry lies outside the window that the row judges.

The step check (`benches/dco/step_check.py` at tt_0p70v_25c, schematic) found band 21, fine 15 nearest 3.2 GHz and read 3.198680 GHz at 1 ps, with the 2, 3 and 4 ps runs 0.0186, 0.0493 and 0.0923% slow. The 2 ps step of the bench therefore keeps its accuracy on the new ring.

## Effects outside the dco bench

The fine step at 3.2 GHz, which is the loop's Kf, goes from 4.50, 7.65 and 2.50 MHz to 6.60, 7.60 and 5.98 MHz at tt, ss and ff. The old step followed `cap_scale` to the power 1.62 (note "DCO fine span against the coarse step over corners"). The MOS capacitor does not follow `cap_scale`, and its inverted part grows with the supply above threshold, so its capacitance grows from ss to ff and the step's spread over the corners falls from 3.1 to 1.3 times. The loop gain at ff is therefore about 2.4 times what the model was last fitted to, and at tt about 1.5 times.

A band step is now about 12 fine units at tt, 16 at ss and 8 at ff, against 11 to 21 before. The pair measure keeps steps from 4 to 23.75 units, but the `band_step` register that serves preset starts resets to 18 units. The quadrature bench's search guesses a fine unit as 1.9/32 of a band step, while a fine span is now 2 to 3.9 band steps. The model, loop, quadrature and power benches were not rerun with the new unit, so rerun them before you rely on the loop rows.

The ring noise estimate in `jujube/ring_noise.py` still reads every fine unit as a capacitor behind a switch whose gate is the unit's driver net. With the MOS capacitor it finds no such switch, so it refuses any setting with a fine unit on ("found 2 on switches, expected 5" at band 5 with 3 units). The model bench's jitter estimate and the test of the project bank's switches in `tests/test_ring_noise.py` fail until that estimate counts the capacitor's channel as the unit's noise source.

The capacitor loads only the top of the node's swing. At tt the duty of ph0 in band 21 reads 49.29% at fine 0 and 49.80% at fine 32, from the waveforms of the fine-step runs above.

## Loop with both loads

The whole CI run of commit f14e8c3 gives the estimated loads and `make wireload` on the same commit the doubled ones, both on the schematic. The whole CI run of commit 8e77d7d, with the widened prescaler, and `make wireload` on it (`doc/wireload.md`) gave every figure of this table again to the last digit.

| corner | hold cycles, estimated | doubled | spur, estimated | doubled | least overlap, estimated | doubled |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 24 | 24 | -46.67 dBc | -46.32 dBc | 63.3% | 45.9% |
| ss_0p665v_105c | 23 | 21 | -43.28 dBc | -40.80 dBc | 50.8% | 41.5% |
| ff_0p735v_m40c | 23 | 22 | -50.26 dBc | -48.81 dBc | 74.2% | 61.9% |

The 1 ps against 2 ps step check (`benches/dco/step_check.py`, schematic) was run on the new ring at every corner. The tt run is the one above, on commit f14e8c3. The ss and ff runs are on commit d54b350, whose dco.sp is that of f14e8c3, through the command bench configuration of the note "Loop maximum time step".

| corner | band, fine | 1 ps | 2 ps | 3 ps | 4 ps |
|---|---|---|---|---|---|
| tt_0p70v_25c | 21, 15 | 3.198680 GHz | -0.0186% | -0.0493% | -0.0923% |
| ss_0p665v_105c | 5, 21 | 3.200069 GHz | -0.0193% | -0.0516% | -0.0963% |
| ff_0p735v_m40c | 47, 16 | 3.202510 GHz | -0.0196% | -0.0517% | -0.0978% |

The errors are those of the earlier ring within 0.001%, so the benches keep their 2 ps step. The loop deck's own check (`benches/tdc/step_check.py --loop`), which set the loop's 3 ps step, was not rerun on the new ring.
