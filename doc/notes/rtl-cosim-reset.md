# Co-simulation: reset lost at time zero

The loop logic runs inside ngspice through the XSPICE `d_cosim` model with Icarus (`ivlng`). Its flops have an asynchronous active-low reset, `rst_n`, which the deck holds low for the first 0.5 ns.

## Failure

In the first run through `d_cosim` every register of the core stayed unknown. The cycle log showed the right TDC count but the fine word, the unit count, the gear and the band were `x`, and the bank outputs sat at 0.

## Cause

The ivlng module sets every input to 0 when the simulation starts, before any process waits on an edge. The reset therefore never produced a falling edge that the flops could see, and the later rising edge of `rst_n` only released a reset that had never been applied.

## Fix

The wrapper `rtl/cosim/cosim_top.sv` drives its own reset low at time zero and releases it after 1 ps, and combines it with `rst_n`, so the preset is loaded from the start. The core itself is unchanged. Note that the bank outputs of `d_cosim` still read 0 until its output delay (20 ps) has passed, so a deck should not rely on the bank codes in the first few tens of picoseconds. The test `test_logic_runs_inside_ngspice` checks the preset band and fine code at 0.1 ns.
