# Preset fraction from the band search was half a fine unit off

## Failure

The first transistor loop at the typical corner started from band 21, fine 14 + 0.692 and a phase step of +5 codes. The code stayed at +5 for 16 cycles and was still +4 after 29, so the run could not hold the window within 55 cycles.

## Cause

The band search measures two periods of 1.3 ns runs at a 1 ps step and interpolates over the whole fine span, which was about 0.5 of a fine unit (2.3 MHz) off at 3.2 GHz. The integral path needs about a hundred cycles to walk that far at a 5-code error, and the proportional path only cancelled the fraction that the modulator had not yet applied. A 2 ps step also moves the ring by 0.02%, another 0.15 unit.

## Fix

The bench now refines the preset with two 4 ns runs at the fine counts on either side of the target, at the loop's own 2 ps step, and interpolates between them. The typical corner then read 14.192 units instead of 14.692.
