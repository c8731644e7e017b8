# Phase detector run time

The phase detector decks of jujube/phase_detector.py hold the reference path (reference buffer, Early replica, TDC and resampler) and a 3.2 GHz stand-in for ring phase 0 behind its clock buffer. The model bench runs five of them for the TDC fit and up to six more as probes of the wrap search, and the loop and power benches run the same five fit decks. Each deck runs at a fixed 1 ps maximum step. This note records where the model bench's ngspice time goes, why the step control by charge of the tdc and early replica benches does not pay here, and the two cuts that the bench now makes.

Every figure below comes from the schematic (signoff's corner netlists). The "CI runs" are the model bench's runs in the whole CI run of commit 006596d, one ngspice run at a time. The "deck runs" are private reruns of that run's own phase detector decks, two at a time, on 2026-12-21 on a shared 8-core machine at a load of 5 to 7, with ngspice's `rusage all` and a few extra `meas` lines that change no step. The "bench runs" are `JUJUBE_JOBS=2 signoff sim signoff/jujube_strobe.toml model --corner C` in private folders on the same day.

## Where the time goes

In the CI runs the bench ran one deck at a time, so the time between the logs of successive runs is close to each run's CPU time. The table groups it by run folder, in seconds.

| run folder | runs | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_m40c |
|---|---|---|---|---|
| ring | 15 or 16 | 176 | 221 | 170 |
| phase_detector/fit | 5 | 73 | 60 | 77 |
| phase_detector/wrap0 to wrap2 | 6 | 118 | 127 | 123 |
| drift (with 13 s of model ramps) | 5 | 77 | 88 | 80 |
| noise/ring (kicks 114 to 145 s) | 3 | 154 | 162 | 134 |
| noise/switching | 11 | 16 | 21 | 16 |
| whole bench | | 615 | 678 | 599 |

The phase detector takes 187 to 200 s a corner, a third of the bench. A fit deck runs 0.86 to 0.98 ns and a wrap deck 1.95 ns, at about 14 ms of CPU a picosecond. In the deck runs at 1 ps the eleven decks took 219.5, 230.2 and 217.7 CPU s at tt, ss and ff, in about 49,300 Newton iterations a corner at 2.9 iterations a time point. Nearly all of it is device evaluation (23.4 of the 25.9 s of the tt deck wrap0/w0).

## Step control by charge

The tdc bench saves half its time with `option chgtol=3e-18` and a 20 ps maximum step, because most of each of its cycles is idle. A phase detector deck has no idle stretch. The stand-in clock switches every 156 ps from the start of the run, and each of its edges runs through the clock buffer and the resampler's latches, so the step control takes short steps through most of the run and rejects about a quarter of the steps it tries. The deck runs below compare each setting with the same decks at 1 ps. The tap error is the largest change of any tap's first crossing measured from the rise of the TDC's internal clock.

| corner | setting | CPU s | Newton iterations | rejected steps | codes | zero shift (ps) | stage shift (ps) | tap error (ps) |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 ps | 219.5 | 49,459 | 11 | reference | reference | reference | reference |
| tt_0p70v_25c | 3e-18 C, 20 ps | 239.7 | 52,787 | 4,456 | all 11 the same | -0.016 | +0.001 | 0.24 |
| tt_0p70v_25c | fixed 2 ps | 133.9 | 29,395 | 11 | all 11 the same | -0.013 | -0.000 | 0.73 |
| ss_0p665v_105c | 1 ps | 230.2 | 49,315 | 11 | reference | reference | reference | reference |
| ss_0p665v_105c | 3e-18 C, 20 ps | 185.3 | 42,643 | 3,346 | all 11 the same | -0.012 | +0.001 | 1.17 |
| ss_0p665v_105c | fixed 2 ps | 133.3 | 28,891 | 11 | all 11 the same | +0.007 | -0.000 | 0.49 |
| ff_0p735v_m40c | 3e-18 C, 20 ps | 189.4 against 144.2 | 45,222 against 32,151 | 3,684 | pd0 aborts, the other 7 the same | no fit | no fit | 0.40 |
| ff_0p735v_m40c | fixed 2 ps | 100.7 against 169.2 | 22,098 against 37,840 | 9 | pd2 reads 19, not 20 | +1.06 | -0.000 | 1.21 |

The ff rows cover the eight and nine decks that ran before the comparison stopped, against the same decks at 1 ps. The tap error at ss leaves out the deck wrap0/w1, in which tap 22 touches half the supply just after 0.6 ns at 1 ps and under no other setting. That deck reads the same code under every setting.

The charge control costs 9% more CPU at tt and 31% more at ff over the decks it ran, and saves 20% only at ss. At ff it aborted the first fit deck with "timestep too small" at node ref_in, 19.8 ps after the reference edge, and the bench would rerun such a deck at 1 ps on top. It fails the adoption test at ff, so the decks keep the fixed 1 ps step. A 2 ps step saves 40%, but it moves the code of fit point pd2 at ff from 20 to 19 and with it the fitted zero by 1.06 ps, and in one wrap deck at ss it moves the stand-in edge that the offset is measured from by 0.67 ps, so it fails as well. At tt a charge tolerance of 1e-17 C cut the iterations of the deck wrap0/w0 from 5,709 to 4,516, and a 5 ps step with the default tolerance placed the measured offset one ring period late in the same deck. Neither was taken further.

## Runs that no figure reads

Every deck's offset and code feed the fit or the wrap bracket, but two parts of the work do not.

| cut | what no figure read | saving |
|---|---|---|
| run tail | The decks that read at the logic's time, the wrap probes, ran 100 ps past their read. They now stop 10 ps after it, as the fit decks always did. | 93 of the 2,038 time points of a wrap deck |
| lower wrap probe | Within a pair, a probe below one that took the next ring edge can only take the next edge too, since the wrap is a single step. It read no figure and served only as a check of that step. The pair now runs one probe at a time from the top, and stops at the first that takes the next edge. | 1, 1 and 2 of the 6 wrap probes at tt, ss and ff in the CI runs |

With the fixed 1 ps step ngspice takes the same time points up to the read whatever the stop, so the tail changes no value. Rerunning the tt and ff decks wrap2/w1 with the shorter tail printed every tap and the offset to the last digit of the CI runs. The probe order changes where later probes land only through the mean shift between requested and measured offsets, which moves by hundredths of a picosecond. A probe that the bench still runs is checked against every earlier point as before. The probes of a pair no longer run side by side. In CI, where the bench ran one deck at a time, this costs no wall time.

## Bench runs

The bench run at tt is the whole bench (`JUJUBE_JOBS=2`, 8.3 minutes of wall time, 10.23 CPU minutes on the loaded machine). It printed every figure of the CI run unchanged, down to the last digit, and only its CPU and wall figures differ. At ss and ff only the bench's own phase detector step (`fit_tdc` of benches/model/bench.py) ran, one deck at a time, on the CI runs' corner netlists. The wrap probes are given in the order they ran.

| corner | run | stage_ps | zero_ps | wrap_ps | wrap_bracket_ps | wrap probes (ps) | phase detector decks |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | CI run | 7.50001 | 13.1248 | -2.136 | 4.34 | +4.4, -34.7, -21.7, -8.6, -4.3, +0.0 | 11 |
| tt_0p70v_25c | bench run | 7.50001 | 13.1248 | -2.136 | 4.34 | +4.4, -34.7, -8.6, +0.0, -4.3 | 10 |
| ss_0p665v_105c | CI run | 11.5385 | 7.7022 | -5.841 | 4.34 | +5.0, -34.1, -21.0, -8.0, -3.7, +0.7 | 11 |
| ss_0p665v_105c | bench run | 11.5385 | 7.7022 | -5.841 | 4.34 | +5.0, -34.1, -8.0, +0.7, -3.7 | 10 |
| ff_0p735v_m40c | CI run | 5.45452 | 8.39189 | 1.4942 | 4.3404 | +3.7, -35.4, -22.4, -9.4, -5.0, -0.7 | 11 |
| ff_0p735v_m40c | bench run | 5.45452 | 8.39189 | 1.4942 | 4.3404 | +3.7, -35.4, -9.4, -0.7 | 9 |

Every fit point reads the same code and every probe that still runs reads the same edge as in the CI run. In the CI runs the six wrap probes took 118 to 127 s a corner, so the cuts save one probe of about 20 s at tt and ss and two at ff, plus about 1 s a probe from the tail. That is 21, 21 and 42 s, or 0.35 to 0.7 CPU minutes a corner and 1.4 CPU minutes over the three corners. The phase detector step took 186 CPU s for its ten decks at ss and 159 CPU s for its nine at ff, on the loaded machine.

## Conclusion

The phase detector decks keep the fixed 1 ps step, because the stand-in ring phase keeps the step control busy through the whole run and it aborts a fit deck at ff. The bench now stops the wrap probes 10 ps after their read and skips the lower probe of a pair once the upper one has taken the next edge. The fit and the wrap stay the same at all three corners, and so does every printed figure of the whole bench at tt. The loop and power benches run only the fit decks, whose stop was already 10 ps after their read, so their runs do not change.
