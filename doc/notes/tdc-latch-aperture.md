# TDC latches left partial levels and bubbles

The first TDC latch was a two-stage single-phase latch with clocked PMOS on every tap, six devices on rising taps and eight on falling taps. In `signoff sim signoff/jujube_strobe.toml tdc --corner tt_0p70v_25c` (schematic) its sweep showed bubbles such as `11111111111111101000`, and outputs were read at mid-rail levels.

## Cause

On a rising tap the clocked PMOS stack of the second stage had to pull the output port past half the supply before Late closed it. An output caught halfway held that partial level for the whole hold time (up to 0.6 V against 0.7 V), so the logic would have read a mid-rail input. Falling taps decided in their first stage, so odd and even taps sampled at different moments and bubbles appeared.

## Fix

A falling tap now gets a latch with clocked PMOS and a rising tap one with clocked NMOS. In both, the tap's own move decides the first stage through its clocked stack, and the second stage's unclocked device finishes the swing after the clock closes. The latch clocks come from two nets, `clock_b` for odd taps and `clock` for even taps, from the same two inverters as before. After the change every sampled output was within 70 mV of a rail in the bench runs at ss and ff of the final circuit and at tt with a 0.2 fF trim, and no bubble appeared.

The latches still sample about two stages ahead of their clock edge (16.5 ps at tt). Both latch designs read codes 3, 13 and 23 when Late reached the latch clock 4.5, 14.5 and 24.5 stages after stage 0 switched, so this offset is not a fault of either design. The bench therefore places its 5, 15 and 25 stage runs past the fitted end of code 0. This offset is printed by the TDC bench as `setup_ps`, and the port delay at which code 0 ends is printed as `zero_code_delay_ps`. The Early replica must take that delay into account, as shown below.

| quantity | meaning |
|---|---|
| zero_code_delay_ps | Late port minus Early port at which the code leaves 0 |
| early_to_stage0_ps | Early port rising to stage 0 output falling |
| late_to_latch_ps | Late port rising to `clock` rising (even-tap latches) |
| late_to_latch_odd_ps | Late port rising to `clock_b` falling (odd-tap latches) |
| setup_ps | zero_code_delay_ps minus (early_to_stage0_ps minus late_to_latch_ps) |

For code 0 to end at the oscillator edge, the Early replica's delay must equal the resampler's clock-to-output minus `zero_code_delay_ps`.

## Results

Schematic, `signoff sim signoff/jujube_strobe.toml tdc --corner C` with the final circuit.

| corner | stage_ps | span_periods | code_5 | code_15 | code_25 | zero_code_delay_ps | setup_ps |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 7.61 | 0.779 | 5 | 15 | 25 | 21.6 | 16.5 |
| ss_0p665v_105c | 11.09 | 1.136 | 5 | 15 | 25 | 29.2 | 20.4 |
| ff_0p735v_m40c | 5.26 | 0.539 | 5 | 15 | 25 | 16.9 | 14.1 |
