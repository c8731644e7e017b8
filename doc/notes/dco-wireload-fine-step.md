# Fine overlap collapses with doubled wire loads

With every local net at twice its estimated load (`make wireload`, `wire_cap` 0.3 fF against 0.15 fF), the dco bench missed the fine-overlap row at every corner (schematic). The other three dco rows held, with the slow corner's top band at 3.66 GHz against the 3.6 GHz row.

| corner | least overlap, estimated loads | least overlap, doubled loads | widest fine span in the window, estimated | doubled |
|---|---|---|---|---|
| tt_0p70v_25c | 47.3% | -18.1% | 185.6 MHz | 119.8 MHz |
| ss_0p665v_105c | 51.3% | 12.7% | 311.5 MHz | 189.9 MHz |
| ff_0p735v_m40c | 40.6% | -36.2% | 103.5 MHz | 66.1 MHz |

The estimated-load figures come from the whole CI run at commit 01d1128 and the doubled-load figures from `make wireload` on the same circuits. A negative overlap is a gap between the fine ranges of two adjacent bands, so some frequencies in 2.8 to 3.6 GHz could not be reached.

## Cause

An off switch leaves its local net in series with its capacitor, and the slice is sized around that divider. A fine unit of 0.1065 fF on a 0.172 fF net (0.15 fF of wire and two fins of junction) steps the node by Cf^2 / (Cf + Cnet) = 0.0406 fF. At 0.3 fF of wire the same unit steps it by 0.0265 fF, 35% less, which is the span's loss in the table. The coarse bits are far larger than their nets, so their steps move by only about one net's worth, and the fine span no longer covers a band step.

## Fix

Each fine unit is now a 3-fin NMOS capacitor whose gate sits on the ring node and whose source and drain are driven by the unit's driver, so no net of the unit floats (see the note "DCO fine unit as a switched MOS capacitor"). With `wire_cap` doubled its step at 3.2 GHz moved by -0.13, -0.26 and -0.01% at tt, ss and ff, and the least overlap held 45.9, 41.5 and 61.9% (schematic, dco bench with `--at wire_cap=3e-16`). The project's row `fine_step_wire` holds the step's move within 5%. The model, loop, quadrature and power benches have not yet been rerun with the new unit, and the loop's fitted gain changes with it.

## Effect on the loop

With the doubled loads the transistor loop still locked at tt and ss (26 cycles held at each, spur -48.2 and -43.2 dBc). At ff the fit put 3.2 GHz at band 48, 1.2 fine units above the bottom of its 66 MHz span, and the phase step of +10 codes drove the fine word into the rail. The code stayed 6 to 10 above TDCos for all 55 cycles (hold_cycles 0), and the model, run from the same fit, read the same. These runs are `make wireload` on commit 87709ac's circuits (schematic).
