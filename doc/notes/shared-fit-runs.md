# Fits copied between benches

## Failure

The loop, power and model benches each fit the ring and the phase detector at their corner, and several of those decks are the same: the five phase detector fit points of `jujube/phase_detector.py` in the loop and model benches at every corner, and the whole ring and phase detector fit of the loop bench at tt_0p70v_25c in the power bench. To save the CPU of running them twice, commit 996bf88 let `make signoff` set `JUJUBE_DECK_CACHE`, and `spice.run_deck` then copied a finished run out of `build/deck_cache` where another bench had already run a deck with the same text, the same reachable subcircuits and the same folder files. The whole CI run at commit 3532228 took the power bench's fit entirely from the loop bench's folder.

The key was careful, but a sign-off figure must come from the bench that prints it. Through a shared folder a fault, a changed deck or a stale run of one bench can reach another bench's figures, and the benches of this project share no results and write no cache.

## Fix

The cache, its key and lock code, its `cache` argument, its tests and the Makefile's `build/deck_cache` are gone. Every bench runs every deck that its figures need in its own run folder.

The CPU went back into the benches' own decks, and was partly won back by doing less work in the power bench, which now integrates two locked reference periods after one settling period, where it took four after two. Every reference period of that run drew within 0.1% of the others on vdda (`doc/notes/power-first-edge.md`), and the start-up of the blocks that start from 0 V is over within the first period. Two single runs of the power bench at tt_0p70v_25c without the cache (`make bench BLOCK=power`, 2026-12-22, schematic, on a machine shared with one other job) gave 1.2569 mW in 5.26 CPU minutes with four periods after two, and 1.2570 mW in 3.54 CPU minutes with two after one, the locked run taking 80 s instead of 164 s. The ring's share moved by 0.05%. A start of the phase detector decks at 0.35 ns instead of 0.6 ns, which would have cut each fit point by about a quarter, was tried on the five fit points and three wrap probes at every corner (private runs on 2026-12-22, schematic). It read the same codes at tt and ff, but at ss it moved one fit code from 9 to 10 and two wrap probes from codes 25 and 21 to 32, so the decks keep their 0.6 ns start.
