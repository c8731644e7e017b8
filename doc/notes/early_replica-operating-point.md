# Early replica bench without an operating point

The early_replica bench deck holds the resampler, the replica and the TDC. Its operating point failed at tt_0p70v_25c and ff_0p735v_m40c ("Transient op failed, timestep too small", trouble with node `ck`, every node nan). At ff the TDC alone, with `early` and `late` held low by sources, failed the same way. At tt the resampler and the TDC converged apart and failed together.

## Cause

The TDC's latches hold their state through clocked stacks whose middle nodes float when both devices are off. Whether the solver settles them depends on the state that it guesses for Late, and at -40 C the off-state currents are far below gmin. Setting `.ic v(late)=0` fixed tt but not ff.

## Fix

The bench ramps the supply from zero in 50 ps and starts the transient with `uic`, as the TDC bench does. The clock runs for three periods with the reference low, so the resampler has cleared Late before the reference edge at 1 ns. The bench ignores any Late edge that comes before the reference edge. The resampler bench, which now loads the resampler with the TDC, starts the same way.
