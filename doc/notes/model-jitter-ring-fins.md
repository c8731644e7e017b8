# Ring device noise taken at the old fin counts

## Failure

The ring's device noise comes from `.noise` runs of one device of each kind at the cycle's bias points (`jujube/ring_noise.py`). Those runs wrote their devices with fixed fin counts, 8 for the main inverters and 4 for the keepers, which were the ring's sizes when the estimate was written. The ring was then widened to 16 and 8 fins for the quadrature row (`doc/notes/dco-quadrature-sizing.md`), and the impulse sensitivity function was taken from the widened ring while the noise runs kept the old devices. Each ring device's noise current was therefore half of what it is, and the ring's phase noise read 3 dB low.

The whole CI run at commit 01d1128 printed a ring share of 1.04, 1.32 and 0.88 ps at tt, ss and ff, and a total of 1.55, 2.35 and 1.10 ps, all from the mismatched estimate.

## Cause

The noise deck carried its own copy of the ring's sizes, so a change to `circuits/dco.sp` did not reach it, and no test compared the two.

## Fix

The noise deck now reads each device's fin count from `dco_stage` in the netlist under test (`stage_fins`), and a test checks that it follows the netlist. Runs of `signoff sim signoff/jujube_strobe.toml model --corner C` with the fix on 2026-12-21 (model fitted to the schematic, jitter an estimate from device noise) gave:

| corner | ring share before | ring share after | total before | total after |
|---|---|---|---|---|
| tt_0p70v_25c | 1.04 ps | 1.46 ps | 1.55 ps | 1.86 ps |
| ss_0p665v_105c | 1.32 ps | 1.86 ps | 2.35 ps | 2.68 ps |
| ff_0p735v_m40c | 0.88 ps | 1.23 ps | 1.10 ps | 1.40 ps |

The ring share grew by the square root of 2, as the doubled noise current predicts, and the jitter row is still met at the slow corner (at most 5 ps). The 8-fin figures of the README were taken before the widening, with matching devices, and stand.
