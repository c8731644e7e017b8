# Switching-point noise needs a bias off vdd/2

The switching-noise runs bias each gate of the reference path from a swept DC input until its output sits at a chosen level, then run `.noise` there. With the level at exactly vdd/2 the TDC's third node (`tap0`) failed its operating point at the slow corner ("Transient op failed, timestep too small", trouble with node `xtdc.early_b`). Every stage after it then sat near its own switching point, and the 33 stages of gain left Newton nowhere to settle. The same deck also took 129 s of CPU for three nodes, mostly in the sweeps that refine the bias through that chain.

## Fix

Nodes are biased at 0.4 vdd, so the stages after them fall to a rail. At the TDC's input inverter the noise rate moved by under 1% between 0.5 and 0.4 vdd (3.98e6 and 3.96e6 V²/s at ss), so the figure does not depend on the choice. The TDC is biased only at its two input gates, and the chain's stages take the noise rate of `tap_in`, the input inverter that carries a tap's trim. The Early replica's deck leaves the TDC off its output, because the whole TDC made every operating point slow (380 s for two nodes). Its slopes still come from the transient with the TDC in place.

The clock buffer's output stage could not be biased from the buffer's input at all. After three refining sweeps the sweep put `clk0` at 0.266 V while a fresh operating point at the same input put it at 0.527 V, because four stages of gain exceed what the solver's tolerances resolve. Tighter tolerances (`reltol=1e-6`, `vntol=1e-10`) did not help and cost 200 s. The output stage takes the third stage's noise rate, which drives half the capacitance with half the current, so the estimate errs high.
