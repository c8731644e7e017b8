# Filter path in half a reference period

The TDC word is captured on the falling edge of `ref_clk` (`captured_q`), and the bank codes are registered on the next rising edge. Everything between them runs in one half period of 1250 ps, less the 25 ps of duty-cycle uncertainty in the SDC: the ones count and code of `tdc_decode`, both IIR stages, the error, both proportional terms with their variable shifts, the five-operand integrator sum and its clamp, the output sum and its clamp, the hold and load multiplexers, and the DSM's fraction carry, unit count and thermometer. At the slow corner this chain does not fit, and the flow cannot repair it.

## What was seen

Bench flow, run with `signoff sim signoff/jujube_strobe.toml flow` on 2026-12-21 (commit b7f78a5 with the flow bench added), routed the logic with no violation and met hold, but missed setup at both corners:

| corner | worst setup slack | path |
|---|---|---|
| slow | -6.363 ns | `captured_q[0]` to `modulator.thermometer[13]` |
| fast | -2.444 ns | `captured_q[0]` to `modulator.thermometer[20]` |

The count crossing misses too, because `window_count` reaches the same chain through the sequencer's gear request and the filter's load: -1.751 ns against its one-period maximum delay at the slow corner, and +0.443 ns at the fast corner (same run). After placement the path was about 190 cells deep, and the timing repair of every stage ran for minutes with no gain.

The flow no longer repairs setup (see the note on flow run time). Without that repair and with placement driven by wire length, run clean1 (commit b7f78a5 with the flow bench, same command) missed setup by 7.487 ns at the slow corner and 2.999 ns at the fast corner, and still met hold at both.

Synthesis alone shows the same bound. The logic was mapped with Yosys and `abc -D 1000` on the slow Liberty and timed in OpenSTA with no wire load, from `captured_q` to the thermometer (synthesis only, not part of the bench):

| cells | adders | path after the capture |
|---|---|---|
| RVT | as mapped | 6.31 ns |
| RVT | Kogge-Stone (`+/choices/kogge-stone.v`) | 6.00 ns |
| SLVT | as mapped | 3.80 ns |

Neither faster adders nor the fastest threshold voltage close 1.2 ns.

## Cause

The loop latency of 1.5 reference cycles leaves the whole filter in the half period after the TDC read. The read cannot move earlier, because the word settles up to 657 ps after the rising edge and is held only 36 ps past the falling edge (the tdc bench's read window at the fast corner).

## Fix

This needs a change to the logic's timing architecture, not to the flow, and it has not been made. The filter has to be pipelined over at least three more register stages at the slow corner (about 6.3 ns of logic at under 2.5 ns a stage), which lengthens the loop latency, so the model, its phase margin and the co-simulation must follow. Two steps shorten the chain without changing any cycle: registering the ones count and the garbled flag on the falling edge straight from `tdc_q` (settled from 657 ps on), and computing the code-independent part of each IIR stage from registered state in the first half period. Together they save well under 1 ns. Until the filter is pipelined, the flow's two setup rows stay unmet.
