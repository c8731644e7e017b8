# Fits run twice in one sign-off run

## Failure

In the whole CI run at commit 200a6a9, 15 decks ran twice with the same text and the same subcircuits: the five phase detector fit points of `jujube/phase_detector.py` in both the model and the loop bench at every corner. The power bench's fit at tt_0p70v_25c (three band search runs, two fine ends, three refine runs and the five phase detector points) repeats the loop bench's at the same corner too, but its decks include a netlist that also holds the prescaler, so their text differs in a subcircuit that they never instantiate. The loop bench's fit took 147 to 169 CPU seconds a corner in that run, of which the phase detector points are about 70 s.

## Fix

`spice.run_deck` takes `cache=True` for decks that read nothing but their includes and their own folder. When `JUJUBE_DECK_CACHE` names a folder, such a run is keyed by a hash of its name and text with the include paths left out, the lines of each include that the deck can reach (the include's top-level lines and every subcircuit that the deck instantiates, followed down, without comments), and every file already in its run folder. The first bench to reach a key runs it and leaves a copy of its folder and ngspice's exit status under the key. A bench that reaches the same key later, or waits on its lock while the first runs, copies that folder instead, and its log is then checked as its own would be, so a run that failed fails again.

The ring runs of `dco.steady_frequency` (band search and fine ends), the loop bench's refine and preset runs and the phase detector points use it. `make signoff` empties `build/deck_cache` and sets the variable for the whole sign-off run, the planted faults included. A fault's patched cell changes the key of every deck that instantiates it, so a fault never reads a run of the unpatched design. Without the variable every bench runs its own fits, as before.

Tests in `tests/test_spice.py` check that a run whose netlist differs only in a comment and an unused subcircuit is copied with its output files, that a change to a used subcircuit or to an input file in the folder runs again, and that a failed run and a missing include fail.

## Result

The loop bench at ff_0p735v_m40c, run a second time with the cache of the first (`JUJUBE_DECK_CACHE=/tmp/lp2/cache signoff sim signoff/jujube_strobe.toml loop --corner ff_0p735v_m40c`, runs `lp2` and `lp3` of 2026-12-21, schematic), printed the same fit (band 49, fine 12 + 0.173 after refine) with `fit_cpu_s` 32 against 157. In the whole CI run at commit 3532228 the power bench's fit took 0.01 CPU minutes, every run of it copied from the loop bench at tt_0p70v_25c, and the loop bench's fit took 133, 121 and 72 CPU seconds at tt, ss and ff against 164, 147 and 169 in the run at commit 200a6a9, since each corner's phase detector points ran once for the loop and model benches together. The power bench took 4.2 CPU minutes against 7.6.
