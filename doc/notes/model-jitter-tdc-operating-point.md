# TDC switching-noise deck finds no operating point at tt

The switching-noise runs bias the TDC's two input gates (`xtdc.early_b` and `xtdc.tap_in`) from a DC sweep of `early`, with `late` held low and the whole TDC in the deck. At ss the sweep converged and gave 5.7e6 and 4.0e6 V²/s. At tt the first point of the sweep (`early` at 0.175 V) failed ("Transient op failed, timestep too small", trouble with node `xtdc.early_b`), so the model bench stopped there. The TDC bench met the same failure at tt and ff, as the TDC bench's operating-point note records, and fixed it with a supply ramp and `uic`, which a DC sweep and `.noise` cannot use.

None of these changed the result at tt, and each attempt cost about 90 s of CPU: a literal 0.7 V supply in place of `{vdd}`, `.nodeset` on every chain tap and the Late clocks, `.option rshunt=1e12`, `.option noopiter`, and a sweep that starts from the high side (`early` at 0.525 V).

## Fix

The switching-noise deck now holds only the TDC's input gates, the hold stack and the first stage they drive (`tdc_input_cut` in `jujube/switching_noise.py`, cut from the corner's own cell netlist), so no latch is in the operating point. At ff a cold start next to the crossing still sent the NOR's output to 1e25 V, and the resampler's clock node stalled with D high. The fine sweeps therefore start where the coarse sweep starts (0.25 vdd), and the resampler deck holds D low. The three corners then ran in about 14 s each (tt, ss and ff, schematic), with the slow corner's per-edge figures unchanged to 1% (TDC 340.9 fs, resampler 189.6 fs against 188.3 fs).
