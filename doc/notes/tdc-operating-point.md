# TDC bench operating point does not converge

The TDC bench deck, with the block, kit-like drivers on `early` and `late` and the capture loads, failed its operating point at tt and ff in ngspice ("Transient op failed, timestep too small", trouble with node `early`, every node voltage nan). The same deck converged at ss. Each driver alone converged, and so did the deck when one source was a literal 0.7 V in place of `{vdd}`, so the failure comes from Newton's path and not from the circuit.

## Fix

The bench skips the operating point. The supply ramps from 0 to `{vdd}` in 50 ps, the transient runs with `uic`, and the first reference edge comes 0.6 ns later, after the chain has settled at the slow corner. Every measurement starts after 0.3 ns. `option noopiter` fixed tt alone and `option klu` fixed only a plain operating point, so neither was kept for this purpose.
