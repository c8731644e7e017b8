# Drift attempt 2: tracking gains for the supply ramp

This is the second of three recorded attempts at the row drift_hold (doc/notes/model-drift.md). Every figure here is from the model fitted to the schematic (tests/cases/model_<corner>.json, made by the model bench) with the ring sensitivities that the model bench measured. No transistor run and no RTL simulation was made for it. You can repeat it with `python benches/model/drift_attempts.py --out build/drift_attempts` (about 5 minutes on one CPU), which runs all three attempts and the baseline of doc/notes/model-drift.md.

## What was tried

A steady ramp code of at most 2 at every corner needs an integral shift of 6 or less, since the fastest ramp (ff, 0.0237 units a cycle) leaves 1.52 codes at shift 6 and 3.03 at shift 7. The script searched every setting of the tracking and iir registers with an integral shift of 1 to 6 (proportional shift 1 to 6, second proportional shift off or 1 to 6 above it, IIR shifts 0 to 2 with the second no smaller than the first). Of these, 377 are stable at every corner's G. None of them meets the specification's bandwidth and peaking rows at every corner, and none meets the review's F2 window. The setting chosen is the one with the least worst-corner bandwidth among those that peak under 2 dB at every corner: tracking = 0x0632 (Kp = 2^-2 + 2^-3, Ki = 2^-6) and iir = 0x0000 (no IIR smoothing), run with the per-pair band step of doc/notes/model-drift-attempt-band-step.md.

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

## Cause of the miss

The ramps are held, but only with an integral gain that takes the bandwidth row out of the specification at ss. The attempt is therefore not a design that can be released. Best figure that keeps every loop row: none from this attempt.
