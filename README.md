# jujube-strobe

jujube-strobe is the clock source of a DDR5 controller PHY. It is a 3.2 GHz divider-less all-digital PLL on the ASAP7 predictive FinFET kit at 0.7 V, locked to a 400 MHz reference, and it hands 0 and 90 degree clocks, each through a buffer loaded with 20 fF, to the DQ and DQS paths. The circuits are hand-written SPICE, the loop logic is synthesisable SystemVerilog, and Python runs the benches.

No divider sits in the loop. A resampling flop clocked by the oscillator samples the reference and produces Late. A 32-stage inverter-chain TDC is launched by the reference (Early) and latched by Late, so it measures where the reference edge falls inside one oscillator period. An offset, TDCos, centres the code so that the loop is type II and the flop samples far from metastability. The logic filters the code and steers a four-stage pseudo-differential ring through a 6-bit binary coarse bank and a 32-unit thermometer fine bank, dithered by a first-order delta-sigma modulator.

```
ref_in ─► refbuf ─┬─► early_replica ─► tdc (32 stages) ─► q[31:0] ──┐
                  │                        ▲ Late                     │
                  └─► resampler D ─────────┘                          ▼
                      resampler CK ◄─ clk0                 logic on ref_clk
                                                          tdc_decode, loop_filter,
 clk0  ◄── clkbuf ◄── ph0 ┐                                dsm
 clk90 ◄── clkbuf ◄── ph2 ├── dco, 4 pseudo-differential  ◄── band[5:0], fine[31:0]
 6 dummy clkbufs ◄── ph1,3..7┘  stages, coarse and fine banks
```

## Results

Each figure names the run that made it. "Schematic" means the transistor netlist with estimated wire loads and no extraction.

RESULTS_TABLE

The rows not met or not built yet are listed, with their reasons and best figures, in `signoff/pending`.

## Getting started

The project needs these tools on the path: `signoff` (the project's sign-off tool), ngspice 45 with OSDI and XSPICE `d_cosim` support, Icarus Verilog 13, GNU Make and Python 3.11 with NumPy, SciPy, Matplotlib and pytest. The ASAP7 kit must be under `$PDK_ROOT` (default `/opt/pdk`). Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and that is not a sign-off.

Run the closed loop on transistors at one corner (the main job, about 40 minutes):

```
make loop CORNER=tt_0p70v_25c
```

Run the tests and the whole sign-off (the test command that CI runs):

```
make check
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
| `benches/` | one bench per block, the closed-loop bench `loop`, and a behavioural loop that is never signed off |
| `jujube/` | Python used by the benches: ngspice runs, co-simulation, measurements |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest tests of the measurements and the logic |
| `doc/` | the design review table, design notes and plots |

## Blocks

| block | ports | MOSFETs | function |
|---|---|---|---|
| dco | band[5:0] fine[31:0] ph[7:0] vdda vss | 412 | four-stage pseudo-differential ring with cross-coupled keepers, coarse and fine banks on every node, bank drivers |
| clkbuf | in out vdda vss | 8 | tapered buffer into 20 fF, one per ring phase |
| resampler | d ck q vdd vss | 22 | master-slave flop clocked by clk0, output Late |
| tdc | early late q[31:0] vdd vss | 298 | 32-stage inverter chain with compact dynamic latches, q[k] is 1 when the edge has passed stage k |
| early_replica | in out vdd vss | 7 | delays Early so that code 0 falls at the oscillator edge |
| refbuf | in out vdd vss | 4 | squares the reference |
| prescaler | in en out vdd vss | 69 | clock gate and TSPC divide-by-8 for band search, idle in the preset loop |

## Loop logic

| module | function |
|---|---|
| `tdc_decode` | counts the ones of q and subtracts TDCos; a saturated code keeps the sign of its side until the code crosses TDCos again |
| `loop_filter` | two IIR stages, then proportional and integral paths with shift gains, with frequency, acquisition and tracking gears and bumpless shifts |
| `dsm` | first-order delta-sigma modulator on the fine fraction, folded into the 32-unit thermometer |
| `jujube_strobe_core` | the above, started from a preset band, fine word and gear |

The TDC outputs are captured on the falling edge of the reference clock, while Late still holds them. The filter and the bank codes are registered on the rising edge, so the loop latency is 1.5 reference cycles.
