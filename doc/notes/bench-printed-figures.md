# A fixed device count and an unread noise abort

## Failure

Two small defects let a bench print what no run had shown.

- The refbuf deck printed `mosfets = 4` from a `let` line typed into the deck, so a change to `circuits/refbuf.sp` would have left the figure standing.
- `jujube/spice.py` did not fail a run whose log holds "noise simulation(s) aborted". ngspice goes on with the control block after an aborted noise analysis and can still print figures; a deck that ends in `quit 0` then exits 0. Only `jujube/ring_noise.py` looked for the text itself, and the other noise runs (`jujube/switching_noise.py`) did not.

## Fix

The refbuf deck counts the devices of the netlist that signoff writes beside it (`grep -c ^N cells.spice`), as the prescaler deck does, and prints 4 (`signoff sim ... refbuf`, 2026-12-22, schematic). The text is now one of `spice.FAILURE_TEXT`, so every run through `spice.run_deck` fails on it. `tests/test_spice.py` runs an aborted noise deck that quits with code 0 and must fail on the text, the same deck without `quit`, which exits 1, and a good noise run of a divider whose output noise must read sqrt(4kT 750 Ohm) within 1%.
