# Resampler operating point at the fast corner

The first resampler was a master-slave flop whose latches held their state through clocked inverters (a data device and a clock device in series, on each side). It ran at the typical corner, but at ff, 0.735 V, -40 C the resampler bench stopped before the transient with "Transient op failed, timestep too small". Gmin stepping and source stepping both failed, and the clock and reference drivers alone converged.

## Cause

In a clocked inverter that is switched off, the node between the clock device and the data device floats whenever the data device is off too. At -40 C the off-state current of the fast models is so small that this node has no usable conductance to either rail, and the operating point solver could not settle it. Raising `rshunt` to 1 GOhm let the solver converge, which confirmed the cause, but it would have had to go into every deck that uses the flop.

## Fix

Each latch now closes its loop through a transmission gate driven by its own feedback inverter (one fin each). Every node then has a driven path in every clock phase. The device count stayed at 22, and the operating point converges at every corner without extra options.

| run (schematic, `signoff sim signoff/jujube_strobe.toml resampler`) | clk_to_q_rise_ps | clk_to_q_fall_ps |
|---|---|---|
| tt_0p70v_25c, clocked-inverter latches | 31.6 | 31.7 |
| tt_0p70v_25c, gate feedback | 31.4 | 31.0 |
| ff_0p735v_m40c, clocked-inverter latches | no operating point | no operating point |
| ff_0p735v_m40c, gate feedback | 21.7 | 21.4 |
