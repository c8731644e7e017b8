# Prescaler bench: no operating point at the fast, cold corner

## Failure

The first prescaler bench started its transient from an operating point. At ff_0p735v_m40c ngspice could not find one: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and the run stopped with `Timestep too small; initial timepoint: trouble with node "in_low"`. The same deck converged at tt_0p70v_25c. Raising `itl1`, `gminsteps` and `srcsteps`, setting `rshunt=1e12` or `gmin=1e-10`, switching to KLU, and setting node values on the two nets that float between off devices (`gate_low`, `s4_up`) did not help.

## Cause

The deck holds two prescalers, each with several nets that sit between two off devices in reset, and at -40 C their subthreshold conductances are far below gmin. Even a bare chain of eight kit-sized inverters needs gmin stepping at this corner. With one prescaler in the deck the solve converged, and with the other one alone it failed, so the failure depends on the matrix order and not on a fault in the circuit.

## Fix

You start the bench's transient with `uic`. Every supply is an ideal source, so the rails are at `vdd` from the first step. With `en` low the prescaler is driven into its reset state within a few tens of picoseconds. No figure is taken before 1 ns, and the gated-off power window starts at 1.67 ns. Edges before 1 ns are ignored, because the enable driver starts at half supply and falls once before the run settles.
