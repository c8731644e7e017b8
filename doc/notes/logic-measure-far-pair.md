# A measure that moved the band left its far pair unmeasured

## Failure

The pair measure read the steps of the two pairs beside the band b that the frequency gear chose, and when the lock point lay more than half a pair's step from 16 units it loaded the integrator in the neighbour band instead. That neighbour's far pair, (b + 1, b + 2) after a move up, had not been measured, so the first locked band step that way was a relock. In the whole CI run at commit c2f0674 one of the two up-ramp starts of the model bench at ss locked in band 6 after a measure about band 5, and its step to band 7 dropped lock: 16 codes against the 3-code `band_step_code` row (model fitted to the schematic). Narrowing the move rule alone does not help, since any move leaves one pair unmeasured.

## Fix

A first measure that moves the band now measures again about the band it moved to, starting from the moved lock point, which the integrator takes meanwhile. The second measure never moves, so both pairs beside the band that locks are measured. A move is taken only for a lock point more than 10.5 units from 16 (half the largest pair step, 20.6 units), and the frequency gear keeps a band only with its word within 7 to 25 units and never steps back the way it last stepped, so moves are rare and a wide pair does not make it step back and forth.

The second measure costs about 200 cycles. With 32 readable differences a part it put the worst lock from reset at ff with a 350 MHz reference at 3.28 to 3.54 us against the 3 us row (model, twin, tests/cases parameters), so each part now takes 24 readable differences. With that, over 64 starts at each of 350, 400 and 450 MHz, the worst lock came to 2.18, 2.01 and 2.39 us at tt, ss and ff, with no lock falling within 1,000 cycles, and the locked band steps of the model bench stayed within 2, 1 and 1 codes (model, twin, tests/cases parameters, run outside CI). Over 31 references from 340 to 460 MHz with 16 starts each, every lock at every corner had both pairs beside its band measured, except the missing pair below band 0. The model bench at ss, fitted to the schematic in a local run, gave a band-step code error of 2 codes, a lock time of 2.02 us and a relock time of 0.82 us. The coarser drift sums widen the spread of the measured steps a little (see `pair_step_accuracy` in the pending list).

In the whole CI run at commit 827e78b (model fitted to the schematic) the locked band steps stayed within 2 codes at every corner, the worst lock from reset over 224 starts came to 2.18, 2.02 and 2.43 us at tt, ss and ff with no lock drop, and the worst relock to 0.92, 0.83 and 1.11 us.
