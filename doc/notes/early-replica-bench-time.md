# Early replica bench run time

The early replica bench ran its eleven decks of 2.35 ns at a fixed 1 ps maximum step, although most of each run is spent before the reference edge or after the taps have latched. It now lets the truncation error set the step, with chgtol at 3e-18 C and a 20 ps maximum, as the tdc bench does (see "TDC bench run time"). The default chgtol of 1e-14 C is far above the charge on a TDC tap, so without it the step would grow through the edges.

Every code is the same as at 1 ps at every corner, and Late's delay after its clock moved by at most 0.1 ps. The runs were `signoff sim` of the bench before and after the change on 2026-12-21 (schematic, one job each, on a machine at a load of 8 to 10). The tt figures before the change come from a run an hour earlier.

| corner | code_at_edge, 1 ps | code_at_edge, new | stage_ps, 1 ps | stage_ps, new | CPU minutes, 1 ps | CPU minutes, new |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.367 | 0.366 | 8.26 | 8.26 | 4.97 | 4.15 |
| ss_0p665v_105c | 0.392 | 0.392 | 12.44 | 12.44 | 5.47 | 3.63 |
| ff_0p735v_m40c | -0.587 | -0.590 | 5.19 | 5.18 | 5.24 | 4.76 |

The saving is a fifth rather than the half of the tdc bench, because the replica's runs hold one reference edge and little idle time.

## Newton tolerance

Each time point converges in about four Newton iterations, counting the retried steps, and ngspice's default vntol of 1 µV sets the last of them at nodes near a rail. The deck now sets `.options vntol=1e-4` through `VNTOL`, as the loop, quadrature and tdc decks do (see "Newton tolerance" in `doc/notes/loop-step-check.md`).

The bench ran with the option at each corner, one corner after another beside one other job (`JUJUBE_JOBS=1 signoff sim signoff/jujube_strobe.toml early_replica --corner C`, runs `er_vntol_tt`, `er_vntol_ss` and `er_vntol_ff` in private folders on 2026-12-21, schematic, on a machine at a load of 4 to 5). The table compares them with the whole CI run at commit 200a6a9, whose decks differ from these only by the option. The iterations come from private copies of three of that run's decks at each corner (offsets -20, +26 and +61 ps), run with `ngspice -b` as they were and with the option added, each with `rusage totiter tranpoints`.

| figure | tt, CI run | tt, vntol | ss, CI run | ss, vntol | ff, CI run | ff, vntol |
|---|---|---|---|---|---|---|
| code_at_edge | 0.366 | 0.366 | 0.392 | 0.392 | -0.590 | -0.590 |
| replica_error_codes | 0.366 | 0.366 | 0.392 | 0.392 | 0.590 | 0.590 |
| stage_ps | 8.26 | 8.26 | 12.44 | 12.44 | 5.18 | 5.19 |
| time points, 11 decks | 13,303 | 13,284 | 11,823 | 11,836 | 15,103 | 15,130 |
| Newton iterations, 3 decks | 15,188 | 14,437 | 13,560 | 12,987 | 17,627 | 16,866 |
| cpu_minutes | 3.69 | 3.22 | 3.41 | 2.80 | 4.23 | 3.22 |

The codes at the eleven offsets were 0, 1, 3, 3, 4, 5, 6, 7, 8, 9, 9 at tt, 1, 1, 3, 3, 3, 5, 5, 5, 6, 7, 7 at ss and 32, 0, 2, 3, 5, 6, 7, 9, 10, 11, 13 at ff in both runs, and every capture offset and every delay of Late after its clock printed the same to 0.1 ps. The stage at ff moved by 0.01 ps, 0.2% of a stage. The option therefore stays.

The iterations fell by 4.2% to 4.9% for the same number of time points. The bench's CPU fell by 13% to 24%, and most of that is the machine's load, which moves the CPU of one deck by more than the option does. The copy of the +26 ps deck at tt with the option took 20.8 s of CPU against 12.9 s without it, on 4.5% fewer iterations. The three runs with the option took 3.25, 2.82 and 3.24 minutes of wall time. Expect about 0.2 CPU minutes saved a corner.
