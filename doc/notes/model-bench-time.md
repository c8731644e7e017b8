# Model bench run time

The model bench (`benches/model/bench.py`) fits the loop model at each corner from block runs on the schematic. It runs 15 or 16 ring runs for the band table, five phase detector decks for the TDC fit and four or five wrap probes, five ring runs for the drift sensitivities, a period probe, a charge-kick transient and a `.noise` deck for the ring's phase noise, and eleven decks for the switching noise of the reference path. This note records where its ngspice time went, each trial made to cut it, and which ones the bench keeps.

Every figure below comes from the schematic. The "CI run" is the model bench in the whole CI run at commit 200a6a9, which ran one deck at a time. The "baseline runs" are the bench code of that commit, run on 2026-12-21 on the CI run's own corner netlists with `JUJUBE_JOBS=1` in private folders. The "bench runs" are `JUJUBE_JOBS=1 signoff sim signoff/jujube_strobe.toml model --corner C` with the changes below, in private folders on the same day. The "trial runs" are single steps of the bench (the band fit, `fit_tdc` or `ring_noise.measure`) run alone on the CI run's corner netlists. The machine is a shared 8-core machine at a load of 3 to 7, so the same deck's CPU time moves by 10 to 20% from one run to the next. Run times per folder are the time between a deck's `.sp` and `.log` files, which is close to its CPU time since the decks ran one at a time.

## Where the time goes

Seconds per run folder in the CI run.

| run folder | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_m40c |
|---|---|---|---|
| ring (15 or 16 runs) | 179 | 211 | 167 |
| phase_detector/fit (5) | 70 | 70 | 72 |
| phase_detector/wrap (5, 5, 4) | 125 | 130 | 105 |
| drift (5) | 91 | 90 | 94 |
| noise/ring/period | 12 | 13 | 18 |
| noise/ring/kicks | 150 | 164 | 154 |
| noise/switching (11) | 26 | 27 | 25 |
| whole bench (cpu_minutes) | 10.54 | 11.43 | 10.28 |

The ring, kick, drift and wrap runs hold 82 to 84% of it. Their cost grows with the simulated time at a fixed 1 or 2 ps step, so each trial below shortens a run, or changes what it simulates, and checks that the figures hold.

## Trials kept

### Wrap probes read soon after the later ring edge

The wrap probes read the TDC's taps at the logic's time, half a reference period after the edge, so a probe deck ran 1.86 ns. A probe's code is set when Late rises, at the ring edge the resampler takes, and the TDC's latches hold from then until Late falls. The latest edge a probe can take lies one ring period after its offset. The probes now read 0.2 ns after that edge (`read_after_s` of 0.5125 ns, the fit decks' 0.2 ns plus a period), so a deck runs 1.08 to 1.12 ns.

In trial runs of `fit_tdc` every probe read the same code and edge as in the CI run at all three corners, and the wrap and its bracket stayed the same (-2.136 and 4.34 ps at tt, -5.841 and 4.34 ps at ss, 1.4942 and 4.3404 ps at ff). The worst distance of a tap from its rail grew from 0.08, 0.17 and 0.04 mV at the logic's time to 0.64, 1.65 and 0.30 mV at tt, ss and ff. The trial runs of `fit_tdc`, fit decks included, took 127, 128 and 107 CPU s at tt, ss and ff, against 194, 200 and 177 s for the same decks in the CI run. A wrap deck took 13.7 to 15.2 s at ss against 24.4 to 27.8 s in the CI run.

### Ring runs stop where their period ends

A ring run measures the period that ends at the third rising crossing of ph0, 2.31 periods after the start-up snapshot. The runs at periods predicted from a fit stopped at 2.99 predicted periods, and they now stop at 2.4. The fits predict every period to within 0.7% (the worst was band 1 at ss, 0.66% slower than predicted), so the runs hold the same crossings and give the same frequency to the last bit. The slowest setting, band 63 at fine 32, ran 3 ns from a fixed 1 ns guess, which holds 5 periods at tt and 8 at ff. Its guess is now 3.5 times the fastest setting's measured period. The ratio is 3.4 to 3.9 at the three corners, and its run still holds the measured period up to a ratio of 4.5. The fastest setting keeps its fixed guess and its run. A period probe of the kick run stops at 1.1 ns rather than 1.3 ns, past the fourth rising crossing at 1.03 ns, which ends the periods it reads.

Cut from the CI run's waveforms, every predicted run gave the same frequency at 2.4 and at 2.45 periods at all three corners. The shorter run of band 63 moves its frequency by +0.04, 0.00 and -0.10 ppm at tt, ss and ff, which leaves every figure of the model unchanged. The probe's period and first crossing did not change at any corner. In the bench runs the ring runs took 99, 143 and 100 s at tt, ss and ff, against 133, 205 and 136 s in the baselines.

### Drift runs measure one period

The drift runs stopped at 5.75 fitted periods and measured every whole period after the start-up crossing, four at the fitted period. They now stop at 2.45 periods of the fitted ring, or 2.7 for the run at the supply 5% down, which runs 8 to 9% slower, and they measure the one period after the start-up crossing, as the band fit does. The table gives the figures from the CI run's drift waveforms cut at the new stop, with the model ramps rerun, and the bench runs below print the same.

| corner | run | supply %/% | temperature ppm/C | drift_code_error_max | drift_fine_min_units | drift_fine_max_units |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | CI run | 1.60173 | -883.331 | 16 | 7.40088 | 28.0042 |
| tt_0p70v_25c | one period | 1.60172 | -883.292 | 16 | 7.43164 | 28.0205 |
| ss_0p665v_105c | CI run | 1.60250 | -419.206 | 16 | 6.57568 | 26.2209 |
| ss_0p665v_105c | one period | 1.60246 | -419.291 | 16 | 6.62134 | 26.1460 |
| ff_0p735v_m40c | CI run | 1.47976 | -1305.78 | 16 | 3.98535 | 28.0303 |
| ff_0p735v_m40c | one period | 1.47977 | -1305.86 | 16 | 3.98535 | 28.0100 |

Every ramp's code error, lock drops and band steps stayed the same at all three corners, and the bench runs print the fine extremes within 0.1% of the table. The drift runs took 37, 28 and 29 s at tt, ss and ff in the bench runs, against 80, 82 and 85 s in the baselines.

### Kicks closer together

The kick run placed its 32 kicks 1.25 to 1.38 periods apart, with the phase points in a stride of 7 of 24, and left out the crossings within 0.5 periods after each kick. It lasted 45 periods. A stride of 17 puts the kicks 0.71 periods apart (27 periods). A stride of 13 puts them 0.54 periods apart (23 periods), and then the recovery window must shrink to 0.35 periods, since at 0.4 periods some kicks had no crossing between them and the fit refused the run at ff ("crossings do not fix every kick's shift"). The checks keep their phases and only change their order (doubled kicks at points 0, 18, 12 and 6, and ph1 kicks at 3, 21, 15 and 9).

The table compares each schedule with the CI run at the same code, from trial runs of `ring_noise.measure`. The point miss is the largest difference of an ISF point from the CI run's ISF at the same phase, as a share of the CI run's ISF rms. The CPU column covers the period probe, the kick run and the `.noise` deck, and for the CI run the same three decks.

| corner | schedule | run (ns) | white (rad^2 Hz) | flicker (rad^2 Hz^2) | linearity | symmetry | fit residual (fs) | point miss | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | CI run | 14.90 | 1563 | 1.378e9 | 2.0% | 1.3% | 0.93 | | 162 |
| tt_0p70v_25c | stride 17, 0.5 recovery | 8.49 | 1565 | 1.379e9 | 2.2% | 1.4% | 1.02 | 2.0% | 94 |
| tt_0p70v_25c | stride 13, 0.35 recovery | 7.24 | 1559 | 1.375e9 | 2.1% | 1.7% | 3.11 | 1.8% | 63 |
| ss_0p665v_105c | CI run | 15.51 | 2961 | 1.627e9 | 2.1% | 0.9% | 1.18 | | 177 |
| ss_0p665v_105c | stride 17, 0.5 recovery | 8.49 | 2958 | 1.624e9 | 2.3% | 1.7% | 0.89 | 1.4% | 85 |
| ss_0p665v_105c | stride 13, 0.35 recovery | 7.24 | 2950 | 1.623e9 | 1.6% | 1.5% | 3.97 | 1.8% | 79 |
| ff_0p735v_m40c | CI run | 14.59 | 760.4 | 1.060e9 | 0.9% | 0.6% | 0.92 | | 172 |
| ff_0p735v_m40c | stride 17, 0.5 recovery | 8.50 | 760.8 | 1.060e9 | 1.1% | 1.2% | 0.84 | 2.4% | 79 |
| ff_0p735v_m40c | stride 13, 0.35 recovery | 7.25 | 759.5 | 1.059e9 | 1.4% | 0.8% | 2.10 | 2.5% | 78 |

The trial runs shared the machine with other jobs, so their CPU seconds compare only roughly. The run length in the third column does not depend on the load. The bench runs below reproduce the white and flicker terms of the stride of 13 to four digits.

The bench keeps the stride of 13. Its white term lies within 0.4% of the CI run, its ISF points within 2.5% of the ISF rms, and its checks well inside their limits of 10% and 10 fs. The residual triples because crossings from 0.35 to 0.5 periods after a kick still carry a little of it, but it stays under 4 fs.

## Trials not kept

The kick trials below used the stride of 17 and are compared with its runs at a 2 ps step. CPU seconds are given as tt, ss and ff where a corner ran.

| trial | result | CPU s | why not kept |
|---|---|---|---|
| kicks placed from the band fit's frequency, without the period probe | white -3.1% at ss and -0.7% at tt, symmetry 4.5% and 3.4% | 77, 90 | The fit's period missed the probe's by 0.06% at ss, which moves the last kicks 1.6% of a period off the ISF grid, and the linear reading between points loses the ISF's peaks. |
| kick run at a 3 ps step | white -0.3% at ss and +2.1% at ff, ISF points up to 13% of the rms apart at ff | 62 (ss), 60 (ff) | It saves about a quarter of the kick run, but it moves the ISF itself. |
| kick run at a 2.5 ps step | white within 0.3%, ISF points up to 4.5% of the rms apart at ss and ff | 69, 73, 76 | The points move twice as far as under the schedule change. |
| stride of 13 with a 0.4 period recovery | "crossings do not fix every kick's shift" at ff | | Some kicks had no crossing between them. |
| wrap probes read 0.1 ns after the later edge | same codes and wrap at all three corners, but taps up to 84 mV from their rail at ss | 63, 72, 54 (wrap decks only) | The latches had not finished regenerating. |
| spread runs below 2.8 GHz at 156 steps a predicted period | frequencies 90 to 220 ppm lower at ss, lock_time_us 1.80313 against 2.19312 | 116, 139, 125 (band fit) | The worst lock time over the 64 starts moves with the table of the far bands, so the spread runs keep the 2 ps step. |
| switching-noise transient stopped at 1.0 ns, cut from the CI run's waveforms | slopes of the resampler's clock nodes move by up to 2.3% | | It would save about 4 s a corner by taking the median of fewer edges. |

The charge control of the phase detector decks was not tried again, since "Phase detector run time" records that it aborts a fit deck at ff. The five fit decks (57 to 72 s a corner) are the same decks as the loop bench's and stay as they are.

## Bench runs

The bench runs at ss and ff ran side by side on two cores, each beside other users' jobs, and the run at tt ran beside the baseline run at tt. The column "sim ns" adds up the simulated time of every deck, which does not depend on the machine's load. The other figures of the bench printed the same as in the CI run, among them the loop's latencies, crossovers and margins, kf_mhz, stage_ps, zero_ps, wrap_ps, wrap_bracket_ps, centre_band, lock_time_median_us and the drift code errors, lock drops and band steps. The exceptions are the drift sensitivities and fine extremes of the drift table above, the jitter shares of the ring, and at tt and ff the fit check and the fit residuals, which moved by up to 2 parts in 10^5.

| corner | run | cpu_minutes | ngspice_cpu_s | sim ns | bandwidth_mhz | peaking_db | lock_time_us | tdc_span_periods | jitter_ps | drift_code_error_max |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | CI run | 10.54 | 612 | 57.4 | 8.15091 | 1.23067 | 1.80062 | 0.768001 | 1.93321 | 16 |
| tt_0p70v_25c | baseline run | 8.80 | 510 | 57.4 | 8.15091 | 1.23067 | 1.80062 | 0.768001 | 1.93321 | 16 |
| tt_0p70v_25c | bench run | 6.28 | 358 | 36.8 | 8.15091 | 1.23067 | 1.80062 | 0.768001 | 1.93160 | 16 |
| ss_0p665v_105c | CI run | 11.43 | 666 | 62.3 | 9.36663 | 1.16074 | 2.19312 | 1.18154 | 2.78393 | 16 |
| ss_0p665v_105c | baseline run | 10.99 | 640 | 62.3 | 9.36663 | 1.16074 | 2.19312 | 1.18154 | 2.78393 | 16 |
| ss_0p665v_105c | bench run | 6.80 | 391 | 41.2 | 9.36663 | 1.16074 | 2.19312 | 1.18154 | 2.78132 | 16 |
| ff_0p735v_m40c | CI run | 10.28 | 597 | 54.0 | 5.76622 | 1.45700 | 1.94813 | 0.558543 | 1.45070 | 16 |
| ff_0p735v_m40c | baseline run | 9.22 | 534 | 54.0 | 5.76622 | 1.45700 | 1.94813 | 0.558543 | 1.45070 | 16 |
| ff_0p735v_m40c | bench run | 5.74 | 328 | 34.2 | 5.76622 | 1.45700 | 1.94813 | 0.558543 | 1.45014 | 16 |

The fitted parameters in model_parameters.json match the CI run's. The TDC fit, the wrap and kf are the same to the last digit, and the band table moves by at most 9 parts in 10^8, from the shorter run of band 63. Against the CI run the bench takes 40%, 41% and 44% less CPU at tt, ss and ff. The baseline runs show that this machine runs the same bench 4 to 17% faster than the CI run did. Its load also changed between runs, so the decks that did not change (the fit decks and the switching noise) ran 9 to 22% faster in the bench runs at ss and ff than in the baselines. Scaling each run folder's baseline time by its change in simulated time gives cuts of 34%, 32% and 35% at tt, ss and ff at equal load. Beside the baseline at tt the bench run took 28.6% less CPU (29.8% less ngspice CPU). The load moved within that pair too, since the baseline's kick run took 98 s there against 131 and 141 s in the other two baselines.

A second pair at tt, baseline and bench run started together at a load near 4, took 7.29 and 5.12 CPU minutes (422 and 292 s of ngspice), a cut of 29.8% (30.8% of the ngspice CPU), and printed the same figures as the first pair. Side by side on this machine the cut at tt is therefore close to 30%, while the simulated time falls by 36% at tt and 34% and 37% at ss and ff. The rest of the bench's CPU is the fit decks, the switching noise and the model's own runs (about 15 s), which this note leaves as they were.

## Conclusion

The bench now runs the same decks with shorter stops, a tighter kick schedule and one measured period in the drift runs. Every row figure stays within its resolution at all three corners, and all but jitter_ps (within 0.1%) are printed to the same digits. The wrap probes and the ring runs keep their figures exactly, the drift runs keep every code figure, and the kick schedule moves the ring's white term by at most 0.4%.

A ring run that its fit places more than 4% too fast holds too few crossings and runs again at twice the length, which costs more than the cut saves. If you change the ring, look for "ring: lengthening" in the bench's log. The lock time is the worst of 64 starts and moves with the table of the far bands, so any change to the ring runs' step or measured period must keep their frequencies bit for bit or be checked at all three corners.
