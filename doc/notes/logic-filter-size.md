# Loop filter too large for the flow's time

The pipelined loop filter met timing, but the logic took about 17 minutes and 44 CPU minutes through the stock flow, most of it in detailed routing, against the 8 minutes that CI can give it twice.

## What was seen

With each module mapped on its own (synthesis only, hierarchy kept, slow corner), the logic had 8,496 cells and the loop filter 5,269 of them:

| part of the filter | cells |
|---|---|
| five 29-bit, 16-position shifters, two 17-bit, 8-position shifters, clamps and registers | 2,617 |
| two 29-bit and five 17-bit Kogge-Stone adders | 2,043 |
| seven 29-bit carry-save rows | 609 |

Two of the wide shifters, one wide adder, one clamp and four carry-save rows served only the hand-off of the proportional term to the integrator at a gear shift. The top also negated the `band_step` register through an 18-bit prefix adder of 242 cells. The whole flow bench on this logic routed 7,137 cells in 1,052 s of wall time and 44 CPU minutes (run trial15 of flow-run-time.md).

## Cause

The filter was written as an integrator plus a proportional term. A bumpless gear shift then needs both gears' proportional terms at once, and the integrator and the output each need their own sum and clamp. The shifters were one-hot AND-OR selects, about 400 cells each, and every adder was a Kogge-Stone tree with a kept propagate at every bit of every level.

## Fix

- The filter is written in velocity form. One accumulator holds the output and takes, on each edge, the integral step of two edges back, the present gear's proportional gain times the change of the error, and the band step. The change is the second IIR stage's registered step plus one, and each proportional term rounds its shift up, so the one is carried into the carry-save rows. Away from the rails the word equals the integrator plus proportional term of before on every edge (`tests/test_model_logic.py::test_accumulator_is_integrator_plus_proportional_term`), so the loop's transfer and gains are unchanged.
- The shifters shift in stages of 1, 2, 4 and 8. The proportional shifts of the gear that the next edge brings are registered, so no decode of the gear lies on the output's path.
- `prefix_adder` builds a Brent-Kung tree, with a kept propagate only at its combining nodes. The accumulator's adder and the modulator's fraction adder, which lie in series on the longest path, keep a Kogge-Stone tree.
- The band step up enters the filter inverted, with the completing one carried in, so the negating adder is gone.

The logic now has 5,785 cells with hierarchy kept (synthesis only, slow corner) and 4,840 in the synthesis of run trial17 of flow-run-time.md (7,000 in run trial15). In that run the flow bench routed 5,839 cells with no violation and met every slack row on the routed, extracted layout, in 745 s of wall time and 31.1 CPU minutes. The transistor loop at the typical corner gave the same figures as the whole CI run at commit 006596d: hold_cycles 23, spur -46.37 dBc and model_error_pct 4.1 (`signoff sim signoff/jujube_strobe.toml loop --corner tt_0p70v_25c`, schematic). The logic bench passed all 25 cases.

## Failure on the way

The first cut used Brent-Kung trees everywhere and decoded the gear's shifts in the output's path. The clock tree step's repair started from -268 ps of setup slack at the slow corner, on the path from `filter.gear` through the shift decode, the shifters, three carry-save rows, the accumulator's adder, the clamp and the modulator's adder into `modulator.thermometer[23]`, and it stopped the flow (`ODB-0373`, a repair buffer on a kept adder carry). With the shifts registered the same path still missed by 205 ps after placement (OpenSTA on the placed layout with placement parasitics and the derate). Keeping Kogge-Stone trees on the two adders of that path left it 124 ps of slack.
