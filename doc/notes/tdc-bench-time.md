# TDC bench run time

The tdc bench simulates the TDC with its Early replica, a kit-like Late driver and the logic's 32 capture inputs, 439 MOSFETs in all, in seven transients of whole reference cycles. It used to run every transient at a fixed 1 ps maximum step, which took 21 to 23 CPU minutes a corner. It now lets ngspice's truncation error set the step, with a charge tolerance of 3e-18 C and a 20 ps maximum step, and takes 9 to 11.5 CPU minutes a corner with the same codes at every corner.

Unless a line says otherwise, every figure below comes from the schematic (signoff's corner netlists of circuits/tdc.sp and circuits/early_replica.sp), from runs of `JUJUBE_JOBS=1 signoff sim signoff/jujube_strobe.toml tdc --corner C` in private folders on 2026-12-21, on a shared 8-core machine with a load of 8 to 10.

## Where the time goes

At a fixed 1 ps maximum step the step never leaves the maximum. In the first sweep run at tt, 9,984 of its 10,157 steps were exactly 1 ps, so the cost follows the simulated time at about 11 ms of CPU a picosecond. The seven runs hold 43 reference cycles of 2.5 ns.

| run | cycles | simulated ns | what reads it |
|---|---|---|---|
| sweep_a, sweep_b | 4 each | 9.83 and 9.87 | stage fit, which places every later run, rails, moves |
| codes | 3 | 7.2 to 7.4 | `code_error_max` (5, 15 and 25 stages), rails, moves |
| boundary_a, boundary_b | 8 each | 19.7 to 19.8 | rails across codes 14 to 16 in eighths of a stage, moves |
| hold_a, hold_b | 8 each | 19.9 | moves with Late falling 5 to 360 ps after Early, `read_window_ps` |

Every cycle feeds a row. The row `tdc_hold` counts moves over every run, `tdc_rail` takes the worst sample of every run, and the read window that the flow's constraints cite comes from the first hold cycle. Fewer cycles or a shorter reference period would change the stimulus that the rows describe, so both stay. In each cycle the work sits in three stretches, Early's rise through the chain, Early's fall with the reference's rise, and Late's fall. The other 1.4 ns or so of each cycle holds no edge.

## Run length

Each run used to stop 700 ps after the last reference fall, 310 to 520 ps after Late's last fall at the source and well after the first move that follows it. No figure reads that stretch. A run now stops 200 ps after the later of its last read and Late's last fall at the source, which still holds the latches' reopening, so the last cycle's read window ends on a move as before. At tt with the 1 ps step this cut the time points from 108,985 to 107,438 and left every printed figure unchanged.

## Why trtol and reltol do not move the step

ngspice limits the step by the truncation error of each charge, against a tolerance of trtol times the larger of reltol times the charge and chgtol. The default chgtol of 1e-14 C is about forty times the charge on a tap's wire and trim capacitors (0.37 fF at 0.7 V holds 2.6e-16 C), so the error never limits the step and the step sits at its maximum through every edge. Tightening trtol or reltol therefore changes nothing. The first cycle of the sweep_a deck at tt with a 5 ps maximum step took 487, 504 and 479 time points with trtol 0.3, trtol 0.1 and reltol 1e-4, and in each the crossing of tap 31 moved by more than 6 ps against the 1 ps run (these three runs carried the capture loads of the section on the 2 ps step).

A charge tolerance near the charges in the chain does set the step. The table gives private copies of the sweep_a deck (four cycles, 9.83 ns), with the capture loads described under "A 2 ps step", against the deck as it was at 1 ps. The tap error is the largest shift of a tap's first crossing in any of the four cycles, and the edge error the largest shift of any port, clock or reference edge that the bench measures.

| corner | maximum step | charge tolerance (C) | time points | CPU s | tap error (ps) | edge error (ps) | codes |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 ps | default | 9,937 | 128 | reference | reference | 0, 8, 19, 29 |
| tt_0p70v_25c | 5 ps, trtol 1 | default | 2,076 | 30 | 6.30 | 0.51 | 0, 8, 19, 29 |
| tt_0p70v_25c | 5 ps | 1e-17 | 3,078 | 43 | 0.66 | 0.18 | 0, 8, 19, 29 |
| tt_0p70v_25c | 5 ps | 1e-18 | 4,408 | 75 | 0.10 | 0.08 | 0, 8, 19, 29 |
| tt_0p70v_25c | 10 ps | 1e-18 | 3,725 | 69 | 0.12 | 0.07 | 0, 8, 19, 29 |
| tt_0p70v_25c | 20 ps | 1e-18 | 3,381 | 70 | 0.10 | 0.08 | 0, 8, 19, 29 |
| tt_0p70v_25c | 10 ps | 3e-18 | 3,041 | 60 | 0.15 | 0.15 | 0, 8, 19, 29 |
| tt_0p70v_25c | 20 ps | 3e-18 | 2,678 | 61 | 0.14 | 0.14 | 0, 8, 19, 29 |
| ff_0p735v_m40c | 1 ps | default | 9,935 | 125 | reference | reference | 0, 14, 29, 32 |
| ff_0p735v_m40c | 2 ps | default | 5,021 | 61 | 1.36 | 0.21 | 0, 14, 29, 32 |
| ff_0p735v_m40c | 20 ps | 3e-18 | 3,041 | 66 | 0.27 | 0.13 | 0, 14, 29, 32 |
| ff_0p735v_m40c | 20 ps | 5e-18 | 2,734 | 56 | 0.20 | 0.40 | 0, 14, 29, 32 |
| ff_0p735v_m40c | 20 ps | 1e-17 | 2,303 | 50 | 0.11 | 0.35 | 0, 14, 29, 32 |
| ff_0p735v_m40c | 20 ps, Gear | 3e-18 | 4,630 | 100 | 0.62 | 0.06 | 0, 14, 29, 32 |

With 3e-18 C most steps at the edges are 0.5 to 1 ps long and the idle stretches take 20 ps steps. The cost then follows the Newton iterations, 12,797 at ff against 23,266 at 1 ps, rather than the time points, because about a quarter of the steps are rejected and retried shorter. A larger tolerance saves a little more but moves Late's fall at the port by up to 0.4 ps at ff, which is most of the read window's tolerance. A 2 ps fixed step costs as much as 3e-18 C and errs five times as much along the chain. Gear integration took more steps and erred more than the trapezoidal rule.

## A 2 ps step

A fixed 2 ps maximum step halves the work but moved the fitted figures at tt in an earlier comparison (private copy, schematic).

| corner | step | CPU minutes | code_error_max | moves_while_closed | rail_error_max_v | read_window_ps | zero_code_delay_ps | setup_ps | stage_ps |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1 ps | 20.1 | 0 | 0 | 7.96e-05 | 46.72 | 28.83 | 24.31 | 7.650 |
| tt_0p70v_25c | 2 ps | 10.4 | 0 | 0 | 7.96e-05 | 46.84 | 30.68 | 26.19 | 7.609 |
| ss_0p665v_105c | 1 ps | 20.6 | 0 | 0 | 1.677e-04 | 61.70 | 45.31 | 39.94 | 10.69 |
| ss_0p665v_105c | 2 ps | 8.1 | 0 | 0 | 1.677e-04 | 61.80 | 45.29 | 39.90 | 10.69 |

The shift at tt comes from one sweep point. Late at 128.7 ps lies 13.05 stages past the fitted end of code 0, so it reads code 14 only 0.4 ps inside the boundary. The least-squares fit of the same eight delays with 13 in place of 14 gives a stage of 7.609 ps and a code-0 delay of 30.77 ps, which is the 2 ps result, so at 2 ps the chain ran slow enough for that point to read 13. At 0.5 ps the sweep at tt read a stage of 7.650 ps and a code-0 delay of 28.84 ps, so 1 ps has converged and the shift is the 2 ps step's own error.

The fast corner stopped at 2 ps with "Timestep too small ... trouble with node ref_clk" (3.185 ns into sweep_a), and at tt a 5 ps step stopped the same way about 110 ps into the run. The reference inverter is not the cause. The stop and the node that it names stayed when the reference inverter was taken out, or shrunk to 3 and 4 fins, or given a tenfold load. A 100 Ω resistor in series with the reference source only moved the name to ref_b. The stop went away once each capture inverter's output carried a wire load, and a 1.5 ns run without the capture inverters did not stop either. Those outputs had no capacitor at all, and at maximum steps from 2 ps at ff and 3 ps at tt Newton failed to settle the deck. ngspice then names the first net of the deck that fails its convergence test, and ref_clk is the first net that no source holds. The bench now loads every capture output with `wire_cap`, as the logic's input stage would be. At 1 ps at tt the loads moved no edge by more than 0.004 ps, and sweep_a at ff ran to its end at 2 ps.

## Comparison at every corner

The table compares the bench at a fixed 1 ps step, as it was, with the bench under the charge tolerance of 3e-18 C and a 20 ps maximum step, with the capture loads. The stimulus is the same. Late's delays in the later runs follow the fit and moved by at most 0.1 ps with it.

| figure | tt 1 ps | tt now | ss 1 ps | ss now | ff 1 ps | ff now |
|---|---|---|---|---|---|---|
| stage_ps | 7.65 | 7.65 | 10.69 | 10.69 | 5.263 | 5.263 |
| span_ps | 244.8 | 244.8 | 342 | 342 | 168.4 | 168.4 |
| span_periods | 0.7834 | 0.7834 | 1.094 | 1.095 | 0.539 | 0.539 |
| zero_code_delay_ps | 28.83 | 28.86 | 45.31 | 45.30 | 22.37 | 22.43 |
| code_5, code_15, code_25 | 5, 15, 25 | 5, 15, 25 | 5, 15, 25 | 5, 15, 25 | 5, 15, 25 | 5, 15, 25 |
| code_error_max | 0 | 0 | 0 | 0 | 0 | 0 |
| late_to_latch_ps | 15.79 | 15.77 | 21.19 | 21.22 | 11.94 | 11.89 |
| late_to_latch_odd_ps | 8.183 | 8.172 | 11.13 | 11.12 | 6.194 | 6.178 |
| early_to_stage0_ps | 20.31 | 20.31 | 26.56 | 26.55 | 14.79 | 14.77 |
| setup_ps | 24.31 | 24.32 | 39.94 | 39.97 | 19.52 | 19.56 |
| rail_error_max_v | 7.96e-05 | 7.95e-05 | 1.677e-04 | 1.675e-04 | 4.22e-05 | 4.20e-05 |
| moves_while_closed | 0 | 0 | 0 | 0 | 0 | 0 |
| read_window_ps | 46.72 | 46.72 | 61.70 | 61.73 | 36.28 | 36.17 |
| settle_ps | 24.77 | 25.04 | 35.17 | 60.10 | 18.17 | 18.61 |
| replica_fall_ps | 9.79 | 9.799 | 13.33 | 13.34 | 7.34 | 7.325 |
| hold_fall_min_ps | 5.008 | 5.016 | 5.006 | 5.029 | 4.985 | 4.973 |
| hold_fall_max_ps | 360.1 | 359.9 | 360 | 360 | 360 | 359.9 |
| mosfets | 364 | 364 | 364 | 364 | 364 | 364 |
| time points | 108,438 | 28,493 | 107,677 | 25,626 | 107,286 | 31,627 |
| cpu_minutes | 21.19 | 9.52 | 22.56 | 8.99 | 20.88 | 11.48 |
| wall minutes | 22.8 | 9.6 | 22.9 | 9.1 | 21.3 | 11.8 |

Every code of every run is the same at every corner, in the sweep, the code runs, the sixteen boundary steps and the sixteen hold cycles. The code-0 delay moved by at most 0.06 ps (a ninetieth of a stage at ff), the read window by at most 0.11 ps and the rail error by 0.2 µV. The CPU fell by 55% at tt, 60% at ss and 45% at ff, and the bench's CPU over the three corners from 64.6 to 30.0 minutes.

`settle_ps` moved by 25 ps at ss. It is the longest regeneration inside the 100 ps window after Late rises, and no row reads it. At ss its worst case is q14 in the third cycle of boundary_a, where latch 14 closes on its tap so near balance that q14 hovers around vdd/2 for some 60 ps before it resolves. Which way it resolves, and when, turns on femtoseconds, as the runs of that one deck show (private copies of boundary_a at ss, schematic).

| boundary_a at ss | step | latest crossing in the window | q14 in cycle 3 |
|---|---|---|---|
| deck of the 1 ps run | 1 ps | 35.2 ps | falls |
| deck of the 1 ps run | 0.5 ps | 35.9 ps | falls |
| deck of the 1 ps run, with the capture loads | 1 ps | 30.3 ps, in cycle 2 | rises |
| deck of the 1 ps run, with the capture loads | 20 ps, 1e-18 C | 30.3 ps, in cycle 2 | rises |
| deck of the 1 ps run, with the capture loads | 20 ps, 3e-18 C | 56.9 ps | falls |
| deck of the new run, Late 3 fs later | 1 ps | 30.3 ps, in cycle 2 | rises |
| deck of the new run, Late 3 fs later | 20 ps, 3e-18 C | 60.1 ps | falls |

The capture loads alone, which move no edge by more than 0.004 ps, turn the latch the other way at 1 ps. So `settle_ps` cannot be held to the 1 ps run at any step setting, and with them even the 1 ps bench would read 30.3 ps from this run at ss. Every reading lies well inside the 100 ps that `tdc_hold` leaves for regeneration. At tt and ff, where no latch sits as near balance, it moved by 0.27 and 0.44 ps.

A second run at ff (`--out` in another private folder) printed every figure the same as the first and took 11.18 CPU minutes and 11.2 minutes of wall time.

## Reruns

A run that aborts with "timestep too small" under the step control is rerun at the fixed 1 ps step of the earlier bench, and then at 0.5 ps, and the bench says so in its log. None of the 28 transients of the four bench runs above needed a rerun. A rerun at 1 ps costs what the run cost before, so expect a corner that reruns to lose part of the saving.

## Conclusion

The bench keeps its stimulus and its rows. Every code is the same, and the stage, the code-0 delay, the rail error and the read window stay inside their tolerances at every corner, so the step control replaces the fixed 1 ps step. The one printed figure that moved beyond a picosecond is `settle_ps` at ss, which no row reads and which the table above shows to follow femtosecond changes at any step. The margin on CPU is thinnest at ff, where two runs saved 45% and 46% against the 40% aimed for, on a loaded machine. In the sweep_a comparison the Newton iterations at ff fell to 55% of the 1 ps run, so the saving there does not rest on the machine's load.

## Newton tolerance

Each time point under the step control converges in about four Newton iterations, counting the retried steps, and ngspice's default vntol of 1 µV sets the last of them at nodes near a rail. The deck under the step control now sets `option vntol=1e-4` through `VNTOL`, as the loop and quadrature decks do (see "Newton tolerance" in `doc/notes/loop-step-check.md`). The reruns at a fixed step keep ngspice's default tolerances, so that they still run the earlier bench.

The bench ran with the option at each corner, one corner after another beside one other job (`JUJUBE_JOBS=1 signoff sim signoff/jujube_strobe.toml tdc --corner C`, runs `tdc_vntol_tt`, `tdc_vntol_ss` and `tdc_vntol_ff` in private folders on 2026-12-21, schematic, on a machine at a load of 4 to 5). The table compares them with the whole CI run at commit 200a6a9, whose decks differ from these only by the option and by the placement of Late, which follows the fit. The iterations come from private copies of that run's seven decks at each corner, run with `ngspice -b` as they were and with the option added, each with `rusage totiter tranpoints`.

| figure | tt, CI run | tt, vntol | ss, CI run | ss, vntol | ff, CI run | ff, vntol |
|---|---|---|---|---|---|---|
| stage_ps | 7.65 | 7.65 | 10.69 | 10.69 | 5.263 | 5.264 |
| zero_code_delay_ps | 28.86 | 28.86 | 45.3 | 45.3 | 22.43 | 22.43 |
| code_5, code_15, code_25 | 5, 15, 25 | 5, 15, 25 | 5, 15, 25 | 5, 15, 25 | 5, 15, 25 | 5, 15, 25 |
| code_error_max | 0 | 0 | 0 | 0 | 0 | 0 |
| late_to_latch_ps | 15.77 | 15.79 | 21.22 | 21.22 | 11.89 | 11.89 |
| setup_ps | 24.32 | 24.34 | 39.97 | 39.97 | 19.56 | 19.56 |
| rail_error_max_v | 7.95e-05 | 7.95e-05 | 1.675e-04 | 1.676e-04 | 4.20e-05 | 4.21e-05 |
| moves_while_closed | 0 | 0 | 0 | 0 | 0 | 0 |
| read_window_ps | 46.72 | 46.70 | 61.73 | 61.72 | 36.17 | 36.21 |
| settle_ps | 25.04 | 25.11 | 60.1 | 54.97 | 18.61 | 18.64 |
| replica_fall_ps | 9.799 | 9.788 | 13.34 | 13.34 | 7.325 | 7.326 |
| hold_fall_min_ps | 5.016 | 4.998 | 5.029 | 5.027 | 4.973 | 5.003 |
| time points, 7 decks | 28,493 | 28,477 | 25,626 | 25,668 | 31,627 | 31,603 |
| Newton iterations, 7 decks | 120,530 | 116,242 | 110,608 | 105,715 | 132,876 | 128,776 |
| cpu_minutes | 8.96 | 7.50 | 8.26 | 5.77 | 9.57 | 8.36 |

Every one of the 44 codes that the bench prints, in the sweep, the code runs, the sixteen boundary steps and the sixteen hold cycles, is the same at every corner, with the same bits and the same distance from the rails. The stage moved by at most 0.02%, the code-0 delay printed the same, the read window moved by at most 0.04 ps and the rail error by 0.1 µV. The option therefore stays.

`settle_ps` at ss fell from 60.1 to 55.0 ps. Its worst case is still q14 in the third cycle of boundary_a, the latch that closes near balance (see "Comparison at every corner"), and it resolves the same way. No row reads it.

The iterations fell by 3.1% to 4.4% for the same accepted time points, within 0.1% at every corner, so expect the option to save about 0.35 CPU minutes a corner and one minute over the three. The bench's own CPU fell by 13% to 30%, and most of that is the machine's load. The private copies show the same spread. At ff the copy of boundary_a with the option took 90.1 s of CPU against 83.6 s without it, on 3.3% fewer iterations. The three runs with the option took 7.52, 5.78 and 8.37 minutes of wall time.
