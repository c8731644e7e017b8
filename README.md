# jujube-strobe

jujube-strobe is the clock source of a DDR5 controller PHY. It is a 3.2 GHz divider-less all-digital PLL on the ASAP7 predictive FinFET kit at 0.7 V, locked to a 400 MHz reference, and it hands 0 and 90 degree clocks, each through a buffer loaded with 20 fF, to the DQ and DQS paths. The circuits are hand-written SPICE, the loop logic is synthesisable SystemVerilog, and Python runs the benches.

No divider sits in the loop. A resampling flop clocked by the oscillator samples the reference and produces Late. A 32-stage inverter-chain TDC is launched by the reference (Early) and latched by Late, so it measures where the reference edge falls inside one oscillator period. An offset, TDCos, centres the code so that the loop is type II and the flop samples far from metastability. The logic filters the code and steers a four-stage pseudo-differential ring through a 6-bit binary coarse bank and a 32-unit thermometer fine bank, dithered by a first-order delta-sigma modulator.

```
ref_in ─► refbuf ─┬─► early_replica ─► tdc (32 stages) ─► q[31:0] ──┐
                  │                        ▲ Late                     │
                  └─► resampler D ─────────┘                          ▼
                      resampler CK ◄─ clk0                 logic on ref_clk
                                                          decode, filter, DSM,
 clk0  ◄── clkbuf ◄── ph0 ┐                                band search, lock,
 clk90 ◄── clkbuf ◄── ph2 ├── dco, 4 pseudo-differential  sequencer, registers
 6 dummy clkbufs ◄── ph1,3..7┘  stages, coarse and fine ◄── band[5:0], fine[31:0]
 count clock ◄── prescaler ◄── ph0    banks               ──► presc_en
```

## Results

Each figure names the run that made it and says whether it comes from the schematic (the transistor netlist with estimated wire loads, no extraction), from the model fitted to the schematic, or is an estimate from device noise. Nothing here is extracted. Every figure below comes from one whole `.ci/run` of commit 01d1128 in a clean clone with an empty HOME on 2026-12-20, which ran `signoff run signoff/jujube_strobe.toml` and ended in SIGNOFF OPEN. Every failure in that run is a row of `signoff/pending`: the flow's seven rows, whose bench is not built yet, and the project's row `drift_hold`.

| row | limit | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_m40c | bench | source |
|---|---|---|---|---|---|---|
| lowest band frequency | at most 2.8 GHz | 1.638 | 1.023 | 2.659 | dco | schematic |
| highest band frequency | at least 3.6 GHz | 6.040 | 3.984 | 9.107 | dco | schematic |
| least adjacent fine overlap, 2.8 to 3.6 GHz | at least 25% | 47.3 | 51.3 | 40.6 | dco | schematic |
| widest fine span, 2.8 to 3.6 GHz | at most 360 MHz | 185.6 | 311.5 | 103.5 | dco | schematic |
| closed-loop bandwidth | 3 to 20 MHz | 7.36 | 8.30 | 5.41 | model | model fitted to the schematic |
| closed-loop peaking | at most 2 dB | 1.11 | 1.03 | 1.33 | model | model fitted to the schematic |
| lock from reset, worst of 64 starts | at most 3 us | 1.72 | 1.69 | 1.88 | model | model fitted to the schematic |
| TDC span at 3.2 GHz (slow corner only) | at least 1 period | | 1.18 | | model | schematic |
| random jitter, 10 kHz to 200 MHz (row at the slow corner) | at most 5 ps | 1.55 | 2.35 | 1.10 | model | estimate from device noise |
| reference cycles held in the lock window | at least 20 | 25 | 26 | 27 | loop | schematic |
| reference spur | at most -32 dBc | -48.1 | -44.9 | -50.5 | loop | schematic |
| model against transistors on the phase step | at most 20% | 4.4 | 5.1 | 4.8 | loop | schematic and model |
| quadrature error, worse edge, mean plus 3 sigma | at most 5 deg | 4.09 | 4.23 | 3.69 | quadrature | schematic, 40 seeds |
| whole IP in lock (row at the typical corner) | at most 32 mW (stretch 16) | 1.20 | | | power | schematic and synthesised logic |
| failed cases of the logic bench (no corner) | 0 | 0 of 25 | | | logic | model |
| unknown outputs after reset (no corner) | 0 | 0 | | | logic | RTL |
| largest code error in the locked supply and temperature ramps (project row) | at most 3 codes | 16 | 16 | 16 | model | model fitted to the schematic, not met |
| TDC code error at 5, 15 and 25 stages (project row) | at most 1 code | 0 | 0 | 0 | tdc | schematic |
| TDC output moves while Late is high (project row) | 0 | 0 | 0 | 0 | tdc | schematic |
| TDC output distance from a rail at the read (project row) | at most 70 mV | 0.08 | 0.17 | 0.04 | tdc | schematic |
| code at the oscillator edge (project row) | at most 2 codes | 0.37 | 0.39 | 0.59 | early_replica | schematic |
| prescaler ratio and first edge at 1.2 and 10 GHz (project rows) | exactly 8 | 8 | 8 | 8 | prescaler | schematic |
| clock buffer duty cycle error at 20 fF (project row) | within 0.5% | +0.17 | -0.30 | +0.30 | clkbuf | schematic |
| clock buffer rising and falling edge at 20 fF (project rows) | at most 16.5 ps | 7.5, 8.1 | 12.3, 12.6 | 4.6, 5.3 | clkbuf | schematic |
| resampler clock to Late, rising and falling (project rows) | at most 200 ps | 28.1, 27.8 | 39.4, 39.4 | 20.2, 19.9 | resampler | schematic |
| reference buffer duty cycle error (project row) | within 1% | +0.00 | -0.07 | +0.06 | refbuf | schematic |
| reference buffer rising and falling edge (project rows) | at most 25 ps | 5.8, 5.8 | 8.5, 8.4 | 4.1, 4.2 | refbuf | schematic |

These figures from the same run are recorded but judged by no row:

| figure | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_m40c | bench |
|---|---|---|---|---|
| fine step nearest 3.2 GHz | 4.42 MHz | 7.69 MHz | 2.49 MHz | dco |
| widest fine span of all bands | 449 MHz | 334 MHz | 579 MHz | dco |
| loop gain G, codes per fine unit a cycle | 0.469 | 0.518 | 0.358 | model |
| tracking crossover and phase margin | 4.71 MHz, 65.7 deg | 5.18 MHz, 65.1 deg | 3.65 MHz, 66.3 deg | model |
| acquisition crossover and phase margin | 7.39 MHz, 59.3 deg | 8.11 MHz, 57.8 deg | 5.74 MHz, 62.2 deg | model |
| band nearest 3.2 GHz and band-fit check error | 21, -0.04 MHz | 5, +0.06 MHz | 49, +0.09 MHz | model |
| jitter of the ring, the DSM and the TDC's quantization | 1.04, 1.04, 0.48 ps | 1.32, 1.77, 0.78 ps | 0.88, 0.58, 0.31 ps | model, estimate |
| ring supply and temperature sensitivity | 1.60 %/%, -883 ppm/C | 1.60 %/%, -419 ppm/C | 1.48 %/%, -1,306 ppm/C | model (ring runs, schematic) |
| lock drops and locked band steps over the four ramps | 3, 1 | 2, 0 | 6, 4 | model |
| quadrature sigma, rising and falling | 1.12, 1.25 deg | 1.18, 1.29 deg | 1.01, 1.13 deg | quadrature |
| TDC stage delay and span | 7.65 ps, 0.78 period | 10.69 ps, 1.09 periods | 5.26 ps, 0.54 period | tdc |
| TDC read window after ref_clk falls | 46.7 ps | 61.7 ps | 36.3 ps | tdc |
| phase step at the first reference edge | +9 codes | +11 codes | +11 codes | loop |
| model's entry cycle and cycles run | 13, 38 | 13, 38 | 18, 43 | loop |
| CPU time of the loop bench's own fit | 137 s | 150 s | 137 s | loop |
| wall time of the transistor run and of the whole bench | 1,368 s, 1,507 s | 1,215 s, 1,369 s | 1,636 s, 1,775 s | loop |

The power bench split its 1.20 mW at the typical corner as follows: ring 0.469 mW (39%), the eight clock buffers with the 20 fF loads on clk0 and clk90 0.446 mW (37%), logic 0.272 mW (23%, OpenSTA on the synthesised netlist), TDC 0.011 mW, both resamplers 0.004 mW, reference buffer and Early replica under 0.001 mW each, and the gated prescaler 4 nW. The figure of merit, 10 log10 of the slow corner's jitter squared times the typical corner's power in mW, is -231.8 dB.

The model's figures come from the model bench, which fits the band table, the fine step, the TDC stage delay, its code-0 offset and the resampler's wrap at each corner from short transistor runs and then runs the model. The transistor loop compares its codes with the model run from its own fit on the same phase step. The whole `.ci/run` took 40 minutes (2,406 s) on 8 cores with nothing else running. A second whole run in a clean clone at commit dab4982, after the sweeps, took 39 minutes (2,348 s) and gave the same figures except the resampler's clock to Late, which its bench now loads with the Late net's wire as the analog top does: 29.0 and 28.7 ps at tt, 40.8 and 40.8 ps at ss, 20.8 and 20.5 ps at ff (rising and falling, schematic).

At the typical corner, a ring run at a 2 ps maximum step agreed with one at 1 ps within 0.019% (3.200861 against 3.201457 GHz at band 21, fine 14, `benches/dco/step_check.py`, schematic, with the ring before its devices were doubled), so the loop runs at 2 ps. The plots in `doc/` are made by `make plots` from the runs of a signoff run: `dco_tuning.png` (tuning curves, schematic), `lock_transient.png` (the typical corner's phase step on transistors beside the model), `lock_from_reset.png` (lock from reset at the slow corner, model), `closed_loop.png` (closed-loop transfer at every corner, model) and `phase_noise.png` (phase noise by source at the slow corner, estimate from device noise). The committed plots were made from the same run as the figures above.

The closed loop starts in preset mode, in the tracking gear, from the band, fine code and fraction nearest 3.2 GHz, with the ring's nodes preset from a short run and the first reference edge placed 8 to 12 codes off TDCos. The logic acts through ngspice's `d_cosim` and Icarus Verilog. The run covers the cycles that the model says the step needs to enter the lock window, plus 20 held and 5 spare, and never more than 55.

The rows not met or not built yet are listed, with their reasons and best figures, in `signoff/pending`.

## Jitter, quadrature, power and drift

ngspice's devices are silent in transient and it has no periodic noise analysis, so the random jitter is an estimate from simulated sensitivities and device noise, never the jitter of a noiseless run. The model bench measures the ring's impulse sensitivity function from 32 small charge kicks in one transient and the drain-current noise of each ring device at 24 bias points of the same cycle with `.noise`, and turns them into the free-running phase noise with its 1/f^3 and 1/f^2 parts (`jujube/ring_noise.py`). It biases the TDC's input gates, the resampler's clock stages, the Early replica, the reference buffer and the clock buffer at their switching points for the per-edge device noise (`jujube/switching_noise.py`). `model/jitter.py` passes each source through its own transfer function of the closed loop: the ring and the DSM's quantization through the high-pass from the oscillator, the TDC's quantization and the reference-path noise through the low-pass from the phase detector, and the clock buffer straight to the output. The reference is taken as noiseless. The kit's model cards set no noise parameters, so BSIM-CMG's default thermal and flicker noise apply, and every noise figure here carries that caveat. `make ring-noise-check` checks the ring's estimate another way, with seeded `trrandom` current sources in a 300-cycle transient of the free-running ring at the slow corner, and writes `doc/ring_noise_check.md`.

The quadrature bench runs the ring with its banks and all eight clock buffers with their loads as in the analog top, over 40 fixed seeds, with `delvtrand` on every MOSFET at 15 mV for 2 fins scaled by the square root of 2 over its fin count. The figure is the worse of the rising and falling edges' absolute mean plus three sigma of the clk0-to-clk90 error from 90 degrees, before any trim.

The power bench presets the analog IP on transistors in lock at the typical corner from the loop's own fit and integrates the charge of each block's supply over whole reference periods after two settling cycles. The logic is synthesised by Yosys with the kit's typical Liberty, run at gate level in Icarus through band search to lock with the model twin feeding it, and OpenSTA's `report_power` reads that activity at 400 MHz. The logic figure comes from the synthesised netlist without a clock tree or wire load.

The model bench also measures the ring at its corner's supply plus and minus 5% and its temperature plus and minus 20 C, and runs the model locked through a 5% supply ramp in 10 us and a 20 C temperature ramp in 100 us in both directions (row `drift_hold`). The ramps lose lock, as `doc/notes/model-drift.md` explains with three recorded attempts. One `band_step` value cannot match every band pair's own step, and the tracking integrator leaves several codes of error on the supply ramp.

The ring was widened once, from 8-fin to 16-fin stage devices with the banks scaled to match, for the quadrature row (`doc/notes/dco-quadrature-sizing.md`). Jitter and power for both choices are below. The 8-fin figures come from single `signoff sim` runs of the model and power benches on the working tree before the change, and the 16-fin figures from the whole CI run at commit 01d1128 (schematic, jitter an estimate from device noise).

| ring stage devices | jitter at ss_0p665v_105c | ring power at tt_0p70v_25c | whole IP at tt_0p70v_25c | quadrature at ss_0p665v_105c |
|---|---|---|---|---|
| 8 fins, keepers 4 | 3.28 ps | 0.235 mW | 0.97 mW | 5.41 deg |
| 16 fins, keepers 8 | 2.35 ps | 0.469 mW | 1.20 mW | 4.23 deg |

## Sweeps outside CI

These runs are long, so they are make targets whose documents are committed with their generators, failures included.

| target | what it runs | document |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges: ss at 0.665 V and -40 C, ff at 0.665 V and 105 C, ss with capacitors 10% low and ff with capacitors 10% high | `doc/crossings.md` |
| `make wireload RUN=...` | every bench and the loop at each corner with `wire_cap` doubled, against the figures of the whole `signoff run` whose `values.csv` lies in `RUN` | `doc/wireload.md` |
| `make ring-noise-check` | the free-running ring at the slow corner with seeded noise sources, against the ISF estimate | `doc/ring_noise_check.md` |

The committed `doc/ring_noise_check.md` was made with the 8-fin ring, before the ring was widened, and has not been rerun on the present ring.

At the crossings every row of every block bench was met (88 row results, schematic). With every wire load doubled the fine overlap fails at every corner (-18.1%, 12.7% and -36.2% at tt, ss and ff), because each fine unit's step hangs on its series divider with the off-state local net and falls by 35%. The loop still locks at tt and ss, but at ff 3.2 GHz falls 1.2 units above a fine rail and the loop never holds the window, the quadrature bench finds no code near 3.2 GHz at ss and ff, and the model's lock from reset at ff gives no lock time. The loop bandwidth falls with the fine step, to 3.75, 4.40 and 3.06 MHz, still inside the row, and the prescaler's first edge at 10 GHz comes one input edge late at the slow corner. `doc/notes/dco-wireload-fine-step.md` gives the cause and the fix, and `signoff/pending` lists these misses.

## Getting started

The project needs these tools on the path: `signoff` (the project's sign-off tool), ngspice 45 with OSDI and XSPICE `d_cosim` support, Icarus Verilog 13, Yosys with `read_slang`, OpenSTA (`sta`), GNU Make and Python 3.11 with NumPy, SciPy, Matplotlib, pytest and cocotb. The power bench reads the kit's typical Liberty and cell Verilog from the OpenROAD flow scripts' ASAP7 platform under `$FLOW_HOME`. The ASAP7 kit must be under `$PDK_ROOT` (default `/opt/pdk`). Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and that is not a sign-off.

Run the closed loop on transistors at one corner (the main job, about 30 minutes):

```
make loop CORNER=tt_0p70v_25c
```

Fit the phase-domain model to block runs at one corner and print its bandwidth, peaking, lock time from reset and TDC span (about 4 to 7 minutes):

```
make model CORNER=ss_0p665v_105c
```

Run the logic's self-checking bench around the model and its reset test (under a minute):

```
make logic
```

The model can also be run by hand on a parameter file that the model bench wrote, for example one of the fitted copies in `tests/cases/`:

```
python3 -m model tests/cases/model_ss_0p665v_105c.json
```

Run the tests and the whole sign-off (the test command that CI runs):

```
make check
```

Run the quadrature bench (40 mismatch seeds) at one corner, or the power bench at the typical corner:

```
make bench BLOCK=quadrature CORNER=ss_0p665v_105c
make bench BLOCK=power CORNER=tt_0p70v_25c
```

Run one block's bench at one corner while you work on it:

```
make bench BLOCK=tdc CORNER=ss_0p665v_105c
```

The corners are `tt_0p70v_25c`, `ss_0p665v_105c` and `ff_0p735v_m40c`. Run folders, decks and logs go under `build/signoff/`.

## Layout of the tree

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per analog block, and `top/analog.sp`, which wires the blocks together |
| `rtl/` | the loop logic, and `cosim/cosim_top.sv`, its wrapper for co-simulation in ngspice |
| `model/` | the phase-domain model: DCO table, TDC, a cycle-exact twin of the logic, the loop stepped once a reference cycle, the z-domain transfer, the jitter budget and the locked ramps |
| `benches/` | one bench per block, the model bench `model` (with the jitter estimate and the locked ramps), the logic bench `logic`, the closed-loop bench `loop`, the `quadrature` and `power` benches, the sweeps outside CI (`sweeps/`, `ring_noise/`), and a behavioural loop that is never signed off |
| `jujube/` | Python used by the benches: ngspice runs, co-simulation, measurements |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest tests of the measurements, the logic and the model; `tests/cases/` holds the fitted parameter files and the recorded transistor codes they use |
| `doc/` | the design review table, design notes and plots |

## Blocks

| block | ports | MOSFETs | function |
|---|---|---|---|
| dco | band[5:0] fine[31:0] ph[7:0] vdda vss | 412 | four-stage pseudo-differential ring of 16-fin inverters with 8-fin cross-coupled keepers (sized for the quadrature row), coarse and fine banks on every node, bank drivers |
| clkbuf | in out vdda vss | 8 | tapered buffer into 20 fF, one per ring phase |
| resampler | d ck q vdd vss | 22 | master-slave flop clocked by clk0, output Late |
| tdc | early late q[31:0] vdd vss | 364 | 32-stage inverter chain launched through a NOR of Early and Late, so that its reset waits for Late to fall, with compact 9-device latches that regenerate while they hold, q[k] is 1 when the edge has passed stage k |
| early_replica | in out vdd vss | 7 | delays Early so that code 0 falls at the oscillator edge |
| refbuf | in out vdd vss | 4 | squares the reference |
| prescaler | in en out vdd vss | 69 | clock gate and TSPC divide-by-8 for the count windows, idle in the preset loop |

## Loop logic

The logic is synthesisable SystemVerilog in `rtl/`, clocked by `ref_clk` except the prescaler's counter, which runs on the count clock.

| module | function |
|---|---|
| `tdc_decode` | counts the ones of q and subtracts TDCos, keeps the sign of a saturated code until the code crosses TDCos again, and flags a pattern more than one bubble from every thermometer |
| `loop_filter` | two IIR stages, then proportional (one or two shift terms) and integral paths, with frequency, acquisition and tracking gears and bumpless shifts |
| `dsm` | first-order delta-sigma modulator on the fine fraction, folded into the 32-unit thermometer |
| `band_search` | binary search over the six coarse bits with 32-cycle count windows, the 128-cycle choice between the result and its neighbour, band steps from a railed fine word, and `band_fail` after three steps or 64 railed cycles in an end band |
| `lock_detect` | lock after 16 cycles inside TDCos plus or minus the window (a flagged pattern counts as outside), loss after 4 outside, and a 32-cycle ratio count before the first lock |
| `sequencer` | reset, search, frequency, acquisition, tracking, locked and failed states, preset mode, the acquisition timeout and band steps while locked |
| `registers` | the configuration and status registers below |
| `jujube_strobe` | the top |

The TDC outputs are captured on the falling edge of the reference clock, while Late still holds them. The filter and the bank codes are registered on the rising edge, so the loop latency is 1.5 reference cycles.

After reset the sequencer searches for the band with the fine word held at 16 units, runs the frequency gear for 40 cycles, the acquisition gear for 64 and then tracks. Each count window opens three cycles after the band changes, holds `presc_en` high for exactly 32 (or 128) reference cycles and is read one cycle after it closes, so a window takes 36 (or 132) cycles and the whole search 480. The counter is cleared and read from `ref_clk` only while the prescaler is stopped. Lock is declared after 16 cycles in the window and a ratio count of 31 to 33, which rejects a lock on the seventh or ninth multiple of the reference (28 or 36). Without lock 1,024 cycles after the search, `band_fail` is raised. While locked, a fine word above 28 units steps the band up and one below 4 units steps it down, and the integrator moves by the `band_step` register in the same cycle. In preset mode the search and the ratio count are skipped, and the loop starts from the band and fine registers in the gear that `control` names. This is how the transistor loop starts.

### Registers

Each register is 16 bits wide on `cfg_addr[3:0]`, `cfg_wdata[15:0]` and `cfg_rdata[15:0]`, and is written on the rising edge of `ref_clk` while `cfg_we` is high. A write with a bit set outside the fields, a value out of range or an address that is read only is refused. Nothing changes, and status bit 2 is set until you write 1 to it. An accepted write to `control` restarts the sequencer.

| address | register | field | width | reset | access |
|---|---|---|---|---|---|
| 0x0 | control | [0] preset mode | 1 | 0 | read/write |
| 0x0 | control | [2:1] start gear in preset mode (0 frequency, 1 acquisition, 2 tracking) | 2 | 2 | read/write |
| 0x0 | control | [3] dither enable | 1 | 1 | read/write |
| 0x1 | band | [5:0] preset band | 6 | 32 | read/write |
| 0x2 | fine | [15:0] preset fine word, units in 5.11 format | 16 | 0x8000 (16.0) | read/write |
| 0x3 | tdc_offset | [5:0] TDCos, 1 to 31 | 6 | 16 | read/write |
| 0x4 | iir | [2:0] first shift, 0 to 4 | 3 | 1 | read/write |
| 0x4 | iir | [6:4] second shift, 0 to 4 | 3 | 1 | read/write |
| 0x5 | acquisition | [3:0] proportional shift | 4 | 2 | read/write |
| 0x5 | acquisition | [7:4] second proportional shift (0 is off) | 4 | 0 | read/write |
| 0x5 | acquisition | [11:8] integral shift | 4 | 8 | read/write |
| 0x5 | acquisition | [15:12] frequency-gear shift | 4 | 1 | read/write |
| 0x6 | tracking | [3:0] proportional shift | 4 | 3 | read/write |
| 0x6 | tracking | [7:4] second proportional shift (0 is off) | 4 | 5 | read/write |
| 0x6 | tracking | [11:8] integral shift | 4 | 9 | read/write |
| 0x7 | lock_window | [3:0] window in codes, 1 to 15 | 4 | 3 | read/write |
| 0x8 | band_step | [15:0] fine units one band step is worth, 5.11 format | 16 | 0x9000 (18.0) | read/write |
| 0x9 | status | [0] lock, [1] band_fail, [6:4] state, [13:8] present band | 11 | 0 | read only |
| 0x9 | status | [2] write refused, sticky | 1 | 0 | read, write 1 to clear |
| 0xA | fine_now | [15:0] present fine word, 5.11 format | 16 | preset | read only |
| 0xB to 0xF | none | | | reads 0 | writes refused |

The states in status are 0 reset, 1 search, 2 frequency, 3 acquisition, 4 tracking, 5 locked and 6 failed.
