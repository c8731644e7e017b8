# Loop bench fit took 5.5 to 7 minutes

## Failure

Before its transistor run, the loop bench fits the ring, the phase detector and the preset at its own corner, and aims the phase step. In a whole CI run in a clean clone this fit took 5.7 minutes at the fast corner, against 3 minutes in the plan, and it sits on the critical path of CI ahead of the 26-minute transistor run.

| part | runs | minutes (ff, CI) |
|---|---|---|
| band search and fine ends | 8 ring runs of 1.3 ns at a 1 ps step | 1.75 |
| refine | 2 ring runs of 4 ns at 2 ps | 0.7 |
| phase detector | 5 runs of 1.95 ns at 1 ps | 1.5 |
| preset snapshot | 1 ring run of 2.5 ns at 1 ps | 0.6 |
| aim | 2 runs of the whole deck to the first read, about 2 ns each | 1.0 |

## Cause

Every run was longer than its measurement needs. From its second rising crossing on, a ring run at a fixed step repeats its period to 1 part in 10^6, so a 4 ns run and a run of three crossings give the same frequency (ff, band 48, 2 ps: 3.185812 GHz both). Only the first period is long, by 0.07%. The search bisected over 64 bands with no use of the band table's shape, so it took six runs where the period is close to linear in band. The phase detector and the aim both ran on to the logic's read at the reference's falling edge, while the taps hold their final value from about 100 ps after the ring edge (at ss they had their final value 31 ps after Late rose). The first aim run at ff missed by 21 codes, because in the whole deck the ring's start-up moves its phase by about 120 ps from the preset snapshot.

## Fix

- The band search runs band 16 at mid fine, places the next run where the line through the measured periods meets the target (from one band, with the period growing 3.8% of band 0's period a band), and stops once the first band at or below the target and the band above it are both run. Every ring run, search, ends and refine, now stops after one steady period (refine after two, for the snapshot) at the loop's 2 ps step, with the stop set from the expected period and doubled if the ring is slower.
- The preset snapshot is taken from the refine run at the chosen fine count, whose period leaves out the first, lengthened one.
- The phase detector fit reads its taps 200 ps after the stand-in edge. Its five offsets, its 1 ps step and its 0.6 ns settle are unchanged. A 0.3 ns settle was tried and left a bubble at q10 at the slow corner (code 10 for 9 at 115 ps), so it was dropped.
- Each aim run stops 250 ps after the expected ring edge and decodes the taps 100 ps after Late rises. A miss is placed again from the ring edges that the run saw and from its own code, unless that code lies over 4 codes from what the phase detector fit gives for its offset.

The bench now prints `fit_cpu_s`, the CPU seconds of the fit and its runs.

## Results

The fit was run alone at tt and ss, up to and with the aim runs, with `JUJUBE_JOBS=1` and the corner headers and cells of the clean CI run. The ff row is the fit of the whole loop run below. The machine was running other work (load about 9 on 8 cores), so the times are CPU seconds. All figures are from the schematic.

| corner | band | fine + fraction | kf (MHz) | code 0 (ps) | stage (ps) | aim runs | first code | fit CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 21 | 14.193 | 4.47 | 13.1 | 7.50 | 2 | +9 | 139 |
| ss_0p665v_105c | 5 | 14.215 | 7.62 | 7.7 | 11.54 | 1 | +11 | 119 |
| ff_0p735v_m40c | 48 | 10.243 | 2.47 | 8.4 | 5.45 | 2 | +10 | 147 |

Band, fine, fraction, code 0 and stage are those of the old fit at every corner. The fit's CPU time splits into about 35 s for the search and ends (5 runs), 18 s for refine, 48 s for the phase detector and 18 to 20 s for each aim run. The first codes at tt and ss are the old ones. At ff the second aim run read +10 where the old one read +11, with the reference edge 0.2 ps later (672.6 against 672.4 ps), on a code boundary.

The whole loop at ff (`JUJUBE_JOBS=1 signoff sim signoff/jujube_strobe.toml loop --corner ff_0p735v_m40c`, schematic, 895 MOSFETs) gave:

| figure | old (clean CI run) | new |
|---|---|---|
| step_codes | +11 | +10 |
| model_entry_cycle | 18 | 17 |
| cycles | 43 | 42 |
| hold_cycles | 27 | 26 |
| spur_dbc | -50.78 | -50.38 |
| model_error_pct | 5.0 | 4.9 |
| fit | 5.7 min | 151 s (fit_cpu_s = 147) |
| loop_wall_s | 1,544 | 1,824 |
| bench_wall_s | 1,882 | 1,975 |

The new run ran on a machine with other work on it, so its transistor run took longer per cycle (43 s against 36 s) and its wall times do not compare with the clean run's. On transistors the code entered the window at cycle 16 in both runs. The smaller step let the model enter one cycle sooner, so the run was one cycle shorter and held 26 cycles instead of 27. The spur and the model error moved by 0.4 dB and 0.1 point.

In the whole deck the taps read 2 codes more than the phase detector fit gives for the same offset from the reference source, at ff (144 ps, count 27 against 25) and at ss (294 ps, count 27 against 25). The aim now absorbs this, and the model comparison starts from the transistors' own first code as before.
