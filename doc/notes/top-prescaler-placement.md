# Analog top without a prescaler

## Failure

`jujube_strobe_analog` placed the reference path, the ring and its eight buffers, but no prescaler, and neither `presc_en` nor a count clock was a port of the top. The logic's `count_clk` input had no driver in the IP, and the co-simulation wrapper tied it low, so every count window of a start from reset would read zero and the search could not find a band. The lock times of the model bench came from the model's ideal divide-by-8, which the IP did not have.

No bench showed it. The transistor loop starts in preset mode, which never reads the count clock, the prescaler bench runs the block alone, and the power bench added the prescaler's share from a run of its own. When the bench `top_count` and `tests/test_top.py` were first added, on the top without a prescaler, `signoff sim` of `top_count` at tt_0p70v_25c ended with "the analog top has no presc_en, count_clk port" and every one of its rows was left without a value, and the test failed with "the analog top has no presc_en port".

## Fix

The top places the prescaler, with `presc_en` and `count_clk` as its ports, and the wrapper (`rtl/cosim/cosim_top.sv`, `jujube/cosim.py`) passes both between the logic and the analog top. The prescaler is clocked by the buffer of ph4 rather than by a ring node, because its clock input (about ten fins of gate) is as large as a clock buffer's, and on a ring node it would load one phase twice. Behind the buffer it adds about 1 fF to that buffer's 20 fF. In a ring run at band 21, fine 16 at tt with and without the prescaler on the ph4 buffer's output, the frequency moved by 0.1 kHz (3.2 GHz) and no phase spacing moved by more than 0.00001 degree (dco bench deck, 1 ps step, schematic, run outside CI). The dco bench's decks therefore carry no prescaler. `tests/test_top.py` checks that every ring node carries one buffer input and nothing else.

## Runs

These runs were made on the working tree of commit 862c659, one bench at one corner with `signoff sim` (schematic):

| run | tt_0p70v_25c | ss_0p665v_105c | ff_0p735v_m40c |
|---|---|---|---|
| `top_count`, ring at band 32, fine 16 and at band 0, fine 0 | 2.566 and 6.010 GHz | 1.650 and 4.031 GHz | 4.002 and 8.896 GHz |
| `top_count`, input edges per count edge, missing counts, gate errors, runts | 8, 0, 0, 0 | 8, 0, 0, 0 | 8, 0, 0, 0 |
| `top_count`, input edges to the first gated edge | 1 | 1 | 1 |
| `top_count`, CPU minutes | 3.76 | 3.29 | 4.08 |
| loop: held cycles, spur, model error, MOSFETs | 24, -46.67 dBc, 6.0%, 964 | | |
| quadrature, 3 sigma over 40 seeds, systematic rise and fall | | 4.204 deg, +0.001 and -0.003 deg | |
| power of the whole IP, prescaler gated | 1.3314 mW, 2 nW | | |

The loop and power figures are the same as before the fix. The quadrature figure moved from 4.202 to 4.204 degrees with the prescaler's 69 devices in the bench, each with a threshold offset of its own. The count windows hold presc_en for 3 and 2 reference periods where the band search holds it for 32, and count edges are judged from the first reference edge, because with `uic` the count clock and the gate pulse once while the supply settles. At ff, band 0, fine 0 (8.9 GHz) the same deck at a 2 ps step read the same ratios and count edges as at the bench's 3 ps.

In the whole `.ci/run` of commit 862c659 (schematic) every `top_count` row was met at every corner with the same figures, the loop held 24, 23 and 23 cycles with spurs of -46.67, -43.28 and -50.09 dBc at tt, ss and ff (-50.26 dBc at ff before), quadrature read 4.016, 4.204 and 3.605 degrees, the whole IP 1.3314 mW at tt, and the bench `top_count` took 11.9 CPU minutes over the three corners. `make wireload` and `make crossings` have not been rerun on this top (pending `top_count_sweeps`).
