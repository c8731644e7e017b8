# Quadrature error from ring stage mismatch

Bench `quadrature` runs the ring at the code nearest 3.2 GHz with its eight clock buffers and their loads as in the analog top, over 40 fixed seeds. Every MOSFET carries its own `delvtrand`, drawn at 15 mV for 2 fins and scaled by the square root of 2 over its fin count. The error is the clk0-to-clk90 delay of each edge against 90 degrees of the measured period, and the figure is the worse edge's absolute mean plus three sigma. Note that a positive `delvtrand` raises the drain current of both NMOS and PMOS here (a 30 mV offset on a 2-fin device at 0.35 V gate drive raised it by 1.76 times for NMOS and 1.61 times for PMOS), so it acts as a drop in threshold magnitude.

The row's 5 degrees is missed at the typical and slow corners and met at the fast corner.

| corner | error_3sigma_deg | rise mean, sigma (deg) | fall mean, sigma (deg) | without mismatch (deg) |
|---|---|---|---|---|
| tt_0p70v_25c | 5.19 | +0.08, 1.36 | -0.37, 1.61 | -0.003 rise, 0.000 fall |
| ss_0p665v_105c | 5.41 | +0.09, 1.43 | -0.39, 1.67 | -0.001 rise, 0.000 fall |
| ff_0p735v_m40c | 4.70 | +0.06, 1.23 | -0.32, 1.46 | -0.011 rise, +0.013 fall |

These figures come from bench `quadrature` through `signoff sim` at each corner (transistors, schematic). The same 40 seeds are used at every corner, so the falling mean of about -0.35 degree is one draw of the sample mean (its standard error is 0.25 degree), not a systematic offset. The runs without mismatch show that the systematic part stays well under 0.5 degree. With 40 samples, each sigma is known to about 11%, which is roughly 0.5 degree on the figure.

## Cause

The four ring stages set most of the error. The bench was rerun at the typical corner with the same seeds and the offsets of some subcircuits set to zero (`--matched`), so each part's share is taken from the same draws.

| mismatch on | rise sigma (deg) | fall sigma (deg) | figure (deg) |
|---|---|---|---|
| every device | 1.36 | 1.61 | 5.19 |
| ring stages (`dco_stage`) | 1.22 | 1.40 | 4.36 |
| clock buffers (`clkbuf`) | 0.90 | 0.66 | 2.78 |
| bank switches, drivers and resampler loads | 0.02 | 0.04 | 0.14 |

The shares add up seed by seed. The sum of the three partial runs differs from the full run by 0.03 degree rms (0.08 degree at most), so the error is linear in the offsets and the shares can be scaled and added. These runs used the typical corner's signoff header and cell netlist, with the bench started by hand as `python3 benches/quadrature/bench.py --matched ...`.

Inside the stages, the 8-fin main inverters set the share. With the keepers moved into their own subcircuit in a scratch copy of the typical corner's cell netlist (the circuit unchanged), mismatch on the main inverters alone gave 1.14 degrees rising and 1.41 falling, and on the 4-fin keepers alone 0.41 and 0.45. The plan's budget of 1.4 degrees sigma for the ring and one buffer is therefore taken by the main inverters alone on the falling edge.

## Fix

The ring stages need more fins, and the buffers can stay as they are. Scaling each share by the square root of its fin ratio and adding the shares seed by seed gives these estimates at the typical corner.

| change | rise sigma (deg) | fall sigma (deg) | figure (deg) |
|---|---|---|---|
| none | 1.36 | 1.61 | 5.19 |
| every clock buffer device at twice its fins | 1.25 | 1.52 | 4.87 |
| every ring stage device at 1.5 times its fins | 1.19 | 1.38 | 4.47 |
| every ring stage device at twice its fins (16 and 8) | 1.11 | 1.25 | 4.06 |
| both at twice their fins | 0.96 | 1.14 | 3.68 |

The slow corner reads 4% above the typical corner, so the ring at twice its fins should land near 4.2 degrees there. At 1.5 times the margin at the slow corner would be about 0.3 degree, less than the figure's sampling uncertainty. The keepers should follow the main inverters to keep their ratio of one half, which locks each pair in antiphase without stalling it. These estimates scale the offsets only. A ring of twice the device width has twice the device capacitance and current, so its bank capacitors and switches must double as well to hold the frequency plan. The fixed loads on each node (the buffer's input and the local net) then weigh half as much and move the bands up a little, so the dco bench's range and overlap rows must be rerun after the change. The ring's power budget of 2.0 mW doubles, which the 32 mW row can absorb.

## Outcome

The ring stage devices were doubled with the banks scaled to match, as `doc/notes/dco-quadrature-sizing.md` describes. The same bench then read 4.09, 4.23 and 3.69 degrees at tt, ss and ff (schematic).
