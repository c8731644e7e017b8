# No operating point for the closed-loop deck

## Failure

The phase-detector deck and the closed-loop deck stopped before the transient with "Transient op failed, timestep too small" after gmin and source stepping failed (typical corner, schematic).

## Cause

The TDC's dynamic latches and the dco's off bank switches leave nets held only by leakage, as the block notes on the TDC, the dco and the prescaler also found. The solver has no usable conductance on them.

## Fix

Both decks start with `uic`. The ring nodes are set by `.ic` from a short run of the dco, and every other net starts at 0 V and settles within about 100 ps, well before the first reference edge at about 0.7 ns.
