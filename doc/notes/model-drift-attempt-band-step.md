# Drift attempt 1: each band pair's own band step

This is the first of three recorded attempts at the row drift_hold (doc/notes/model-drift.md). Every figure here is from the model fitted to the schematic (tests/cases/model_<corner>.json, made by the model bench) with the ring sensitivities that the model bench measured. No transistor run and no RTL simulation was made for it. You can repeat it with `python benches/model/drift_attempts.py --out build/drift_attempts` (about 5 minutes on one CPU), which runs all three attempts and the baseline of doc/notes/model-drift.md.

## What was tried

Before every edge the twin's band_step register is written with the step of the pair that a band step on that edge would cross, taken from the fitted table at the frequency the scaled ring needs at that moment. This is the best that a per-pair step table or a learned step in the logic could give.

| corner | supply down | supply up | temperature up | temperature down | lock drops |
|---|---|---|---|---|---|
| tt_0p70v_25c | 16 | 16 | 1 | 1 | 1, 1, 0, 0 |
| ss_0p665v_105c | 16 | 16 | 1 | 1 | 1, 1, 0, 0 |
| ff_0p735v_m40c | 16 | 16 | 1 | 1 | 1, 1, 0, 0 |

Every temperature ramp now holds, including the ones at tt and ff that take one or two locked band steps. The supply ramps still drop lock before the first band step, because the steady ramp code of cause 1 is already outside the window. No loop row moves, since the gains are unchanged. The RTL has a single band_step register, so this attempt needs a logic change.

## Cause of the miss

The supply ramp leaves a steady code of 4.3 to 12.1 codes in the tracking gear (cause 1 of doc/notes/model-drift.md), which is outside the lock window of 3 codes before the fine word reaches a rail. Matching the band step removes only cause 2. Best figure: 16 codes at every corner.
