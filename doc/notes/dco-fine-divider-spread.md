# DCO fine span against the coarse step over corners

Each fine unit is a 0.1065 fF capacitor in series with its 2-fin switch's local net, which holds the 0.15 fF `wire_cap` and about 0.023 fF of junction. Switching the unit moves the ring node by the divider's step, about C² / (C + Cnet), or 0.0406 fF at the typical corner. A coarse LSB is 0.68 fF, so the fine span is 1.9 LSB and adjacent fine spans should overlap by about 47%.

The ideal capacitors follow `cap_scale`, but `wire_cap` and the junction do not. The fine step therefore moves as `cap_scale` to the power 1 + Cnet / (C + Cnet), or 1.62, while a coarse step, whose capacitor is large against its net, moves nearly in proportion. The fine span then shrinks against the band spacing at the fast corner and grows at the slow corner. Before the ring was widened the unit was 0.0683 fF on a 1-fin switch, with an exponent of 1.70. The wider unit narrows the spread a little, since its net does not double with it.

The corner runs show it (schematic, `signoff sim signoff/jujube_strobe.toml dco --corner ...`, with the 16-fin ring).

| corner | least overlap, all bands | least overlap, bands in 2.8 to 3.6 GHz | fine span at 3.2 GHz | fine step at 3.2 GHz |
|---|---|---|---|---|
| tt_0p70v_25c | 45.8% (31/32) | 47.3% | 141.3 MHz | 4.42 MHz |
| ss_0p665v_105c | 50.3% (62/63) | 51.3% | 245.7 MHz | 7.69 MHz |
| ff_0p735v_m40c | 37.6% (31/32) | 40.6% | 79.7 MHz | 2.49 MHz |

With the 8-fin ring the same columns read 40.4%, 41.4%, 142.6 MHz and 4.46 MHz at the typical corner, 48.7%, 51.7%, 242.4 MHz and 7.58 MHz at the slow corner, and 28.2%, 35.0%, 78.5 MHz and 2.46 MHz at the fast corner.

Every figure meets its row (at least 25% overlap, at most 360 MHz span), and the fast corner now sits at the 40% design overlap inside the window. The slow corner's fine step still sits near 8 MHz, so a larger fine unit would push it past that. To narrow the spread further, make the fine unit's local net mostly a scaled capacitor (so the divider follows `cap_scale`) and raise the unit capacitor to keep the step. That adds to the bank's floor, so check the lowest frequency at the fast corner (2.66 GHz against the plan's 2.70 GHz) when you do it.
