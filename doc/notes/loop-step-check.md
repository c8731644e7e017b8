# Loop maximum time step

The transistor loop's deck (`loop_deck` in benches/loop/bench.py) keeps its accuracy at a maximum step of 3 ps. Against a 1 ps run of the same deck, the ring's frequency moves by at most 0.058% and the TDC's count by at most one code at every corner, and the co-simulated logic and the reference source run through every run. At 4 ps the ring in the loop's own deck runs 0.106% slow at the typical corner, beyond the 0.1% allowed, so 4 ps is ruled out. The deck also keeps ngspice's default trtol of 7 for its XSPICE devices, which gives the same codes and a frequency within 0.052% of 1 ps (see "Trtol for the XSPICE devices").

Every figure below comes from the schematic (signoff's corner netlists of circuits/*.sp as of commit 7c37b27, with circuits/top/analog.sp), from runs of the step checks of this note on 2026-12-21, on a machine shared with other runs (load 4 to 9 on 8 cores).

## Ring frequency

### The dco bench's ring deck

`benches/dco/step_check.py` finds the band and fine code nearest 3.2 GHz at a 1 ps step and then runs that code for 6 ns at 1, 2, 3 and 4 ps. The frequency of ph0 is taken over the whole periods after its first rising edge.

| Corner | Band, fine | 1 ps (GHz) | 2 ps | 3 ps | 4 ps |
|---|---|---|---|---|---|
| tt_0p70v_25c | 21, 23 | 3.200737 | 3.200140 (-0.0187%) | 3.199154 (-0.0495%) | 3.197773 (-0.0926%) |
| ss_0p665v_105c | 5, 17 | 3.197257 | 3.196637 (-0.0194%) | 3.195602 (-0.0518%) | 3.194170 (-0.0966%) |
| ff_0p735v_m40c | 49, 13 | 3.199584 | 3.198959 (-0.0195%) | 3.197933 (-0.0516%) | 3.196462 (-0.0976%) |

The error grows close to the square of the step, as trapezoidal integration should. Runs of 3 ns at the same codes gave the same errors within 0.0001%, so the small margin at 4 ps is not a counting artefact.

This deck (`dco.ring_deck`) runs the `dco` cell of circuits/dco.sp with a clkbuf on each phase, which is the same cell and buffer that circuits/top/analog.sp places in the loop. Its surroundings differ: the banks are tied to the rails rather than driven by the logic's bridges, the buffers have their own supply, and every buffer drives 20 fF scaled by `cap_scale`, where the loop hangs the resampler and an unscaled 20 fF on clk0. The loop's deck also holds XSPICE devices, so ngspice runs it with trtol 1 (it prints "Reducing trtol to 1 for xspice 'A' devices") against the default of 7 here. For these reasons the ring was measured again in the loop's own deck.

### The loop's deck

`benches/tdc/step_check.py --loop` builds `loop_deck` at the band and fine code that the loop bench's fit finds at the bench's own `MAX_STEP_PS` (2 ps in these runs), with the ring preset from a short ring run and the logic preset to the tracking gear, as the bench does apart from its refine runs. For each step it first runs the deck for 6 ns with the reference edge placed after the end of the run, so that the ring runs alone with its banks held by the logic. The frequency is taken after the first two rising edges of ph0.

| Corner | Band, fine | 1 ps (GHz) | 2 ps | 3 ps | 4 ps |
|---|---|---|---|---|---|
| tt_0p70v_25c | 21, 23 | 3.200737 | 3.200102 (-0.0198%) | 3.198893 (-0.0576%) | 3.197332 (-0.1064%) |
| ss_0p665v_105c | 5, 17 | 3.197250 | 3.196632 (-0.0193%) | 3.195598 (-0.0517%) | 3.194059 (-0.0998%) |
| ff_0p735v_m40c | 49, 12 | 3.202087 | 3.201461 (-0.0196%) | 3.200396 (-0.0528%) | 3.199360 (-0.0852%) |

At 4 ps the typical corner fails the 0.1% limit, and the slow corner meets it by 0.0002%. At 3 ps every corner is inside 0.058%. A ring that runs 0.058% slow adds 1.4 ps of phase each reference period, about a fifth of a TDC code at the typical corner.

Note that the ring's first edges in this deck move with the step at the fast corner. The first rising edge of ph0 came at 173.47 ps at 1 ps, 182.59 ps at 2 ps, 178.12 ps at 3 ps and 182.54 ps at 4 ps, while the periods after it agree as in the table. At tt and ss the first edges lie within 0.5 ps of each other. The loop bench is not affected, because its aim runs and its loop run share one step.

## TDC code

### The TDC bench's deck

`benches/tdc/step_check.py` fits the chain from the TDC bench's two sweep decks at 1 ps. It then places Late 5.3, 12.5, 19.7 and 26.2 stages past the end of code 0 in one four-cycle deck of the bench (`deck` in benches/tdc/bench.py, which takes the step) and reads the code at the reference's fall at each step. The source delays are the same at every step of a corner.

| Corner | Stage | 1 ps | 2 ps | 3 ps | 4 ps |
|---|---|---|---|---|---|
| tt_0p70v_25c | 7.65 ps | 6, 13, 20, 27 | 6, 13, 20, 27 | stopped at 5.760 ns | stopped at 0.116 ns |
| ss_0p665v_105c | 10.69 ps | 6, 13, 20, 26 | 6, 13, 20, 26 | 6, 13, 20, 26 | 6, 13, 20, 26 |
| ff_0p735v_m40c | 5.26 ps | 6, 13, 21, 27 | stopped at 0.663 ns | stopped at 0.663 ns | stopped at 0.060 ns |

Every run that stopped printed "Timestep too small ... trouble with node ref_clk". ngspice names ref_clk only because it is the first net of the deck that no source holds. The stall itself came from the 32 capture inverters of the tdc bench, whose outputs then had no load (see "TDC bench run time"), so this deck decided nothing above 1 ps at tt and ff, and the TDC's code at those steps was read in the loop's own deck. The capture outputs now carry their wire loads.

### The loop's deck

From the ring-alone run of each step, the step check picks the same ring edge after 2.5 periods at every step and places the reference edge before it, so that the ring edge lands 5.3, 12.5, 19.7 and 26.2 stages of the phase detector fit past its code 0 (`fit_phase_detector` at 1 ps). The deck stops once the taps have latched that edge, as the bench's aim runs do, and the count is read from the taps 0.1 ns after Late rises. A position more than 0.85 of a ring period from the reference edge is left out, since the resampler can then take the edge a period earlier. The delay from reference edge to ring edge agreed within 0.02 ps over the four steps at every position.

| Corner | Positions (stages) | 1 ps | 2 ps | 3 ps | 4 ps |
|---|---|---|---|---|---|
| tt_0p70v_25c | 5.3, 12.5, 19.7, 26.2 | 7, 14, 21, 27 | 7, 13, 21, 27 | 7, 13, 21, 27 | 7, 14, 21, 27 |
| ss_0p665v_105c | 5.3, 12.5, 19.7 | 6, 14, 21 | 6, 13, 21 | 6, 13, 21 | 6, 13, 21 |
| ff_0p735v_m40c | 5.3, 12.5, 19.7, 26.2 | 7, 14, 21, 28 | 7, 14, 21, 28 | 7, 13, 21, 27 | 7, 13, 21, 27 |

No count moves by more than one code. The counts read up to one code above what the phase detector fit predicts, as the pending row pd_stand_in_fins (signoff/pending) notes for the loop's deck. At ss the 26.2-stage position (310 ps) lies past 0.85 of the 312.8 ps period and was left out.

## Logic and reference source

The first position of each corner runs three whole reference cycles, so the logic reads the TDC on each falling edge of ref_clk and drives the banks through its bridges. Every such run, at each step and corner, reached its end with all four reference edges at ref_clk and a logged cycle at each. The logic's counts are printed but not judged, because after the first edge they also carry the ring's phase drift from its frequency error.

| Corner | 1 ps | 2 ps | 3 ps | 4 ps |
|---|---|---|---|---|
| tt_0p70v_25c | 7, 7, 7 | 7, 7, 7 | 7, 7, 7 | 7, 7, 7 |
| ss_0p665v_105c | 6, 7, 7 | 6, 7, 7 | 6, 7, 7 | 6, 7, 7 |
| ff_0p735v_m40c | 7, 6, 6 | 7, 6, 7 | 7, 6, 7 | 7, 7, 7 |

The reference source (`reference_source` in jujube/phase_detector.py) has corners 100 ps and 1,150 ps apart, both whole numbers of 1 ps and 2 ps steps. A four-cycle run of the loop deck at 1 ps at tt (band 21, fine 23, first edge at 813.8272 ps) stopped at 9.51383 ns, the start of the fourth falling ramp, with "Timestep too small ... timestep = 1.25e-24", which is the stop on a source grid that the note "Prescaler bench: time step too small at a source corner" describes. At 3 ps neither spacing nor the 2.5 ns period is a whole number of steps, so the step cannot walk onto a corner in that way, no run at 3 ps stopped, and the source needs no change. At 4 ps the 100 ps ramps are 25 whole steps, so the hazard would remain at their far corners. The logic's bridges ramp in 18 ps, which is a whole number of 1, 2 and 3 ps steps, and the twelve-cycle run below passed their ramps at 3 ps as the logic moved the fine word three times.

A longer run also reached its end at 3 ps: twelve reference cycles of `loop_deck` at ff_0p735v_m40c (band 49, fine 12 + 0.780, first edge at 813.4317 ps, 31.1 ns), with 13 reference edges, a logged cycle at each, and the logic stepping the fine word from 13 to 10 units through its bridges. Its reference edge was not aimed, so the TDC read the top of the chain throughout. This run and the 1 ps run above were made with a short script that calls the bench's own `preset_snapshot`, `preset_parameters` and `loop_deck`, and is not kept.

## Run time

The larger step saves less than its ratio, because near the ring's edges the step is cut by the truncation error and each accepted step takes more Newton iterations. The table gives ngspice CPU seconds of single runs of the loop's deck, measured on the shared machine.

| Run | Corner | 1 ps | 2 ps | 3 ps | 4 ps |
|---|---|---|---|---|---|
| Ring alone, 6 ns | tt_0p70v_25c | 143 | 104 | 85 | 71 |
| Ring alone, 6 ns | ss_0p665v_105c | 177 | 92 | 82 | 76 |
| Ring alone, 6 ns | ff_0p735v_m40c | 160 | 111 | 98 | 108 |
| Three reference cycles, 8.6 ns | tt_0p70v_25c | 284 | 171 | 170 | 141 |
| Three reference cycles, 8.6 ns | ss_0p665v_105c | 275 | 172 | 128 | 125 |
| Three reference cycles, 8.6 ns | ff_0p735v_m40c | 318 | 210 | 198 | 236 |

At 3 ps the three-cycle runs took 21 to 30% fewer time points than at 2 ps (3,415 against 4,495 at tt, 3,058 against 4,393 at ss and 3,818 against 4,803 at ff) but only 1 to 26% less CPU. Expect a whole loop at 3 ps to save at most about a quarter of its transient time against 2 ps, and possibly much less.

## Trtol for the XSPICE devices

ngspice lowers the truncation-error factor trtol from its default of 7 to 1 for every deck that holds XSPICE 'A' devices, and the loop's deck holds them for d_cosim and its bridges. The log then says "Reducing trtol to 1 for xspice 'A' devices". The dco bench's ring deck holds none, so it already runs at 7. The line `option xtrtol=7` keeps the default, and the log says "Override trtol to 7 for xspice 'A' devices" instead. `loop_deck` now sets it through `XTRTOL`, because the check below found the same codes as at trtol 1 and the frequency as close to 1 ps, with up to a quarter fewer time points.

`benches/tdc/step_check.py --loop --steps 1,3 --xtrtol 7 --band B --fine F` runs the check of this note at 1 ps with ngspice's own trtol of 1 and at 3 ps with trtol kept at 7, at the band and fine code given rather than fitted. Given a code, the check presets the logic's fine word with no fraction, which bears only on the logic's counts after the first reference edge. Each corner ran at the band and fine code of the loop-deck tables above, and every 1 ps figure came out as before to the last digit. These runs are run `xtrtol_tt`, `xtrtol_ss` and `xtrtol_ff` of 2026-12-21, on the schematic at commit 2b736c7, whose circuits are those of 7c37b27. The 3 ps column at trtol 1 is the one from the tables above.

| Corner | Band, fine | 1 ps (GHz) | 3 ps, trtol 1 | 3 ps, trtol 7 |
|---|---|---|---|---|
| tt_0p70v_25c | 21, 23 | 3.200737 | 3.198893 (-0.0576%) | 3.199155 (-0.0494%) |
| ss_0p665v_105c | 5, 17 | 3.197250 | 3.195598 (-0.0517%) | 3.195595 (-0.0518%) |
| ff_0p735v_m40c | 49, 12 | 3.202087 | 3.200396 (-0.0528%) | 3.200433 (-0.0517%) |

The ring stays within 0.052% of the 1 ps run at every corner, and at tt it lies closer than at trtol 1. With trtol 7 the 6 ns ring-alone run took 2,015 time points at every corner, close to one point per 3 ps step, so the step limit and not the truncation error sets the step.

| Corner | Positions (stages) | 1 ps | 3 ps, trtol 1 | 3 ps, trtol 7 |
|---|---|---|---|---|
| tt_0p70v_25c | 5.3, 12.5, 19.7, 26.2 | 7, 14, 21, 27 | 7, 13, 21, 27 | 7, 13, 21, 27 |
| ss_0p665v_105c | 5.3, 12.5, 19.7 | 6, 14, 21 | 6, 13, 21 | 6, 13, 21 |
| ff_0p735v_m40c | 5.3, 12.5, 19.7, 26.2 | 7, 14, 21, 28 | 7, 13, 21, 27 | 7, 13, 21, 27 |

Every count at trtol 7 is the count at trtol 1, so no count moves by more than one code from 1 ps. The delay from reference edge to ring edge agreed with the 1 ps run within 0.011 ps at every position. The three-cycle runs reached their end with four reference edges and a logged cycle at each, and the logic read 7, 7, 7 at tt, 6, 7, 7 at ss and 7, 7, 6 at ff (7, 6, 6 at 1 ps), which carry the ring's drift as before and are not judged.

| Three reference cycles, 8.6 ns | 1 ps, trtol 1 | 3 ps, trtol 1 | 3 ps, trtol 7 |
|---|---|---|---|
| tt_0p70v_25c points | 8,708 | 3,415 | 2,935 |
| ss_0p665v_105c points | 8,718 | 3,058 | 2,938 |
| ff_0p735v_m40c points | 8,626 | 3,818 | 2,909 |
| tt_0p70v_25c CPU (s) | 302 | 170 | 130 |
| ss_0p665v_105c CPU (s) | 284 | 128 | 115 |
| ff_0p735v_m40c CPU (s) | 299 | 198 | 140 |

The trtol 1 column at 3 ps comes from the earlier runs at a lighter load (load 4 to 9), and the other two from the same runs at a load of about 9 to 10, so compare the points rather than the seconds. Trtol 7 takes 4 to 24% fewer points at 3 ps.

### The whole loop

The loop bench then ran at every corner with trtol 7 in its deck, and with refine runs that walk a count at a time until they bracket the target, so that the preset comes from a refine run rather than from a 1 ps run of its own (`JUJUBE_JOBS=1 signoff sim signoff/jujube_strobe.toml loop --corner C`, runs `final_tt`, `final_ss` and `final_ff`, three corners at once on a machine at a load of about 8, schematic, 895 MOSFETs). Every row was met. The tt column before the change is a run of the same bench at trtol 1 in run `base`, on the same machine an hour earlier.

| Figure | tt, trtol 1 | tt | ss | ff |
|---|---|---|---|---|
| cycles | 36 | 36 | 36 | 41 |
| step_codes | +9 | +9 | +11 | +10 |
| hold_cycles | 22 | 23 | 24 | 24 |
| spur_dbc | -45.92 | -46.37 | -42.66 | -49.26 |
| model_error_pct | 6.4 | 4.1 | 4.8 | 4.7 |
| fit_cpu_s | 203 | 184 | 167 | 178 |
| loop_wall_s | 1,855 | 1,402 | 1,399 | 1,716 |
| cpu_minutes | 32.79 | 25.24 | 24.89 | 30.21 |

At tt the transistors' codes moved by at most one code a cycle against the trtol 1 run and reached the window one cycle sooner, while the model's codes are the same in both runs. The transistor run took 39 s a reference cycle at tt and ss and 42 s at ff. The ring-alone runs above show that the 3 ps limit now sets nearly every step, so a shorter run needs fewer devices or fewer cycles rather than other step control.

## Newton tolerance

With the step set by its limit, the time goes into Newton iterations, about 3.8 a time point, and ngspice's default vntol of 1 uV sets the last of them at nodes near a rail, where reltol's share of the node voltage is smallest. `loop_deck` now sets `option vntol=1e-4` through `VNTOL`.

A 4 ns run of the refine deck of the whole CI run at commit 200a6a9 (band 21, fine 23, tt_0p70v_25c, 3 ps, `ngspice -b` on a copy with `rusage`) took these iterations for the same 1,347 time points. The frequency is that of `dco.frequency_from_file` on the run's ring.txt.

| Option | Iterations | Frequency (GHz) |
|---|---|---|
| none (vntol 1e-6) | 5,111 | 3.199154 |
| vntol=1e-4 | 4,678 | 3.199143 |
| vntol=1e-3 | 4,607 | 3.199156 |
| reltol=2e-3 | 4,944 | 3.199151 |
| reltol=1e-2 | 4,627 | 3.199143 |
| abstol=1e-9 | 5,110 | 3.199154 |
| method=gear | 5,231 | 3.194543 |

The frequency moves by at most 0.0004% with vntol, against the 0.1% that sets the step, while reltol saves no more and gear runs the ring 0.14% slow.

The loop bench then ran at ff_0p735v_m40c with the 9-code step, first without and then with the option (`JUJUBE_JOBS=2 signoff sim signoff/jujube_strobe.toml loop --corner ff_0p735v_m40c`, runs `lp2` and `lp3` of 2026-12-21, schematic, 39 reference cycles each). The transistors read the same code at every one of the 39 cycles, hold_cycles was 23 and model_error_pct 6.7 in both, and spur_dbc moved from -49.50 to -49.82 dBc. The transient took 1,359 s against 1,488 s of wall time on a machine at a load of about 5. The typical and slow corners were not run alone with the option, and their figures come from the next whole CI run.

## Running the checks

Both scripts take their corner, header and netlist from the environment that signoff sets for a command bench (`spice.corner_environment`). The runs above used a local configuration that includes the locked limits and names the scripts as command benches:

```toml
include = "signoff/jujube_strobe.limits.toml"

[library]
cells = ["dco", "clkbuf", "resampler", "tdc", "early_replica", "refbuf"]
schematic = "circuits/{cell}.sp"

[[bench]]
name = "step_ring"
command = "python3 benches/dco/step_check.py"
cell = ["dco", "clkbuf"]

[[bench]]
name = "step_tdc"
command = "python3 benches/tdc/step_check.py"
cell = ["tdc", "early_replica"]

[[bench]]
name = "step_tdc_loop"
command = "python3 benches/tdc/step_check.py --loop"
cell = ["dco", "clkbuf", "resampler", "tdc", "early_replica", "refbuf"]
minutes = 180
```

You then run, for example, `JUJUBE_JOBS=2 signoff sim step.toml step_ring --corner tt_0p70v_25c --out /tmp/step_ring_tt` from the project's root. Give every run its own `--out` folder.

The loop-deck check also takes options, which you add to its command line in the configuration.

| Option | Effect |
|---|---|
| `--steps 1,3` | Runs only these steps, which must hold the 1 ps reference. |
| `--xtrtol 7` | Keeps trtol at this value for the XSPICE devices at every step above 1 ps. The 1 ps reference always runs at ngspice's own trtol of 1. |
| `--band B --fine F` | Runs this band and fine code instead of fitting them, so that a corner can be checked at the code of an earlier run. |

Without options it runs all four steps at trtol 1 after its own fit, as for the tables above. Its figure names carry `_xtrtol7` after the step where trtol was kept.

| Check | Corner | Jobs | Wall | CPU |
|---|---|---|---|---|
| step_ring | tt_0p70v_25c | 1 | 4 min 1 s | 239 s |
| step_ring | ss_0p665v_105c | 1 | 4 min 1 s | 239 s |
| step_ring | ff_0p735v_m40c | 1 | 4 min 12 s | 251 s |
| step_tdc | tt_0p70v_25c | 1 | 6 min 49 s | 410 s |
| step_tdc | ss_0p665v_105c | 1 | 7 min 8 s | 429 s |
| step_tdc | ff_0p735v_m40c | 1 | 4 min 8 s | 249 s |
| step_tdc_loop | tt_0p70v_25c | 1 | 27 min 25 s | not recorded |
| step_tdc_loop | ss_0p665v_105c | 1 | 25 min 14 s | 1,511 s |
| step_tdc_loop | ff_0p735v_m40c | 1 | 32 min 14 s | 1,926 s |
| step_tdc_loop, 1 and 3 ps, xtrtol 7, code given | tt_0p70v_25c | 1 | 20 min 21 s | 1,042 s |
| step_tdc_loop, 1 and 3 ps, xtrtol 7, code given | ss_0p665v_105c | 1 | 18 min 16 s | 930 s |
| step_tdc_loop, 1 and 3 ps, xtrtol 7, code given | ff_0p735v_m40c | 1 | 20 min 54 s | 1,070 s |

The step_tdc runs exit with 1 where a step stopped, after printing every figure that they have.
