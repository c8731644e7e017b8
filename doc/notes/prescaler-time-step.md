# Prescaler bench: time step too small at a source corner

## Failure

After the 1.2 GHz source was given the same 12.5 ps edges as the 10 GHz source, the prescaler bench stopped at 7.9 ns at tt_0p70v_25c with `Timestep too small; time = 7.9e-09, timestep = 1.25e-24`. The node named in the message changed from run to run (the enable and oscillator sources). Slower 1.2 GHz edges (15 ps and 40 ps), a start without `uic`, `reltol=1e-4` and a 0.5 ps print step all failed the same way. ngspice still ran the control block after the abort, so the deck printed figures from a 7.9 ns run.

## Cause

With a largest step of exactly 1 ps, the simulator's time comes within one rounding unit of a corner of the 10 GHz source, which lies on a 12.5 ps grid. The step that it then takes to reach the breakpoint is 1.25e-24 s, and the run is aborted.

## Fix

You set the largest step to 0.9 ps (`tran 1p 50n 0 0.9p uic`), so that the step does not walk onto the source grid. The figures are still taken on a 1 ps grid by `linearize`. The control block also divides every figure by a flag that is 1 only when the transient reached 50 ns, so a run that stops early gives an ngspice error and no figures instead of wrong ones. A 3 ns run of the deck at tt_0p70v_25c printed only `mosfets` and the divide errors.

The deck now runs two transients, to 6.05 ns at 0.9 ps and to 22 ns at 2.3 ps, each with its own end flag, for the reasons in `doc/notes/prescaler-bench-time.md`. Neither step divides a spacing between source corners.
