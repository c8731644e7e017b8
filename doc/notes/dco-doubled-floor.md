# DCO floor after doubling the ring

When the ring stages went to 16 and 8 fins, the banks, the switches and the floor capacitor `Cfix` were doubled with them (`Cfix` at 5.2 fF). The dco bench's first runs then read these band ends (schematic, `signoff sim signoff/jujube_strobe.toml dco --corner ...`, stopped once the two end runs had printed).

| corner | band 0, fine 0 | band 63, fine 32 | 8-fin ring, same ends |
|---|---|---|---|
| tt_0p70v_25c | 7.121 GHz | 1.711 GHz | 5.898, 1.628 GHz |
| ss_0p665v_105c | 4.759 GHz | 1.069 GHz | 3.946, 1.020 GHz |
| ff_0p735v_m40c | 10.565 GHz | 2.774 GHz | 8.744, 2.629 GHz |

At the fast corner band 0 ran above 10 GHz, where the bench's 2 ps step gives fewer than 50 steps a cycle, and the lowest frequency was 2.774 GHz. That meets the band_low row of at most 2.8 GHz by less than 1% and misses the frequency plan's 2.70 GHz.

The cause is the part of each ring node that does not double: the clock buffer's input, the node's own `wire_cap`, and the `wire_cap` of every off switch's local net. Taking the period as linear in bank capacitance, the node's fixed capacitance at the fast corner fell from about 28 units of the old 0.34 fF LSB to 23 units of the new 0.68 fF LSB, so every band moved up and band 0 moved most.

The fix is a larger floor. `Cfix` is 7.6 fF, about 3.5 units above the doubled value, which puts the fast corner's ends at 9.107 and 2.659 GHz and keeps the slow corner's highest frequency at 3.984 GHz. If you change the ring's fixed loads (the clock buffer's input, or `wire_cap` in `make wireload`), check band 0 at the fast corner and the lowest frequency there again.
