# DCO sizing for the quadrature row

The ring stages were widened to bring the quadrature error under the specification's 5 degrees at 3 sigma. With 8-fin main inverters the quadrature bench read 5.19, 5.41 and 4.70 degrees at the typical, slow and fast corners, and the main inverters alone set most of it (see the note on quadrature error from ring stage mismatch). Every ring stage device now has twice its fins, which cuts their threshold offsets by the square root of 2. The banks and their drivers were doubled with them, so the bands stay where the 8-fin ring had them.

## Sizes

| device | before | after | reason |
|---|---|---|---|
| main inverters (`Nmn1`, `Nmp1`, `Nmn2`, `Nmp2`) | 8 fins | 16 fins | quadrature row |
| keepers (`Nkn1`, `Nkp1`, `Nkn2`, `Nkp2`) | 4 fins | 8 fins | half the main drive, as before |
| coarse switches `Nb0` to `Nb5` | 1, 1, 2, 4, 8, 16 fins | 2, 2, 4, 8, 16, 32 fins | same RC against the doubled capacitors |
| coarse capacitors `Cb0` to `Cb5` | 0.4594 to 11.2013 fF | 0.8227, 1.5149, 2.9029, 5.6706, 11.2013, 22.2601 fF | 2^k units of 0.68 fF |
| fine switches `Nf0` to `Nf31` | 1 fin | 2 fins | same RC |
| fine capacitors `Cf0` to `Cf31` | 0.0683 fF | 0.1065 fF | step of 0.0406 fF, twice the old one |
| floor `Cfix` | 2.6 fF | 7.6 fF | see below |
| fine and low band drivers | `dco_driver2`, 2 fins | `dco_driver4`, 4 fins | twice the gate load |
| band 4 and 5 drivers | `dco_driver4`, 4 fins | `dco_driver8`, 8 fins | twice the gate load |

The MOSFET count is unchanged at 412 in the dco and 520 in the quadrature bench's clock top. The drivers were renamed after their new fin counts. No other file names them.

Each coarse capacitor gives an on/off step of exactly 2^k units counting the off-state local net, so Cb = (s + sqrt(s² + 4 s Cnet)) / 2 for a step s, with Cnet = `wire_cap` + 0.0113 fF a fin. The junction figure is the one that the previous capacitors encode (0.01124 to 0.01133 fF a fin back-solved from the six values), which the slice comment had rounded to 0.011. Because the wire load does not double, the new bits 1 to 4 equal the old bits 2 to 5, and only bit 0 and bit 5 are new values.

The floor capacitor was doubled to 5.2 fF first. That left band 0 over 10 GHz and the lowest frequency within 1% of the band_low row at the fast corner, because the clock buffer's input and the wire loads on the ring node do not double (see the note on the doubled bank floor). At 7.6 fF the floor adds back about 3.5 units, and every corner's band ends sit within 5% of the 8-fin ring's.

## Results

All figures below are from the schematic. The "before" figures are the 8-fin ring's, from earlier runs of the same commands, and were not rerun here.

| corner | fmin (GHz) | fmax (GHz) | least overlap in 2.8 to 3.6 GHz | widest fine span in 2.8 to 3.6 GHz | band and fine nearest 3.2 GHz |
|---|---|---|---|---|---|
| tt_0p70v_25c, before | 1.628 | 5.898 | 41.4% | 190.3 MHz | 21, 14 |
| tt_0p70v_25c, after | 1.638 | 6.040 | 47.3% (15/16) | 185.6 MHz | 22, 8 |
| ss_0p665v_105c, before | 1.020 | 3.946 | 51.7% | 304.7 MHz | |
| ss_0p665v_105c, after | 1.023 | 3.984 | 51.3% (10/11) | 311.5 MHz | 5, 17 |
| ff_0p735v_m40c, before | 2.629 | 8.744 | 35.0% | 102.3 MHz | |
| ff_0p735v_m40c, after | 2.659 | 9.107 | 40.6% (47/48) | 103.5 MHz | 49, 13 |

Over all 64 bands the least overlap is 45.8% (31/32), 50.3% (62/63) and 37.6% (31/32) at the typical, slow and fast corners, and no band reverses. The fine step next to 3.2 GHz is 4.42, 7.69 and 2.49 MHz.

| corner | error_3sigma_deg before | error_3sigma_deg after | rise mean, sigma (deg) | fall mean, sigma (deg) | without mismatch, rise and fall (deg) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 5.19 | 4.09 | +0.08, 1.12 | -0.33, 1.25 | -0.001, +0.001 |
| ss_0p665v_105c | 5.41 | 4.23 | +0.09, 1.18 | -0.35, 1.29 | -0.002, -0.0002 |
| ff_0p735v_m40c | 4.70 | 3.69 | +0.07, 1.01 | -0.29, 1.13 | +0.019, -0.022 |

The typical corner reads 4.09 degrees against the 4.06 degrees that scaling the stage offsets alone had predicted, so the wider devices' edges add nothing measurable. The slow corner reads 3% above the typical corner, as before, and leaves 0.77 degree of margin, which is about 1.5 times the figure's sampling uncertainty with 40 seeds. Note that the bench's offset check still lists its probed ring and bank devices at their old fin counts (8 and 1), so it printed an rms of 0.882 of the stated sigma where the drawn offsets are right. The error figures do not depend on that list.

The ring draws 671.6 uA at band 22, fine 9 (3.197 GHz, typical corner), against 335.6 uA for the 8-fin ring at band 21, fine 14 (3.201 GHz), so the IP's power rises by 0.235 mW. The eight clock buffers draw 632 uA in both runs. Both figures come from one `ring_deck` run each of 2.7 ns at a 2 ps step on the typical corner's signoff header and cell netlist, started by hand outside signoff, with the current averaged over whole periods of ph0 after its first rising edge. The 8-fin figure matches the 336 uA that the power bench reported for the ring.

## Fine step spread over corners

The fine step follows C² / (C + Cnet) with the unit capacitor scaling with `cap_scale` and the net not. For the new unit C / Cnet is 0.62 instead of 0.42, so the step moves with `cap_scale` to the power 1.62 instead of 1.70. At `cap_scale` 0.9 and 1.1 the fine span is 1.80 and 2.02 coarse steps (1.78 and 2.03 before), and the least overlap that the capacitors alone predict at the fast corner rises from 36.0% to 39.8%. The runs agree: the fast corner's least overlap in the window went from 35.0% to 40.6%, and the slow corner's fine step stays under 8 MHz.

## Runs

Every run was made with `JUJUBE_JOBS=1` on a shared machine, so wall times are longer than on a quiet one.

| run | command | CPU minutes of ngspice | wall time |
|---|---|---|---|
| dco, tt | `signoff sim signoff/jujube_strobe.toml dco --corner tt_0p70v_25c` | 16.4 | 1,085 s |
| dco, ss | `signoff sim signoff/jujube_strobe.toml dco --corner ss_0p665v_105c` | 23.8 | 1,532 s |
| dco, ff | `signoff sim signoff/jujube_strobe.toml dco --corner ff_0p735v_m40c` | 11.5 | 790 s |
| quadrature, tt | `signoff sim signoff/jujube_strobe.toml quadrature --corner tt_0p70v_25c` | 5.9 | 364 s |
| quadrature, ss | `signoff sim signoff/jujube_strobe.toml quadrature --corner ss_0p665v_105c` | 5.5 | 333 s |
| quadrature, ff | `signoff sim signoff/jujube_strobe.toml quadrature --corner ff_0p735v_m40c` | 6.0 | 372 s |

The loop, model, power and ring noise benches were not rerun with the new ring. The loop's preset codes, the model's fitted band table and the power bench's total will move with it, so rerun them before you rely on their figures.
