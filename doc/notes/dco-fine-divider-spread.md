# DCO fine span against the coarse step over corners

Each fine unit is a 0.068 fF capacitor in series with its switch's local net, which holds the 0.15 fF `wire_cap` and about 0.011 fF of junction. Switching the unit moves the ring node by the divider's step, about C² / (C + Cnet), or 0.0203 fF at the typical corner. A coarse LSB is 0.34 fF, so the fine span is 1.9 LSB and adjacent fine spans should overlap by about 47%.

The ideal capacitors follow `cap_scale`, but `wire_cap` and the junction do not. The fine step therefore moves nearly as the square of `cap_scale`, while a coarse step, whose capacitor is large against its net, moves in proportion. The fine span then shrinks against the band spacing at the fast corner and grows at the slow corner. The corner runs show it (schematic, `signoff sim signoff/jujube_strobe.toml dco --corner ...`).

| corner | least overlap, all bands | least overlap, bands in 2.8 to 3.6 GHz | fine span at 3.2 GHz | fine step |
|---|---|---|---|---|
| tt_0p70v_25c | 40.4% (31/32) | 41.4% | 142.6 MHz | 4.46 MHz |
| ss_0p665v_105c | 48.7% (15/16) | 51.7% | 242.4 MHz | 7.58 MHz |
| ff_0p735v_m40c | 28.2% (31/32) | 35.0% | 78.5 MHz | 2.46 MHz |

Every figure meets its row (at least 25% overlap, at most 360 MHz span), but the fast corner falls short of the 40% design overlap, and the slow corner's fine step sits near its 8 MHz limit. A larger fine unit would raise the fast corner's overlap but push the slow corner's step past 8 MHz. To narrow the spread, make the fine unit's local net mostly a scaled capacitor (so the divider follows `cap_scale`) and raise the unit capacitor to keep the step. That adds to the bank's floor, so check the reach at the fast corner (2.63 GHz against 2.70 GHz) when you do it.
