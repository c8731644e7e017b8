# Loop ran more cycles than the step needed

## Failure

The first loop ran 55 reference cycles at every corner, while its phase step entered the lock window by cycle 12 to 21. The transistor run is the longest job in CI, and about 33 s of it goes into each reference cycle.

## Fix

Before the transistor run, the bench runs the model on the same preset and the same first code, and takes the cycle from which the model's code stays within TDCos plus or minus 3. The transistor run then covers that many cycles, plus 20 to be held and 5 spare, and never more than 55. A model step that does not settle within 300 cycles gets the full 55.

The bench prints the model's entry cycle (`model_entry_cycle`) and the run's length (`cycles`) beside the figures. The spare cycles cover an entry later on transistors than in the model.

## Results

Schematic, `JUJUBE_JOBS=1 signoff sim signoff/jujube_strobe.toml loop --corner C`, with 895 MOSFETs in the deck. The typical corner ran with other work on the machine, and the slow and fast corners ran at the same time as each other, so the wall times are not from a quiet machine.

| corner | step_codes | model_entry_cycle | cycles | hold_cycles | spur_dbc | model_error_pct | loop_wall_s | bench_wall_s |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | +9 | 13 | 38 | 25 | -48.05 | 7.0 | 1,217 | 1,633 |
| ss_0p665v_105c | +11 | 13 | 38 | 26 | -44.02 | 4.4 | 1,336 | 1,674 |
| ff_0p735v_m40c | +11 | 18 | 43 | 27 | -50.78 | 5.0 | 1,763 | 2,068 |

On transistors the code entered the window at cycle 13, 12 and 16, so every corner held 5 to 7 cycles more than the 20 that the lock rows need.

## Smaller step

The bench aims its phase step at 9 codes rather than 10, still accepting 8 to 12. In the model of `tests/cases`, a step of 8 codes enters the window 2 cycles before one of 10 at every corner (12, 11 and 15 against 14, 13 and 17 at tt, ss and ff), and a step of 9 one cycle before. Aiming at 8 would put about a third of the aims at 7 codes, each costing another aim run. At ff_0p735v_m40c the aim read +9 codes, the model entered the window at cycle 16 and the run took 39 cycles against 41, holding 23 (run `lp2` of 2026-12-21, `JUJUBE_JOBS=2 signoff sim signoff/jujube_strobe.toml loop --corner ff_0p735v_m40c`, schematic, spur -49.50 dBc, model_error_pct 6.7).
