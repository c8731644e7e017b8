# jujube-strobe datasheet

{{generated}}

jujube-strobe is a 3.2 GHz divider-less all-digital PLL locked to a 400 MHz reference. It is the clock source of a DDR5 controller PHY and hands 0 and 90 degree clocks (`clk0` and `clk90`), each through a buffer for a 20 fF load, to the DQ and DQS paths. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V. The analog blocks are hand-written SPICE and the loop logic is synthesisable SystemVerilog. The analog blocks have not been laid out, so nothing is extracted, and every figure below comes from the schematic or from the model fitted to it.

A resampling flop clocked by the ring samples the reference and produces Late. A 32-stage TDC, launched by the reference (Early) and latched by Late, measures where the reference edge falls inside one oscillator period. The logic on `ref_clk` filters that code and steers the ring's 6-bit binary coarse bank and 32-unit thermometer fine bank, dithered by a first-order delta-sigma modulator. No divider sits in the loop, so the TDC only has to span one oscillator period.

## Block diagram

```
ref_clk ─► reference buffer ─┬─► Early replica ─► TDC, 32 stages ─► q[31:0] ──┐
                             │                        ▲ Late                   │
                             └─► resampler D ─────────┘                        ▼
                                 resampler CK ◄─ ph0                logic on ref_clk
                                                                    decode, filter, DSM,
rst_n, cfg_we, cfg_addr, cfg_wdata ─────────────────────────────►  band search, lock,
cfg_rdata, lock, band_fail ◄─────────────────────────────────────  sequencer, registers
                                                                          │
clk0  ◄── clock buffer ◄── ph0 ┐                                          │ band[5:0]
clk90 ◄── clock buffer ◄── ph2 ├── ring, 4 pseudo-differential stages ◄───┤ fine[31:0]
six spare buffers ◄── ph1, 3..7┘   coarse and fine banks                  │ presc_en
count clock to the logic ◄── prescaler ◄── spare buffer of ph4            │
                                 ▲                                        │
                                 └────────────────────────────────────────┘
```

The six spare ring phases drive dummy clock buffers loaded with 20 fF, so every ring node carries the same load. The prescaler divides the ring by 8 into the count clock of the band search and is gated off at lock. It takes its clock from the buffer of ph4 rather than from a ring node, so its input does not load the ring.

## Pins

{{pins}}

Both supplies are nominally 0.7 V. The configuration inputs are sampled on the rising edge of `ref_clk`, and `lock` and `band_fail` change on it. `cfg_rdata` follows `cfg_addr` without a clock, so you should register it on your side. `rst_n` resets the logic asynchronously.

## Operating conditions

The IP is specified for 0.7 V plus or minus 5% (0.665 to 0.735 V) on `vdd` and `vdda`, -40 to 105 C, and the SS, TT and FF process corners, with a 400 MHz reference. Three corners are simulated. The slow corner is hot and the fast corner is cold, because the ASAP7 devices show no temperature inversion at these supplies. Every capacitor of the IP is scaled with the process so that the range rows see the widest spread, every local net carries an estimated wire load, and the mismatch rows use the threshold sigma given for a 2-fin device, scaled by one over the square root of the fin count.

{{corners}}

## Operation

After reset the sequencer searches the six coarse bits with prescaler counts and runs the frequency gear for 40 reference cycles. It then measures the fine-unit step of the two band pairs beside the chosen band and the band's lock point, from the drift of the TDC code with the fine word held, which takes about 200 cycles. A lock point more than 10.5 units from 16 moves the band to that neighbour, and the measure runs once more about it, so both pairs beside the band that locks are measured. The loop restarts from the measured lock point, runs the acquisition gear for 64 cycles and then tracks. `lock` is asserted after 16 cycles with the TDC code inside TDCos plus or minus the lock window and the fine word inside 5 to 27 units, and a 32-cycle count of the prescaler must read 31 to 33 before every lock, which rejects a lock on the seventh or ninth harmonic. `lock` is released after 4 cycles outside the window.

While locked, a fine word above 28 units steps the band up and one below 4 units steps it down, and the integrator moves by that pair's measured step, so the code stays inside the window. When lock falls, a band step needs a pair that was not measured, or no lock comes within 1,024 cycles, the sequencer goes back to the frequency gear, measures again and relocks without a reset. `band_fail` is asserted, and the sequencer stops in its failed state, only on a count outside 31 to 33, a fine word held at a rail in an end band, or a fourth band step before a lock.

A rising `lock` means the loop holds the ring at eight times the reference inside the lock window, and it is made to stay high while the reference is steady. In the model no lock from reset fell within 1,000 cycles of rising, over 64 starts at each of 350, 400 and 450 MHz at every corner, and after a reference step or a phase jump a held lock came back within 3 us. You should restart DDR5 training whenever `lock` falls.

In preset mode (`control` bit 0) the search is skipped, and the loop starts from the `band` and `fine` registers in the gear that `control` names. The ratio count still runs before every lock, so a preset start with a large phase error declares lock only after its overshoot. The closed loop on transistors is started this way.

## Electrical characteristics

Every figure in these tables comes from {{run}}. Min and max are the least and greatest values over the corners at which the row holds, each with its corner, and typical is the value at the TT corner. Limits are the specification's and the project's own rows of the sign-off configuration. The status column is the run's own verdict on each row, copied from its table. The source column is the row's own description of what made the figure, and the netlist column says what the run simulated: `schematic` is the transistor netlist with estimated wire loads and no extraction, and `configured` marks a bench that simulates no cell of the IP (the logic bench runs the RTL in Icarus around the model).

The random jitter is an estimate from the ring's simulated sensitivity and the devices' noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The kit's model cards set no noise parameters, so the default thermal and flicker noise of BSIM-CMG apply. The reference is taken as noiseless.

{{not_run}}

{{results}}

## Register map

Each register is 16 bits wide and is written on the rising edge of `ref_clk` while `cfg_we` is high. A write that sets a bit outside the fields, holds a value out of range or addresses a read-only register is refused. Nothing changes, and status bit 2 is set until you write 1 to it. An accepted write to `control` restarts the sequencer. The fine words are in units of one fine capacitor, with 5 integer and 11 fraction bits. The reset values are the defaults of the `RESET_` parameters of `jujube_strobe`, which you can override where you instantiate it.

{{registers}}

## Plots

These plots are made by `make plots` from the run folders of a whole sign-off run. The committed plots come from the whole CI run at commit 708c257, the run behind the tables above.

![Frequency at fine codes 0 and 32 of the bands that the dco bench runs, at each corner (schematic)](dco_tuning.png)

Frequency at fine codes 0 and 32 of the bands that the dco bench runs (those that reach into 2.8 to 3.6 GHz, and both sides of the carries at bands 7/8, 15/16, 31/32 and 47/48) at each corner, with the 2.8 to 3.6 GHz range shaded (dco bench, schematic).

![Phase step on transistors beside the model, at the typical corner](lock_transient.png)

Decoded TDC code after the phase step of the closed loop at the typical corner, on transistors beside the model run from the same fit (loop bench, schematic and model).

![Lock from reset at the slow corner (model)](lock_from_reset.png)

Lock from reset at the slow corner, band search included (model bench, model fitted to the schematic).

![Closed-loop transfer at every corner (model)](closed_loop.png)

Closed-loop transfer at every corner (model bench, model fitted to the schematic).

![Phase noise by source at the slow corner (estimate from device noise)](phase_noise.png)

Phase noise by source at the slow corner (model bench, an estimate from the ring's sensitivity and device noise).
