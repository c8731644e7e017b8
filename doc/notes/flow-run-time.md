# Flow run time

Bench flow runs the stock OpenROAD flow on the logic with 4 cores and then times each corner alone on the routed, extracted layout. In CI it runs beside the other benches, and the layout fault (`tests/faults/hold_margin_sign.patch`) reruns it after everything else, so its wall time adds straight onto the CI time. The bench should finish in 8 minutes of wall time and use 20 CPU minutes or fewer. On the pipelined logic it does neither. With the settings below it took 1052 s of wall time and 44 CPU minutes (run trial15), against 1133 s and 46 CPU minutes with the settings before (run base), and detailed routing alone still took 36 of those CPU minutes.

## Settings

The flow repairs setup and hold itself again, in the clock tree step and after global routing, at both corners and with the 20 ps hold margin. `SKIP_CTS_REPAIR_TIMING` and `SKIP_INCREMENTAL_REPAIR` are back at the stock 0, and the separate hold repair after the tree (`hold_repair.tcl`) is gone. The other settings that bear on run time are these:

| variable | value | effect |
|---|---|---|
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40, 0.50 | unchanged, because a denser core gave more first-pass violations and no shorter routing (run trial9) |
| `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1 | a free site on each side of every cell in detailed placement, which shortens pin access in global routing (18.6 s against 47.0 s on the same placement) and the router's first pass |
| `FASTROUTE_TCL` | `fastroute.tcl` | layer adjustment of 0.7 on M2 and 0.4 on M3 (0.25 above), so that fewer global routes share the pin-access layers |
| `MAX_ROUTING_LAYER` | M7, the platform's | M5 gave more first-pass violations and a longer first pass (run trial13) |
| `DETAILED_ROUTE_ARGS` | `-no_pin_access -verbose 1 -drc_report_iter_step 5` | the detailed router reuses the pin access of global routing instead of computing it again (68 s in run trial1) |
| `TNS_END_PERCENT` | 100 | every violating endpoint is repaired, which closes the configuration read (`cfg_addr` to `cfg_rdata`) |
| `SKIP_LAST_GASP` | 1 | no last-gasp repair |
| `GPL_TIMING_DRIVEN` | 0 | placement by wire length and routability, because the repair after the tree and after global routing closes setup alone and timing-driven placement took 62 s more (runs trial7 and trial8) |
| `PRE_CTS_TCL` | `adder_carry.tcl` | keeps the adders' carry nets out of repair (see the note on hold repair through the adder cells) |
| `DONT_USE_CELLS` | the platform's | the three AO and OA cells with the worst pin access left out gave fewer violations but no less routing CPU (run trial14). The platform sets this list after the design's file, so a change needs `override`. |
| `SKIP_REPAIR_TIE_FANOUT` | 1 | one tie cell of each kind for the whole logic, where the stock flow puts one at every tied pin (409 in run trial17, nearly all on the unused set pins of the reset flops), which took the routed logic from 5,839 to 5,415 cells and routing from 426 s to 391 s (run trial19) |
| `SKIP_REPORT_METRICS` | 1 | no flow metrics at any step, because the bench times each corner itself |
| `POST_FINAL_REPORT_TCL` | `design_area.tcl` | prints the final design area that the bench reads |
| `PWR_NETS_VOLTAGES`, `GND_NETS_VOLTAGES` | empty | no IR drop analysis in the final report, which the bench does not read and which took 19 s on the routed layout of run trial12 |
| `NUM_CORES` | 4 | unchanged (see below) |

On the pipelined logic the repairs are short. In run trial8 the floorplan step found no setup violation, the repair in the clock tree step took 21 s (337 hold endpoints, 89 buffers in its log), and the repair after global routing took 14 s (6 setup and 1 hold endpoint).

`rtl/adders.sv` keeps the propagates of every level of `prefix_adder` with `(* keep *)` and leaves the generates free (run trial12). Keeping both made 8,213 cells in synthesis, of which the floorplan step removed 1,429 that nothing reads. Keeping the propagates alone makes 7,000, of which 905 are removed, and the routed logic has 7,133 cells against 7,840. Keeping neither folds the trees back into ripple chains (see the failure below).

## Measured times

Runs trial1 to trial9 were made with `python3 benches/flow/bench.py` in a copy of the project, with its own copy of `rtl/`. Run base was made with `signoff sim signoff/jujube_strobe.toml flow` in the project itself, and runs trial11 on with `/usr/bin/time -v` around the same command and its own `--out` folder, trial15 in the project itself and the others in a copy of it. All ran on 4 cores of the 8-core machine while other work shared it (the load average includes the run's own 4 threads). Times are wall and CPU seconds from the flow's step logs and from `time` around the bench. The first pass is the detailed router's violation count after its first pass. A range of load averages comes from a few readings during the run, and a single value is the mean of readings every 30 s. The logic is the RTL at commit 7c37b27 (trial1 to trial4), the pipelined RTL (trial5 to trial11 and base), or the pipelined RTL with only the propagates kept (trial12 on). Every figure is from the routed layout.

| run | logic | change from the run above | first pass | passes | detailed route wall, CPU | bench wall, CPU | load average |
|---|---|---|---|---|---|---|---|
| trial1 | 7c37b27 | none (the settings of run clean1) | 1217 | 4 | 543, 1673 | 1017, 2448 | 5 to 9 |
| trial2 | 7c37b27 | `fastroute.tcl`, pin access reused | 937 | 4 | 483, 1353 | 926, 2170 | 4 to 9 |
| trial3 | 7c37b27 | one site of padding | 857 | 4 | 365, 1117 | 774, 1727 | 4 to 8 |
| trial4 | 7c37b27 | adders mapped to gates (`ADDER_MAP_FILE` empty) | 1435 | stopped | 250, 730 for the first pass | stopped | 7.8 |
| trial5 | pipelined | trial3's settings with setup repair on and `TNS_END_PERCENT` 100 | none | none | none | stopped in the clock tree step (ODB-1200) | 7.2 |
| trial6 | pipelined | trial5 with the adders mapped to gates | 1974 | stopped | 277, 913 for the first pass | stopped | 7.9 |
| trial7 | pipelined | trial5 with `adder_carry.tcl` | 1298 | 6 | 627, 2156 | 1045, 2755 | 6.4 |
| trial8 | pipelined | `GPL_TIMING_DRIVEN` 0 | 1157 | 4 | 625, 2211 | 1014, 2729 | 6.4 |
| trial9 | pipelined | `CORE_UTILIZATION` 50, `PLACE_DENSITY` 0.60 | 1356 | 4 | 643, 2140 | 1078, 2720 | 3.1 |
| base | pipelined | trial8's settings again | 1285 | 4 | 694, 2231 | 1133, 2757 | 8.5, one reading |
| trial11 | pipelined, nothing kept | no `(* keep *)` in `prefix_adder` | none | none | none | stopped in the clock tree step (ODB-0372) after 267 s and 368 s of CPU | not read |
| trial12 | propagates kept | `(* keep *)` on the propagates only | 1191 | 4 | 753, 1863 | 1279, 2413 | 6.6 to 9.9 |
| trial13 | propagates kept | trial12 with `MAX_ROUTING_LAYER` M5 | 1369 | stopped | 204, 664 for the first pass | stopped | 8.7, one reading |
| trial14 | propagates kept | trial12 with `OA222x*`, `AO32x*` and `AO221x*` in `DONT_USE_CELLS` | 998 | 4 | 567, 1918 | 1006, 2507 | 3.8 to 6.6 |
| trial15 | propagates kept | trial12 with no IR drop analysis | 1393 | 5 | 703, 2175 | 1052, 2647 | 2.4 to 9.9 |
| trial17 | velocity-form filter | trial15's settings on the smaller logic of logic-filter-size.md | 853 | 4 | 426, 1416 | 745, 1866 | 5 to 8 |
| trial19 | velocity-form filter | trial17 with `SKIP_REPAIR_TIE_FANOUT` 1 | 968 | 4 | 391, 1324 | 700, 1798 | 6 to 8 |

Run trial15 gives the settings that are kept. Its steps took these times, against run base:

| step | trial15 wall | trial15 CPU | base wall | base CPU |
|---|---|---|---|---|
| synthesis | 61 s | 61 s | 72 s | 62 s |
| floorplan | 36 s | 37 s | 45 s | 40 s |
| placement | 67 s | 86 s | 95 s | 109 s |
| clock tree and repair | 45 s | 66 s | 53 s | 73 s |
| global route and repair | 47 s | 106 s | 59 s | 116 s |
| detailed route | 703 s | 2175 s | 694 s | 2231 s |
| fill and final report | 48 s | 52 s | 68 s | 72 s |
| whole flow | 1036 s | 2583 s | 1119 s | 2703 s |
| whole bench | 1052 s | 2647 s | 1133 s | 2757 s |

Runs trial12 and trial15 route the same synthesised netlist (7,000 cells, 7,529 and 7,522 at detailed routing), yet their first passes left 1,191 and 1,393 violations, and the router took 4 and 5 passes and 1863 s and 2175 s of CPU. Differences of that size between runs are noise of the multi-threaded steps, so the first-pass count of trial14 is no proof that its cell choice helps. Wall times also follow the machine's load, so compare runs by their CPU.

## Smaller logic

Run trial17 used `signoff sim signoff/jujube_strobe.toml flow` in a copy of the project with the velocity-form filter of logic-filter-size.md and trial15's settings. Synthesis made 4,840 cells against 7,000, and 5,839 were routed against 7,126 to 7,137. The router's first two passes took 8.4 and 9.8 CPU minutes (2.4 and 2.6 minutes of wall time), and the routing step 426 s of wall time and 23.6 CPU minutes in all. Every row was met: setup slack +0.0186 ns slow and +0.2572 ns fast, hold slack +0.0504 ns slow and +0.0234 ns fast, no violation. The whole bench took 745 s of wall time and 31.1 CPU minutes, while the machine ran at a load of 5 to 8. Of the routed cells, 409 are tie cells, 650 timing repair buffers (mostly for hold on the input ports) and 844 inverters, many of them on the flops' inverted outputs.

The steps outside detailed routing still took 319 s, so the bench stays above 8 minutes.

Run trial19 shared one tie cell of each kind (`SKIP_REPAIR_TIE_FANOUT` 1) and met every row (setup +0.0191 ns slow and +0.2578 ns fast, hold +0.0512 ns slow and +0.0271 ns fast). It routed 5,415 cells, and the bench took 700 s of wall time and 30.0 CPU minutes. This setting is kept. In the whole CI run at commit 200a6a9 the same logic and settings took 867 s of wall time and 29.7 CPU minutes beside the other benches, with the same slacks.

## What sets the time

Detailed routing takes three quarters of the bench's CPU. Its first two passes reroute every net, and the second, which prices every marker of the first, is the longest (13.4 and 13.9 CPU minutes in runs trial12 and trial14). Its first pass leaves 1,000 to 1,400 violations, most of them end-of-line keep-outs on M2 at the pin access of the AO and OA cells, spacing on M1 inside `FAx1`, and areas marked for a recheck. These come from the cells' own pins rather than from congestion, since global routing has no overflow and fills about half of the capacity it is given on M2 and a third on M3. After the second pass on trial12's layout, 115 violations were left (in a rerun of the router on its global routes), and they sat at 28 of the 202 `FAx1`, 17 of the 121 `OA222x2`, 13 of the 104 `AO32x1` and 5 of the 55 `AO221x1`, against 1 of the 407 `AO21x1` and 2 of the 1,149 `BUFx2`. The following were tried on the first pass alone, on the global-routed layouts of runs trial2 to trial8, and did not help:

- two sites of padding instead of one (967 violations against 858)
- top routing layer M5 or M6 instead of M7 (940 and 847 against 835)
- at least 6 access points on every pin (864 against 857)
- vias inside the M1 pins, which removed the M1 spacing but added as many keep-outs on M2 (1316 against 1298)
- a second router call in incremental mode after the first pass, whose first pass took as long as a full one and left 2016 violations

The rest of the flow takes 5 to 8 minutes of wall time on its own (303 s in run trial15, 391 s in run base and 470 s in run trial12), mostly in one thread. Each of its 15 OpenROAD steps first reads the ten Liberty files of both corners (3.6 s for one corner's five), and the two global placements, the clock tree step and global routing with their repairs take about a minute each. So the bench cannot reach 8 minutes on 4 cores by its settings, even with a router twice as fast.

The netlist has these parts that add cells without adding function:

- The `BUFx2` of the synthesis report (1,793 with both arrays kept) are mostly `insbuf` buffers between kept wires. Synthesis with `SYNTH_INSBUF` 0 has 784 of them and 7,204 cells, but the floorplan step removes the unused kept bits with their buffers, so 6,778 cells reach placement against 6,784. The rest are buffers of ABC's mapping, and `REMOVE_ABC_BUFFERS` 1 removed 577 of them only to have about 220 `BUFx6f` put back for slew, with setup at -47 ps after placement against -17 ps (trial12's placement, slow corner, placement parasitics).
- Hold repair puts in about 500 `BUFx2` (496 instances in trial12's layout, although its log counts 104 insertions), 382 of them on paths from input ports (160 straight from `tdc_q`, 69 from `cfg_wdata`, 11 from other ports and 142 behind port buffers), because the clock tree has 84 ps of latency at the fast corner and the inputs arrive at 0 ps (36 ps for `tdc_q`) with a 20 ps margin. Larger sink clusters (`CTS_CLUSTER_SIZE` 30, `CTS_CLUSTER_DIAMETER` 100) saved 43 of them and 12 clock buffers, and unbuffered ports (`DONT_BUFFER_PORTS` 1) saved 109 port buffers but needed 94 more hold buffers (both from trial12's placement, not routed).
- Every flop with a reset got its own `TIEHIx1` on `SETN` (370 in run trial12). `SKIP_REPAIR_TIE_FANOUT` 1 leaves one tie cell on one net instead, and is kept since run trial19.

The logic itself is large for what it does. With each module mapped on its own (synthesis with hierarchy kept, propagates kept), the design has 8,496 cells and the loop filter has 5,269 of them. The filter's own logic has 2,617, mostly in its five 29-bit, 16-position shifters (the integral step and the present and requested proportional terms) and the two 17-bit, 8-position shifters of the IIR. Its seven prefix adders have 2,043 and its seven carry-save rows 609. A kept 29-bit prefix adder has 464 cells, against 562 with both arrays kept and 263 with neither.

`NUM_CORES` stays at 4. The detailed router ran at 2.5 to 3.4 times its wall time in CPU with 4 threads, so more threads would shorten its wall time, but they were not measured because other runs shared the machine.

## Failure without the keep

Run trial11 removed `(* keep *)` from both arrays of `prefix_adder`. Synthesis made 5,561 cells, but it folded the trees back into ripple chains of `FAx1` and `HAxp5` (261 and 281 of them). The floorplan step's repair found 34 endpoints short of setup and left 8 of them, all at the DSM's thermometer, at up to -25.6 ps, and the repair in the clock tree step started from -354.7 ps on `modulator.thermometer[29]` and stopped the flow:

    [ERROR ODB-0372] Attempt to disconnect iterm _07322_/A1 of dont_touch net _00478_

The net is an adder's carry, kept from repair by `adder_carry.tcl`, and setup repair wanted to buffer it. Keeping the propagates alone stops the folding, since every level of the generates reads a kept propagate, and run trial12 met setup after small repairs (2 endpoints in the clock tree step and 6 after global routing).

## Layout fault

Run trial10 used a copy of the project with `tests/faults/hold_margin_sign.patch` applied to the settings above (hold margin of -20 ps) on the pipelined logic, with the same command as the trials. Run trial16 repeated it on trial15's settings with `signoff sim signoff/jujube_strobe.toml flow` in a copy of the project. The patch still applies, and the fault still fails a hold row. In run trial16 routing stayed clean and setup was met, but the routed, extracted layout missed hold at both corners.

| figure | trial8 | trial10 | trial15 | trial16 | trial17 | trial18 | trial19 | trial20 |
|---|---|---|---|---|---|---|---|---|
| hold_slack_slow_ns | 0.0645 | 0.0010 | 0.0710 | -0.0028 | 0.0504 | -0.0039 | 0.0512 | -0.0154 |
| hold_slack_fast_ns | 0.0295 | -0.0098 | 0.0199 | -0.0137 | 0.0234 | -0.0111 | 0.0271 | -0.0127 |

In run trial10 the worst misses at the fast corner were the configuration bus's `cfg_addr` into the configuration registers (-9.8 ps into `tdc_offset[0]`) and the release of `rst_n` at the DSM's thermometer registers (-2.3 ps), and at the slow corner the TDC capture kept 1.0 ps (`tdc_q[7]`). That run took 1223 s of wall time and 3184 s of CPU for the bench, 787 s of it in detailed routing (1,220 violations after the first pass, six passes). In run trial16 the worst miss at either corner is `cfg_wdata[6]` into `fine_preset[6]` of the configuration registers (-13.7 ps fast, -2.8 ps slow), and the release of `rst_n` at `filter.integrator[18]` misses by 5.4 ps at the fast corner. That run took 922 s of wall time and 2344 s of CPU for the bench, 547 s of it in detailed routing (1,351 violations after the first pass, four passes), with 6,900 cells against 7,126 in trial15, since the repair put in fewer hold buffers.

Run trial18 applied the patch to a copy of run trial17's project, the velocity-form filter, with `signoff sim signoff/jujube_strobe.toml flow`. Routing stayed clean and setup was met (+0.0320 ns slow, +0.2632 ns fast), and hold was missed at both corners. The bench took 669 s of wall time and 28.5 CPU minutes, with 5,631 cells routed. Run trial20 repeated it on trial19's settings, with one shared tie cell of each kind, and hold was missed at both corners again. It took 743 s of wall time and 32.5 CPU minutes, with 5,211 cells routed.

## The layout fault in CI

The other benches' cuts (doc/notes/shared-fit-runs.md and the bench-time notes) left room for the layout fault, and it is now planted in CI like the other three. In the whole CI run at commit 3532228 the flow bench took 833 s of wall time and 28.9 CPU minutes beside the other benches, with the same slacks and 5,415 cells as before, and the fault's rerun took 737 s and 32.5 CPU minutes beside the other faults. The fault routed 5,211 cells with no violation, met setup (+19.3 ps slow, +256.7 ps fast) and missed hold by 15.4 ps at the slow corner and 12.7 ps at the fast one. The whole `.ci/run` took 40.5 minutes and 230.5 CPU minutes, 12.5 minutes of it for the four faults, which the flow sets.

## Earlier runs

Before these settings, the bench was run on commit b7f78a5 with the flow bench added. With setup repair on at the worst 5% of endpoints it took 1291 s and 1445 s of flow wall time, and missed setup by 6.36 ns (slow) and 2.44 ns (fast) on the filter path. With setup repair off and the separate hold repair after the tree (run clean1, `signoff sim signoff/jujube_strobe.toml flow --corner tt_0p70v_25c`, 4 cores) it took 624 s of wall time and 1703 s of CPU, 343 s of it in detailed routing. Run trial1 repeats clean1's settings on the same logic and gives the same figures, but took 1017 s, so this machine now runs the flow about 1.6 times slower than when clean1 was made.
