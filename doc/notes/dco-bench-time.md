# DCO bench run time

The dco bench used to run every band at both fine ends, 128 short transients and two more for the fine step. It took 19.2 CPU minutes of ngspice at the typical corner, 23.1 at the slow corner and 10.3 at the fast corner, on two jobs, against a budget of 6 (`signoff sim signoff/jujube_strobe.toml dco --corner ...`, schematic).

The cost is in the device loads. The dco holds 412 MOSFETs, and 304 of them are bank switches that never move in a band run, yet BSIM-CMG evaluates each of them at every Newton iteration. A 1 ns run at band 0 took 515 time points and 1,927 iterations at a 2 ps step, and 4.1 of its 4.6 s went to loading the matrix. A sparse solver change (KLU) made no difference.

The bench already runs as short as the measurement allows. Each run lasts 2.6 predicted periods, since the start-up snapshot puts the first rising edge at 0.31 of a period and the first period is within 0.1% of the rest, and one period is measured after skipping that first edge. The step is 2 ps. On the 16-fin ring it reads 0.019 to 0.020% below a 1 ps run at the code nearest 3.2 GHz at every corner, for example 3.200140 against 3.200737 GHz at band 21, fine 23 at the typical corner (`benches/dco/step_check.py` at tt_0p70v_25c, ss_0p665v_105c and ff_0p735v_m40c on 2026-12-21, schematic). The 3 and 4 ps rows of the same runs are in the note "Loop maximum time step". Periods are predicted from the two end settings, linear in capacitance, and a run that holds too few periods is repeated at twice the length.

The remaining choices were fewer settings or a bank with fewer switches. The bench now runs fewer settings, as described in the last section.

## Slower bands at the same steps a period

The 2 ps step gives 156 steps a period at 3.2 GHz, which is where it was checked against 1 ps, but 500 steps a period in the slow corner's 1 GHz bands. The band runs now keep 156 steps a predicted period, and never a step under 2 ps, while the two end runs (whose periods are guesses) and the fine-step runs keep 2 ps. In `signoff sim signoff/jujube_strobe.toml dco --corner ss_0p665v_105c` on 2026-12-21 (schematic) the bench took 11.7 CPU minutes against 20.8 in the whole CI run at commit dab4982, with the same fmin (1.02318 GHz), fmax (3.98379 GHz) and widest span (311.504 MHz), and a least overlap of 51.2813% against 51.2780%.

## Runs for the window rows

Of the bench's figures, the rows read only the lowest and highest frequency and, over the bands that reach into 2.8 to 3.6 GHz, the least overlap and the widest span. Every switch of the coarse and fine banks adds capacitance when it closes, so a band whose bits include another band's bits is never faster at the same fine end, and fine 32 is never faster than fine 0. The lowest frequency is therefore band 63 at fine 32 and the highest band 0 at fine 0, which are the two end runs. The bench now runs both fine ends of the other bands only where the window rows need them.

The bench works in rounds:

1. It runs both ends of every band that the line through the two end runs puts within 5% of the window, with their neighbours, of the carry pairs 7/8, 15/16, 31/32 and 47/48, and of band 0. Band 0 has the widest span, because a fine step grows with the square of the frequency.
2. Every band that reaches into the window needs both ends, and so do its two neighbours for the overlaps.
3. Every other band must be shown outside the window, either by its own runs or by a band whose bits it includes with fine 0 below 2.8 GHz, or a band whose bits include its own with fine 32 above 3.6 GHz. For example, band 32 at fine 0 below the window clears bands 32 to 63. The bench picks such runs greedily from the predicted frequencies, and runs both ends of any band that no run can clear.
4. Rounds repeat until nothing is missing, at most six times.

The bench refuses any pair of runs that breaks the bank's order, so the rows are never read from a bank that is not monotone. The carry overlaps and the widest span of all bands (`span_all_max_mhz`), which the "Design review" cites under R5 and R6, are still printed. The band table `dco_bands.csv` holds `nan` at the ends that were not run, so the tuning plot shows only the bands that were run. `fine_step_max_mhz`, `fine_step_band` and `band_reversals`, which no row reads, are no longer printed, and `settings_run` counts the runs.

A band run now stops at 2.6 predicted periods rather than 2.86. The line through the end runs overestimated every band's period by up to 2.9% at tt, and the third rising edge, which ends the measured period, comes at 2.31 periods, so the run still holds it. The trajectory up to that edge is the same as before, so the measured frequency does not move. The end runs keep their margin, because their periods are guesses and their frequency is averaged over every period that they hold.

Schematic, `JUJUBE_JOBS=1 signoff sim signoff/jujube_strobe.toml dco --corner C` on 2026-12-21 in private folders, shared 8-core machine.

| corner | run | settings | fmin_ghz | fmax_ghz | overlap_min_pct | span_max_mhz | span_all_max_mhz | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | every band | 130 | 1.63846 | 6.04007 | 47.3294 | 185.629 | 448.853 | 17.6 |
| tt_0p70v_25c | window rows | 53 | 1.63846 | 6.04007 | 47.3294 | 185.629 | 448.853 | 5.3 |
| ss_0p665v_105c | window rows | 39 | 1.02318 | 3.98379 | 51.2813 | 311.504 | 334.399 | 4.5 |
| ff_0p735v_m40c | window rows | 72 | 2.65908 | 9.10735 | 40.5664 | 103.474 | 578.619 | 8.7 |

At tt every frequency of the 53 settings matched the run of every band to all six printed digits, as did the four carry overlaps (50.869, 47.3294, 45.7541 and 47.39%). At ss the rows match the run in the previous section (11.7 CPU minutes), and at ss and ff they match the whole CI run at commit 3389037 as the datasheet prints them (section Electrical characteristics). At ff the window covers bands 36 to 62, so that corner still runs the most settings.

## Newton tolerance

The band runs now set `option vntol=1e-4` (`VNTOL`, through `dco.ring_deck`), as the loop's deck does (see "Newton tolerance" in `doc/notes/loop-step-check.md`), since with the step fixed the time goes into Newton iterations and ngspice's 1 uV default sets the last of them. At tt_0p70v_25c (`JUJUBE_JOBS=2 signoff sim signoff/jujube_strobe.toml dco --corner tt_0p70v_25c`, run `dv` of 2026-12-21, schematic) the bench ran the same 53 settings as the whole CI run at commit 200a6a9 and read fmin 1.63831 GHz against 1.63846 (-0.009%), fmax 6.04006 against 6.04007, a least overlap of 47.3299% against 47.3294% and a widest span of 185.631 MHz against 185.629. It took 5.76 CPU minutes against 6.80 in that run, on a machine at a different load. The ring runs of the loop, power and model benches' fits keep ngspice's default. The slow and fast corners come from the next whole CI run.
