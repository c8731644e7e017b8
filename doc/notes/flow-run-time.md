# Flow run time

Bench flow runs the stock OpenROAD flow on the logic with 4 cores and then times each corner alone. In CI it runs beside the other benches, and the layout fault (`tests/faults/hold_margin_sign.patch`) reruns it after everything else, so its wall time adds straight onto the CI time. The bench should finish in 7 minutes of wall time.

## Settings for run time

The filter misses setup by several nanoseconds (see the note on the filter path), and no timing repair can close it. The flow therefore repairs hold only, at both corners with the 20 ps margin, and skips every setup repair that cannot succeed. Once the filter is pipelined, remove the first three settings below and `GPL_TIMING_DRIVEN`, so that the flow closes setup again.

| variable | value | effect |
|---|---|---|
| `SKIP_CTS_REPAIR_TIMING` | 1 | no setup or hold repair in the clock tree step |
| `POST_CTS_TCL` | `hold_repair.tcl` | hold repair of both corners after the tree, then legalisation |
| `SKIP_INCREMENTAL_REPAIR` | 1 | no design or timing repair on global-route parasitics |
| `GPL_TIMING_DRIVEN` | 0 | placement by wire length and routability only |
| `SKIP_REPORT_METRICS` | 1 | no flow metrics at any step, because the bench times each corner itself |
| `POST_FINAL_REPORT_TCL` | `design_area.tcl` | prints the final design area that the bench reads |

The floorplan step still runs its short setup repair (sizing and pin swaps, about 24 s), because the stock flow skips it only with `REMOVE_ABC_BUFFERS`, which is deprecated. After global routing the flow found no hold violation in earlier runs, so hold repair after the tree is enough. The routed figures below confirm this.

## Measured times

Run clean1 was made with `signoff sim signoff/jujube_strobe.toml flow --corner tt_0p70v_25c` on 2026-12-21 (commit b7f78a5 with the flow bench and the settings above, 4 cores). The times are wall and CPU of each step from the flow's own logs.

| step | wall | CPU |
|---|---|---|
| synthesis | 33 s | 33 s |
| floorplan | 47 s | 98 s |
| placement | 38 s | 50 s |
| clock tree and hold repair | 37 s | 70 s |
| global route | 48 s | 163 s |
| detailed route | 343 s | 1206 s |
| fill and final report | 47 s | 44 s |
| whole flow | 613 s | 1665 s |
| whole bench | 624 s | 1703 s |

The figures of run clean1 were as follows:

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | -7.4874 |
| hold_slack_slow_ns | 0.0637 |
| setup_slack_fast_ns | -2.9991 |
| hold_slack_fast_ns | 0.0246 |
| derate_pct | 5.00 |
| reference_period_ns | 2.5000 |
| cells | 6429 |
| cell_area_um2 | 697.0 |

Both hold rows are met and routing is clean. The setup misses are larger than with setup repair (-6.36 ns and -2.44 ns in the runs below), because nothing sizes the filter path now. The routed netlist holds 582 timing-repair buffers (460 of them for hold) against 2,262 before.

## Layout fault

Run fault1 used a copy of the same tree with `tests/faults/hold_margin_sign.patch` applied (hold margin of -20 ps) and the same command. It took 629 s of wall time and 1709 s of CPU for the bench, with 621 s in the flow. Routing stayed clean, and both hold rows were missed:

| figure | clean1 | fault1 |
|---|---|---|
| hold_slack_slow_ns | 0.0637 | -0.0112 |
| hold_slack_fast_ns | 0.0246 | -0.0150 |

The worst misses are `cfg_wdata` into the configuration registers at both corners (-15.0 ps at the fast corner). The TDC capture keeps 4.4 ps at the fast corner in that run.

## Remaining excess

The bench still takes about 10.4 minutes, over the plan's 10 minutes, and a fault that reruns it adds that time to CI after every other check. Detailed routing alone takes 343 s. Its first pass leaves about 1,200 violations, most of them end-of-line keep-outs and spacing on M2, and the next three passes clean them up. One-site cell padding in detailed placement (`CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`, run clean2) left 1,160 violations after the first pass, which took 112 s against 107 s in run clean1, so that run was stopped and the padding was not kept.

## Earlier runs

Before these settings, bench flow was run twice on the same tree (commit b7f78a5 with the flow bench added, 4 cores) and took 1291 s and 1445 s of flow wall time, with 3671 s and 3904 s of CPU for the whole bench. Setup repair in the clock tree and global route steps took 164 s to 203 s each, and detailed routing took 511 s to 545 s. Those runs gave -6.36 ns (slow) and -2.44 ns (fast) of setup slack and met hold at both corners.
