# Resampler bench run time

The resampler bench (benches/resampler/resampler.sp) runs the resampler flop with its clock-buffer stage, its reference inverter and the TDC's Late load in one 88 ns transient. The reference walks 2 ps a period through the sampling edge over 34 reference periods, 68 ps in all. The deck prints `clk_to_q_rise_ps` and `clk_to_q_fall_ps` from the first period, `late_ok` from all 34 periods, and the setup figures from the walk.

The deck used to run at a fixed 1 ps maximum step, which took about 2.3 CPU minutes a corner in the last whole CI run. It now lets the truncation error set the step, with chgtol at 3e-18 C and a 20 ps maximum step, as the tdc and early replica benches do (see "TDC bench run time"). The stimulus and the measurements are unchanged.

Unless a line says otherwise, every figure below comes from the schematic, in private copies of the corner decks that signoff wrote for the last CI run (the same netlist and deck, with a `wrdata` of q, ck and d and an `rusage` added at the end), run one at a time with `ngspice -b` on 2026-12-21 on a shared 8-core machine at a load of 4 to 6. CPU is user plus system time of the ngspice process.

## Where the time goes

At 1 ps every run takes about 91,660 time points and 215,000 to 233,000 Newton iterations. The clock switches every 156 ps, so unlike the TDC's reference cycles the deck holds little idle time. With the step control each 312.5 ps clock period takes about 100 time points. The step falls to about 10 fs at every corner of the clock and reference pulses and doubles back from there, the flop's internal nets hold it near 1 ps for some 30 ps after each clock edge, and only the 100 ps or so before the next edge runs at 20 ps. About a quarter of the steps are rejected and retried shorter, so the Newton iterations fall less than the time points.

## Settings tried

Each row is one private run against the 1 ps run of the same corner. The edge shift is the largest move of any of the 72 crossings of Late (q) at half the supply, and the walk shift the largest move of any of the 68 clock-to-Q readings of the walk. The step is the median and largest step across Late's crossings. CPU figures of different rows are not comparable to better than about 40%, because the machine's load moved the cost of a Newton iteration by that much. Compare the iterations instead.

| corner | chgtol (C) | other options | clk_to_q_rise_ps | clk_to_q_fall_ps | edge shift (ps) | walk shift (ps) | step at Late (ps) | time points | iterations | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 ps fixed | | 29.02 | 28.726 | reference | reference | 1.0 | 91,663 | 223,611 | 87.4 |
| tt_0p70v_25c | 3e-18 | | 29.131 | 28.581 | 0.15 | 0.27 | 1.5, 2.0 | 29,492 | 116,640 | 45.4 |
| tt_0p70v_25c | 3e-18 | 10 ps maximum | 29.126 | 28.549 | 0.16 | 0.27 | 1.6, 1.9 | 31,573 | 120,790 | 58.4 |
| tt_0p70v_25c | 2e-18 | | 28.854 | 28.626 | 0.14 | 0.24 | 1.5, 1.7 | 32,109 | 125,572 | 56.0 |
| tt_0p70v_25c | 1e-18 | | 28.894 | 28.586 | 0.09 | 0.18 | 1.3, 1.7 | 35,082 | 134,499 | 66.7 |
| ss_0p665v_105c | 1 ps fixed | | 40.817 | 40.812 | reference | reference | 1.0 | 91,662 | 232,732 | 85.9 |
| ss_0p665v_105c | 0.5 ps fixed | | 40.796 | 40.811 | 0.02 | 0.03 | 0.5 | 179,520 | 445,249 | 212.7 |
| ss_0p665v_105c | 4e-18 | | 40.656 | 40.632 | 0.49 | 0.58 | 2.4, 3.6 | 25,970 | 101,862 | 49.2 |
| ss_0p665v_105c | 3e-18 | | 40.509 | 40.672 | 0.33 | 0.57 | 2.3, 3.0 | 27,691 | 108,053 | 45.3 |
| ss_0p665v_105c | 3e-18 | 50 ps maximum | 40.56 | 40.72 | 0.41 | 0.61 | 2.3, 3.4 | 27,335 | 107,140 | 55.2 |
| ss_0p665v_105c | 2e-18 | | 40.819 | 40.69 | 0.24 | 0.43 | 2.0, 3.0 | 29,042 | 112,729 | 54.3 |
| ss_0p665v_105c | 2e-18 | trtol 10 | 40.573 | 40.479 | 0.66 | 0.54 | 2.6, 3.6 | 24,010 | 94,230 | 52.4 |
| ss_0p665v_105c | 1e-18 | | 40.72 | 40.712 | 0.28 | 0.34 | 1.8, 2.5 | 32,668 | 125,598 | 59.1 |
| ss_0p665v_105c | 3e-18 | trtol 4 | 40.685 | 40.675 | 0.13 | 0.18 | 1.5, 2.6 | 34,956 | 138,353 | 56.5 |
| ss_0p665v_105c | 3e-18 | trtol 2 | 40.771 | 40.693 | 0.06 | 0.13 | 1.0, 1.3 | 45,721 | 177,054 | 85.6 |
| ff_0p735v_m40c | 1 ps fixed | | 20.775 | 20.509 | reference | reference | 1.0 | 91,663 | 215,023 | 102.1 |
| ff_0p735v_m40c | 4e-18 | | 20.718 | 20.398 | 0.08 | 0.14 | 1.1, 1.3 | 30,984 | 123,874 | 60.4 |
| ff_0p735v_m40c | 3e-18 | | 20.702 | 20.372 | 0.11 | 0.15 | 1.1, 1.3 | 32,071 | 129,317 | 52.2 |
| ff_0p735v_m40c | 3e-18 | 50 ps maximum | 20.657 | 20.462 | 0.10 | 0.15 | 1.0, 1.3 | 30,262 | 124,605 | 63.4 |
| ff_0p735v_m40c | 2e-18 | | 20.692 | 20.408 | 0.08 | 0.13 | 1.0, 1.2 | 33,648 | 133,411 | 61.7 |
| ff_0p735v_m40c | 2e-18 | trtol 10 | 20.694 | 20.439 | 0.19 | 0.23 | 1.3, 1.5 | 28,637 | 113,518 | 59.8 |

The run at 0.5 ps shows that the 1 ps run has converged to within 0.03 ps, so the shifts in the table are the step control's own error. Every setting kept `late_ok` at 1 and resolved every walk point on the same clock edge as at 1 ps.

The slow corner sets the choice. There Late's edges are slow enough that the step across them grows to 2 to 3 ps, and a charge tolerance of 4e-18 C moves an edge by half a picosecond. A tighter charge tolerance costs iterations at every corner without bringing ss much closer, because part of the error comes from the clock net. Its 20 fF carries far more charge than chgtol, so reltol and trtol set its step, and a smaller trtol brings ss close to the 1 ps run only at the cost of the whole saving (trtol 2 took 76% of the iterations). A larger trtol with a smaller chgtol saves a little at ff but moved the metastable rising point at ss by 0.54 ps. A maximum step of 10 or 50 ps changes little, because the idle stretches are short. 3e-18 C with a 20 ps maximum is the cheapest setting tried that keeps every Late edge within 0.35 ps of the 1 ps run at every corner.

## Figures at every corner

The table compares the deck at 1 ps with the deck as it is now. The figures of the new deck come from `JUJUBE_JOBS=1 signoff sim signoff/jujube_strobe.toml resampler --corner C -j 1` in private folders (schematic), which printed the same values as the private runs with the same settings. The 1 ps figures come from the last CI run and the private 1 ps runs, which agree to the last digit. `setup_ps` has no row and is shown because the deck prints it.

| figure | tt 1 ps | tt now | ss 1 ps | ss now | ff 1 ps | ff now |
|---|---|---|---|---|---|---|
| clk_to_q_rise_ps | 29.02 | 29.131 | 40.817 | 40.509 | 20.775 | 20.702 |
| clk_to_q_fall_ps | 28.726 | 28.581 | 40.812 | 40.672 | 20.509 | 20.372 |
| late_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| setup_rise_ps | -7.171 | -7.172 | -10.505 | -10.249 | -4.810 | -4.810 |
| setup_fall_ps | -0.447 | -0.426 | -2.602 | -2.586 | -0.033 | -0.013 |
| time points | 91,663 | 29,492 | 91,662 | 27,691 | 91,663 | 32,071 |
| Newton iterations | 223,611 | 116,640 | 232,732 | 108,053 | 215,023 | 129,317 |

The largest shift of a printed clock-to-Q figure is 0.31 ps, `clk_to_q_rise_ps` at ss, against a tolerance of 0.5 ps.

## Metastable points

At each corner and edge the table shows the last walk point whose Late edge still follows its own clock edge, where the flop resolves slowest, from the 1 ps run and the new deck (private runs). The next walk point is caught one clock period later at every corner in both runs.

| corner | data edge | data before the clock (ps) | clock to Q at 1 ps (ps) | clock to Q now (ps) | Late edge shift (ps) | step across Late now (ps) |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | rising | -7.17 | 31.69 | 31.71 | +0.01 | 1.50 |
| tt_0p70v_25c | falling | -0.43 | 28.91 | 28.89 | -0.02 | 1.76 |
| ss_0p665v_105c | rising | -11.91 | 47.63 | 47.81 | +0.29 | 2.86 |
| ss_0p665v_105c | falling | -3.22 | 46.46 | 46.27 | -0.18 | 2.58 |
| ff_0p735v_m40c | rising | -4.81 | 22.80 | 22.77 | -0.03 | 1.06 |
| ff_0p735v_m40c | falling | -0.02 | 20.45 | 20.44 | -0.01 | 1.13 |

Near the aperture a clock edge that moves by 0.1 ps moves Late by several times that, so these points are the most sensitive ones of the walk. At tt and ff they moved by less than 0.03 ps on steps of about 1 to 1.8 ps. At ss they moved by up to 0.29 ps on steps of 2.6 to 2.9 ps, which is the largest error of the deck and still resolves every point on the same clock edge.

## CPU

The CPU of the same run moved by up to 45% with the machine's load, so the table pairs each new run with a 1 ps run of the same corner started within a few minutes of it.

| corner | pair | CPU s at 1 ps | CPU s now | saving |
|---|---|---|---|---|
| tt_0p70v_25c | private runs | 87.4 | 45.4 | 48% |
| tt_0p70v_25c | signoff run, private 1 ps run | 126.2 | 63.3 | 50% |
| ss_0p665v_105c | private runs | 85.9 | 45.3 | 47% |
| ss_0p665v_105c | signoff run, private 1 ps run | 115.5 | 60.1 | 48% |
| ff_0p735v_m40c | private runs | 102.1 | 52.2 | 49% |
| ff_0p735v_m40c | signoff run, private 1 ps run | 111.4 | 72.9 | 35% |
| ff_0p735v_m40c | private runs, second pair | 113.0 | 65.6 | 42% |

The signoff runs took 1.06, 1.00 and 1.21 CPU minutes and 1.05, 1.00 and 1.24 minutes of wall time at tt, ss and ff. The saving is about half at tt and ss. At ff it lies between 35% and 49% in three pairs, and the Newton iterations fall by 40%, so expect ff to save about 40% in CI rather than half. The fast corner gains least because its edges are fast, so the flop's nets already hold the step near 1 ps through them, and the breakpoint ramps at the pulse corners cost the same at every corner. Over the three corners the first private pairs fell from 4.59 to 2.38 CPU minutes (48%), and the signoff pairs from 5.89 to 3.27 CPU minutes (44%).

## Aborted runs

None of the runs above stopped on "timestep too small". The deck has no fallback, so a run that stops that way prints no figures and its rows fail. If that happens, rerun the corner with the maximum step at 1 ps and the chgtol option removed to see whether the step control is the cause.
