# Quadrature bench run time

The quadrature bench finds the code nearest 3.2 GHz without mismatch, then runs 40 seeded mismatch transients of the ring, its eight buffers and the resamplers (520 MOSFETs) at that code. In the last whole CI run it took 7.28, 7.34 and 7.27 CPU minutes at tt, ss and ff. The seed runs keep their fixed 2 ps maximum step, because no larger step and no charge tolerance gave the same figures, and each transient now stops at 3.3 periods instead of 3.4. That cuts the bench's time points by 2.9% and leaves every figure the same.

Unless a line says otherwise, every figure below comes from the schematic (signoff's corner netlists with a threshold offset on every MOSFET). The step comparisons reran the CI run's own seed decks in private folders on 2026-12-21, two ngspice runs at a time, with `rusage all` added for the counts, on a shared 8-core machine with a load of 4 to 8. The 2 ps reruns gave every seed's errors exactly as the CI run did.

## Where the time goes

One seed at tt (`tran 2p 1.0619n 0 2p uic`) takes 545 time points and 1,938 Newton iterations. Run alone it took 9.2 s, and 8.3 s of that went to loading the BSIM-CMG devices, against 0.33 s of matrix factoring. The step sits at its 2 ps maximum all through the run, since the ring switches in every stretch of it and no time is idle. The cost therefore follows the Newton iterations.

| part of the bench | time points at ss | what reads it |
|---|---|---|
| band search, 3 or 4 runs without mismatch | 2,410 | the code of every seed run, `systematic_rise_deg`, `systematic_fall_deg` |
| 40 seed runs | 21,794 | `error_3sigma_deg` and `samples`, the two rows |

## Larger steps and step control by charge

The table compares all 40 seeds at tt and ff against the 2 ps decks of the CI run. The errors are the largest shift of any seed's rising or falling error. A refused seed is one that the bench's own settle check rejects, because its two measured cycles differ by more than 0.5 degree, and the bench fails on any refused seed. CPU minutes are the sum over the 40 seeds.

| corner | step setting | iterations a seed | refused seeds | largest rise shift (deg) | largest fall shift (deg) | seeds off by more than 0.05 deg | error_3sigma_deg | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 2 ps | 1,940 | 0 | reference | reference | reference | 4.0905 | 7.81 |
| tt_0p70v_25c | 3 ps | 1,412 | 0 | 0.086 | 0.133 | 17 | 4.0229 | 5.66 |
| tt_0p70v_25c | 4 ps | 1,175 | 7 | 0.260 | 0.357 | 27 of 33 | none | 4.85 |
| tt_0p70v_25c | 20 ps, chgtol 1e-17 | 4,344 | 0 | 0.051 | 0.066 | 3 | 4.0833 | 17.88 |
| ff_0p735v_m40c | 2 ps | 1,936 | 0 | reference | reference | reference | 3.6878 | 8.07 |
| ff_0p735v_m40c | 3 ps | 1,488 | 2 | 0.320 | 0.315 | 32 of 38 | none | 5.92 |
| ff_0p735v_m40c | 4 ps | 1,285 | 18 | 1.025 | 1.187 | 22 of 22 | none | 4.99 |
| ff_0p735v_m40c | 20 ps, chgtol 1e-17 | 4,942 | 0 | 0.241 | 0.149 | 34 | 3.6811 | 18.33 |

No setting meets both tests, every seed within 0.05 degree and the 3-sigma figure within 0.02 degree. A 3 ps step moves 17 seeds beyond 0.05 degree and the figure by 0.068 degree at tt, and at ff it fails the settle check on seeds 1 and 24. At 4 ps the bench fails at both corners.

The charge tolerance does not save time here. Unlike the tdc bench, whose cycles are mostly idle, the ring's edges fill the whole run, so a tolerance near the charges in the ring cuts the step below 2 ps through most of it and nearly a third of the steps are rejected. Seed 1 at tt gave these counts (one deck each).

| step setting | time points | rejected | iterations | CPU s | rise shift (deg) | fall shift (deg) |
|---|---|---|---|---|---|---|
| 2 ps | 545 | 1 | 1,938 | 11.2 | reference | reference |
| 20 ps, chgtol 3e-18 | 1,635 | 483 | 5,084 | 32.3 | +0.015 | +0.038 |
| 20 ps, chgtol 1e-17 | 1,374 | 414 | 4,333 | 23.9 | -0.001 | +0.025 |
| 20 ps, chgtol 1e-16 | 810 | 241 | 2,818 | 15.6 | -0.017 | +0.062 |
| 4 ps, chgtol 1e-16 | 793 | 218 | 2,722 | 16.3 | -0.047 | -0.001 |
| 20 ps, chgtol 1e-15 | 404 | 119 | 1,631 | 9.6 | refused, rise cycles 3.02 and 1.08 deg | |

Every charge tolerance that holds the seeds near 2 ps costs more than 2 ps. The one looser setting that is cheaper lets the step grow so far that the seed is refused.

Looser Newton tolerances do not help either. Seeds 1 and 2 at ff with abstol 1e-9, vntol 1e-5 or reltol 2e-3 took 1,900 to 1,935 iterations against 1,935 to 1,938, at most 2% fewer, and moved the errors by up to 0.0007 degree.

## Run length

A seed run drops the first cycle of each edge and measures the next two, and the last clk90 fall that it pairs crosses at most 3.166, 3.196 and 3.154 matched periods into the run at tt, ss and ff over the CI run's 40 seeds. The runs went on to 3.4 periods. They now stop at 3.3, which still leaves about 35 degrees for a later clk90 fall. A run that ends before that fall fails the bench, because the pair then has no clk90 edge, and `tests/test_quadrature.py` checks both cases at the slow corner's edge placement. The trajectory up to the stop does not change, and seeds 1 and 2 at ff gave bit-identical errors with 1,882 and 1,879 iterations against 1,938 and 1,935.

Measuring from the first cycle instead would have shortened each run by a third, but it does not give the same figures. Over the CI run's seeds, the mean of cycles 0 and 1 differs from the mean of cycles 1 and 2 by up to 0.29 degree on the rising edge at ff, and the rise 3-sigma figure there moves from 3.084 to 3.204 degrees.

The band search stays. Its runs set the code of every seed, and the last of them also gives the systematic figures at no extra cost. Its first run, at band 16 and fine 16 with a 0.45 ns period guess, is the longest of the bench.

## Slow corner run

`JUJUBE_JOBS=2 signoff sim signoff/jujube_strobe.toml quadrature --corner ss_0p665v_105c` with the 3.3-period stop (private folder, schematic) printed every figure and every seed's line the same as the whole CI run.

| figure | whole CI run, 3.4 periods | 3.3 periods |
|---|---|---|
| error_3sigma_deg | 4.22627 | 4.22627 |
| rise_mean_deg, rise_sigma_deg | 0.0911912, 1.18201 | 0.091191, 1.182 |
| fall_mean_deg, fall_sigma_deg | -0.345584, 1.29356 | -0.34558, 1.2936 |
| band, fine, frequency_ghz | 5, 17, 3.1967 | 5, 17, 3.1967 |
| samples | 40 | 40 |
| time points, search and seeds | 2,410 and 21,794 | 2,342 and 21,156 |
| cpu_minutes | 7.34 | 7.63 |

The CPU figure rose although the work fell by 2.9%, because the machine carried a heavier load than in the CI run. The 2 ps seed reruns show the same effect, at 11.7 s a seed against 9.2 s for the same deck run alone. Expect about 0.2 CPU minutes saved a corner, 0.6 of the bench's 22.

## Conclusion

The bench's cost is set by 40 seeds of about 1,900 Newton iterations each at a 2 ps step, and no step setting that was tried reproduces the 2 ps figures more cheaply. The 2 ps step itself lets a seed's two measured cycles differ by up to 0.45 degree at ff, and the larger steps push seeds past the bench's 0.5 degree limit on that difference. Cutting the bench's CPU by more than a few percent would take fewer device evaluations a seed, for example fewer seeds (the `quadrature_samples` row asks for at least 40) or a smaller deck, and neither gives the same figures.

## Failure at the fast corner

The first cut also stopped the search's matched runs at 3.3 periods. In the whole CI run of commit 8cf0541 the search at ff_0p735v_m40c then measured band 49 at fine 13 and 12 as 3.19863 and 3.20172 GHz, neither within half of the fine step that its last two runs gave, and it stopped after its four runs with "no code within half a fine step", so both quadrature rows had no value at ff. The frequency of a matched run is taken over its whole periods, and the shorter run moved it enough to change the search's path. The search's runs keep 3.4 periods (`SEARCH_STOP_PERIODS`), and only the seed runs stop at 3.3. Rerun with `JUJUBE_JOBS=4 signoff sim signoff/jujube_strobe.toml quadrature --corner ff_0p735v_m40c` (schematic), the search found band 49, fine 13 at -1.21 MHz in 3 runs, as before, and the bench gave error_3sigma_deg 3.6878 over 40 samples in 8.02 CPU minutes.

## Newton tolerance

A seed's time goes into Newton iterations, and ngspice's default vntol of 1 uV sets the last of them at nodes near a rail. `clock_deck` now sets `option vntol=1e-4` through `VNTOL`, as the loop's deck does (see "Newton tolerance" in `doc/notes/loop-step-check.md`, where the same option took about a tenth of the iterations off a ring run and moved its frequency by 0.0003%). Run with `JUJUBE_JOBS=3 signoff sim signoff/jujube_strobe.toml quadrature --corner ff_0p735v_m40c` on 2026-12-21 (run `q2`, schematic), the search took the same path to band 49, fine 13 (-1.19 MHz against -1.21 MHz), every seed's rising and falling error lay within 0.015 degree of the whole CI run at commit 200a6a9, and error_3sigma_deg was 3.68723 against 3.68784. The bench took 7.35 CPU minutes against 8.38 in that run, on a machine at a lighter load, so the saving is about a tenth. The typical and slow corners come from the next whole CI run.
