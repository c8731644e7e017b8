# DCO start-up from an operating point

The first dco runs solved an operating point before the transient, with only the eight ring nodes set by `.ic`. At band 0, fine 0 every bank switch is off, and each off switch leaves its local net held only by the PMOS's leakage. The solver reported a singular matrix on those nets, fell back to gmin stepping, and spent 80 s of a 86 s run on the operating point (typical corner, schematic). The same code then read 6.33 GHz, against 5.90 GHz from a run started with `uic` (1 ps step, typical corner, schematic).

A floating net only settles through leakage, over microseconds, so no short run reaches its true level. With `uic` the nets start at 0 V, the drivers come up within a few picoseconds, and the period holds at 169.54 ps from the first cycle. A run with every floating net preset to vdda drifts from 169.0 ps toward the same value, 169.48 ps after 3 ns.

The fix is in `ring_deck`. It starts every run with `uic` from a running snapshot of the ring (ph2 to ph5 high, the others low), which also keeps the ring out of its common-mode and latched states. If you preset the loop deck from a short run, save the bank's local nets with the ring nodes.
