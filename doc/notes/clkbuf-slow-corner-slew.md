# Clock buffer edges at the slow corner

The first cut of the clock buffer was two inverters, 4 fins into 16 fins, with equal NMOS and PMOS fins. At the typical corner its output already rose in 24.4 ps, and at the slow corner it rose in 40.6 ps and fell in 30.7 ps (20-80%, bench `clkbuf` with 6 fF on the ring node at the time, `signoff sim signoff/jujube_strobe.toml clkbuf --corner ss_0p665v_105c`, transistors, schematic). The output stage was too weak for 20.5 fF, and the PMOS loses more drive than the NMOS at 105 C, so the rising edge was the worse one.

A two-inverter buffer large enough to meet the target needed 6 and 7 fins into 36 and 44 fins (17.8 ps rising at the slow corner). That leaves the first stage with a fanout of more than six. The fix is a chain of four inverters tapered by 1.5 to 2 a stage:

| stage | NMOS fins | PMOS fins |
|---|---|---|
| 1 | 8 | 10 |
| 2 | 12 | 18 |
| 3 | 24 | 32 |
| 4 | 40 | 56 |

The extra PMOS fins go on stages 2 and 4, which pull the output high, and balance rise against fall delay at the slow corner. With this chain the same bench gives 12.3 ps rising and 12.6 ps falling at the slow corner. The input stage is larger than the taper alone would need, for the reason in `clkbuf-input-mismatch.md`.
