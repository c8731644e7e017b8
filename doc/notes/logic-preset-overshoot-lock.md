# Preset start declaring lock before its overshoot

## Failure

A preset start skipped the ratio count, so `lock` rose on the 16th consecutive cycle with the code inside TDCos plus or minus the window. In the tracking gear a code that starts half a ring period off climbs through the window slowly enough to collect those 16 cycles while the step response is still rising, and the response then overshoots by about a fifth of the step in the model. From a first code of -16 at ss that overshoot reaches +3, the window's edge, a few cycles after lock rises. A start from reset never shows it, because the acquisition gear and the 36-cycle ratio count come before any lock.

The model bench's survey of 99 preset starts at each corner (first codes -16 to +16 in the frequency, acquisition and tracking gears, row `preset_hold`) counts a start that reaches the window's edge after lock rises, since the transistor loop overshoots a step by more than the model. On the logic before the fix it read 1, 8 and 0 starts at tt, ss and ff with the tests/cases parameters, all in the tracking gear (-16 at tt, -16 to -14 and +12 to +16 at ss). `signoff sim` of the model bench at ss_0p665v_105c read 8 starts (row missed), and the same bench at the slow and cold crossing (ss, 0.665 V, -40 C) found 5 such starts before it stopped in its jitter runs (see pending `model_slow_cold_noise`). At the fast and hot crossing at low supply (ff, 0.665 V, 105 C) it read 0 (schematic fits, model).

The transistor loop at ss from a far preset phase (`make loop-far CORNER=ss_0p665v_105c`, first code -15, 72 cycles, schematic) on the same logic raised `lock` at cycle 34 with the code at +1, and the code then reached +3 at cycle 39 and stayed within +1 to +3 to the end. It held the window for its last 55 cycles and did not lose lock, but its code sat on the window's edge with lock high.

## Fix

A preset start now runs the ratio count before its lock, as a start from reset does. After the 16 in-window cycles the count takes 36 more, and lock is declared only if the code is still inside the window when it ends, so the overshoot has passed before `lock` can rise. The lock detector's `skip_ratio` input is gone from the RTL and the twin. A preset start on the seventh or ninth multiple of the reference now ends in `band_fail` instead of a lock.

## Runs with the fix

| run | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_m40c |
|---|---|---|---|
| preset survey, starts missed (tests/cases parameters, model) | 0 | 0 | 0 |
| preset survey, largest code after lock | 2 | 2 | 2 |
| preset survey, latest lock edge | 349 | 322 | 480 |
| model bench, `preset_hold` (`signoff sim`, schematic fits) | | 0 starts | |
| model bench at the crossings, `preset_hold` | | 0 starts at 0.665 V and -40 C (from its progress lines, see pending `model_slow_cold_noise`) | 0 starts at 0.665 V and 105 C |

The transistor loop at ss from the same far phase (`make loop-far CORNER=ss_0p665v_105c LOOP_CYCLES=100`, first code -15, schematic) on commit f99fbda raised `lock` at cycle 70, after a ratio count that the prescaler of the analog top made on transistors, held it to the end of the 100 cycles, and kept every code after the rise within 2 of TDCos. The run held the window for its last 83 cycles, with a -53.68 dBc spur and 4.3% model error, and took 23.8 CPU minutes. The model bench at ss read `relock_time` 0.925 us against 0.816 us before, since its frequency-gear starts now lock after the count, and every other row of the bench read as before.

In the whole `.ci/run` of commit 017c490 (model fitted to the schematic) `preset_hold` read 0 starts at tt, ss and ff, with the largest code after lock at 2 and the latest lock at edge 349, 322 and 480. `relock_time` read 1.015, 0.925 and 1.404 us (0.916, 0.816 and 1.236 us in the run of 862c659), and every other row read as in that run except the flow's slacks, which moved with the smaller lock detector and stayed met (setup 8.8 ps at the slow corner against 14.0 ps). The transistor loop rows read the same 24, 23 and 23 held cycles, since the loop bench's 32 to 36 cycles end before a preset start's ratio count does.
