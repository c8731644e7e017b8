# Drift attempt 3: a second integrator in the tracking gear

This is the third of three recorded attempts at the row drift_hold (doc/notes/model-drift.md). Every figure here is from the model fitted to the schematic (tests/cases/model_<corner>.json, made by the model bench) with the ring sensitivities that the model bench measured. No transistor run and no RTL simulation was made for it. You can repeat it with `python benches/model/drift_attempts.py --out build/drift_attempts` (about 5 minutes on one CPU), which runs all three attempts and the baseline of doc/notes/model-drift.md.

## What was tried

The RTL has no second integrator, and no register field can add one. The script therefore adds it to a scratch variant of the twin's loop filter. The second accumulator integrates the same filtered error, and its value is added to the first integrator each tracking cycle, so the controller gains K2 z^-1 / (1 - z^-1)^2 and a frequency ramp leaves no steady code. With the reset tracking gains (0x0953) the largest K2 that keeps every corner stable is 2^-14, which peaks by 4.8 to 8.2 dB. Peaking falls under 2 dB at every corner only from 2^-17 down (7.28, 8.25 and 5.32 MHz, 1.29, 1.18 and 1.63 dB at tt, ss and ff). That K2 was run with the per-pair band step of doc/notes/model-drift-attempt-band-step.md.

| corner | supply down | supply up | temperature up | temperature down | lock drops |
|---|---|---|---|---|---|
| tt_0p70v_25c | 6 | 6 | 1 | 1 | 2, 2, 0, 0 |
| ss_0p665v_105c | 4 | 4 | 1 | 1 | 1, 0, 0, 0 |
| ff_0p735v_m40c | 11 | 10 | 1 | 1 | 2, 2, 0, 0 |

The peak ramp error is 11 codes at ff. The code first climbs toward the type II ramp code of cause 1 (7.3, 4.3 and 12.1 codes) within about a hundred cycles. At 2^-17 the second integrator needs about 2^17 / 2^9 = 256 cycles of that code to build up the ramp rate, so the peak comes close to the type II code before it is taken out. Its peaking at ff (1.63 dB) is also over the review's 1.5 dB.

## Cause of the miss

A second integrator slow enough to keep the peaking row builds up the ramp rate only after about 256 cycles, so the code first climbs most of the way to the type II ramp code. Best figure that keeps every loop row: 11 codes at ff.
