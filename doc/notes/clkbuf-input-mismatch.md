# Clock buffer delay spread from threshold mismatch

A four-inverter chain with a 4- and 5-fin input stage met the edge target with the smallest input capacitance, 0.44 fF at the slow corner. Its delay spread from threshold mismatch was too large for the quadrature budget, though. Over 30 fixed seeds at the slow corner, with `delvtrand` on every device at 15 mV for 2 fins scaled by the square root of 2 over the fin count, its rising delay had a sigma of 1.04 ps. That is 1.2 degrees at 3.2 GHz from one buffer, and the quadrature error takes the difference of two buffers on top of the ring's own share. These runs used a scratch copy of bench `clkbuf` with the seeded offsets written into the cell (transistors, schematic).

The input stage sets most of the spread. The ring's edge is slow (38 ps 20-80% at the slow corner in the bench), so any shift of the switching threshold becomes a shift in time. The buffer now has an 8- and 10-fin input stage, which costs an input capacitance of 0.88 to 1.14 fF over the corners.

| chain (NMOS and PMOS fins by stage) | cin_ff at ss | rise sigma at ss | fall sigma at ss |
|---|---|---|---|
| 4 and 5, 8 and 10, 16 and 20, 32 and 40 | 0.44 | 1.04 ps | 0.85 ps |
| 6 and 8, 12 and 18, 24 and 32, 40 and 56 | 0.68 | 0.87 ps | 0.67 ps |
| 8 and 10, 12 and 18, 24 and 32, 40 and 56 (chosen) | 0.88 | 0.73 ps | 0.60 ps |
| 10 and 12, 16 and 22, 32 and 44, 48 and 64 | 1.07 | 0.66 ps | 0.54 ps |

The chosen chain gives 0.46 ps rising and 0.40 ps falling at the typical corner, and 0.29 ps and 0.27 ps at the fast corner. With 30 samples each sigma is known to about 13%. Halving the spread again would take about four times the input fins, so a tighter quadrature figure is better sought from faster ring edges than from a larger buffer.
