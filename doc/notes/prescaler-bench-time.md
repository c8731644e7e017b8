# Prescaler bench run time

The prescaler bench (benches/prescaler/prescaler.sp) drives two instances of circuits/prescaler.sp, one from a 1.2 GHz input and one from a 10 GHz input, and opens and closes each enable once. It used to run one 50 ns transient at a fixed 0.9 ps maximum step, which took 3.1 to 3.8 CPU minutes a corner. It now runs two transients, the gated-off stretch to 6.05 ns at 0.9 ps and the whole stimulus to 22 ns at 2.3 ps, with the KLU solver. Every count is the same at every corner, the gated-off power figures moved by at most 0.9%, and the counting power by at most 0.4%. The CPU fell by 62% at tt, 71% at ss and 62% at ff, and the bench's CPU over the three corners from 10.3 to 3.6 minutes.

Every figure below comes from the schematic (signoff's corner netlists of circuits/prescaler.sp) on 2026-12-21, on a shared 8-core machine with a load of about 5. The runs named `base`, `exact` and `final` are `JUJUBE_JOBS=1 signoff sim signoff/jujube_strobe.toml prescaler -j 1 --corner C` of the deck as it was, of the shorter run at 0.9 ps alone, and of the deck as it is now, one corner after another. The runs named as probes are private copies of a deck variant run by ngspice in the corner netlists of signoff's run folders.

## Where the time goes

At a fixed maximum step the step never leaves it, so the cost follows the simulated time. The `base` run took 62,652 to 62,658 time points, and a probe of its first 8 ns took 2.8 Newton iterations a time point. One iteration costs 1.1 to 1.6 ms of CPU on this machine, and the cost of an iteration moved by a fifth from one run of the same deck to the next as the machine's load changed. The iteration counts are the steadier measure.

The 10 GHz instance closed its gate at 20.02 ns. The other 30 ns of the run served only the 40 ns window of the 1.2 GHz instance, which counted six output edges where the ratio needs two.

## Shorter stimulus

The enable of the 1.2 GHz instance now falls at 19.74 ns instead of 46.40 ns, 32 of its input periods earlier, so it still falls at the same point of the low phase of in. The window holds the output edges on input edges 8 and 16, so `ratio_low` counts the eight input edges between them and `first_edge_count_low` is unchanged. The run stops at 22 ns, which leaves three rising edges of the 1.2 GHz input after its gate closes and about twenty of the 10 GHz input after its own for `gated_out_edges`, against four and three hundred before. Every other source, both enable rises, the close of the 10 GHz instance and the power-up settle before 1 ns are as they were.

| event | 50 ns deck | 22 ns deck |
|---|---|---|
| en rises, 1.2 GHz instance | 6.13 ns, high phase of in | 6.13 ns, high phase of in |
| en rises, 10 GHz instance | 6.16 ns, low phase of in | 6.16 ns, low phase of in |
| en falls, 10 GHz instance | 20.02 ns, high phase of in | 20.02 ns, high phase of in |
| en falls, 1.2 GHz instance | 46.41 ns, low phase of in | 19.75 ns, low phase of in |
| output edges counted, 1.2 GHz | 6 | 2 |
| output edges counted, 10 GHz | 17 | 17 |
| end of run | 50 ns | 22 ns |

At 0.9 ps with KLU, the 22 ns run (`exact`) printed every figure within 1% of `base`, but took 53 to 61% of its CPU, because KLU saves only about a sixth of an iteration's cost and the load varied.

## Step control

The charge tolerance that the tdc and early replica benches use does not pay here. With `chgtol=3e-18` and a 20 ps maximum step, a probe of the whole 50 ns deck at tt took 36,515 time points but 216 s of CPU against 200 s for `base`, because the step falls back at every edge of the 10 GHz input, one every 50 ps. In a probe of its first 8 ns a fifth of the 6,800 steps were rejected, and each accepted point took 3.3 iterations against 2.8 at 0.9 ps.

A larger fixed step does pay, but it moves the gated-off power. That figure is a few nanowatts, the difference of microampere switching currents through the gates on in, and it follows the integration error rather than the step in any orderly way. The table gives probes of the first 8 ns of the deck, with the solver of each and, at ff, the counter loads described below.

| corner | maximum step | solver | time points | iterations | CPU s | gated_leak_low_uw | gated_leak_high_uw |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.45 ps | Sparse | 18,866 | 50,473 | 71.8 | 0.003241 | 0.002272 |
| tt_0p70v_25c | 0.9 ps | Sparse | 10,033 | 28,384 | 41.5 | 0.003252 | 0.002286 |
| tt_0p70v_25c | 0.9 ps | KLU | 10,034 | 27,239 | 34.3 | 0.003251 | 0.002265 |
| tt_0p70v_25c | 1.3 ps | KLU | 7,339 | 20,724 | 28.7 | 0.003195 | 0.001846 |
| tt_0p70v_25c | 1.6 ps | KLU | 6,089 | 17,665 | 24.5 | 0.003006 | -0.000154 |
| tt_0p70v_25c | 1.8 ps | Sparse | 5,576 | 16,637 | 19.1 | 0.003030 | -0.000401 |
| tt_0p70v_25c | 2.3 ps | KLU | 4,461 | 13,472 | 19.1 | 0.003154 | 0.000799 |
| tt_0p70v_25c | 2.5 ps | Sparse | 4,313 | 13,141 | 13.6 | 0.003091 | 0.001619 |
| tt_0p70v_25c | 4.9 ps | Sparse | 2,879 | 9,561 | 11.2 | 0.003234 | -0.000146 |
| tt_0p70v_25c | 20 ps, chgtol 3e-18 | Sparse | 6,800 | 22,269 | 30.2 | 0.003170 | 0.001455 |
| ff_0p735v_m40c | 0.9 ps | KLU | 10,028 | 27,743 | 40.2 | 0.002258 | -0.000838 |
| ff_0p735v_m40c | 1.3 ps | KLU | 7,338 | 20,954 | 30.2 | 0.002529 | 0.001209 |
| ff_0p735v_m40c | 1.8 ps | KLU | 5,572 | 16,402 | 26.2 | 0.002113 | -0.000206 |

Halving the step to 0.45 ps moved the gated-off power at tt by 0.4%, so the 0.9 ps figure has converged, while the larger steps moved it by 0.6 to 12% in no order that follows the step. Above 0.9 ps the high instance's figure swings through zero, and at ff it is negative even at 0.9 ps. So the deck measures the gated-off power in its own run at 0.9 ps, which stops at 6.05 ns before either enable rises, and takes every other figure from a second run at 2.3 ps. Both runs start from zero with `uic`, and each has its own whole-run flag. A probe whose second run stopped at 3 ns printed the gated-off power and no other figure.

The counts, the runt widths and the counting power move far less. In probes of the 22 ns and 30 ns stimulus at 1.8 and 2.3 ps, every count was the same as at 0.9 ps at every corner, the first and last gated clock pulses of each instance kept their widths to 1 ps, and `count_high_uw` moved by at most 0.4%.

### Step sizes that stop

At 2.5 ps the ff probe stopped at 10.97 ns with "Timestep too small ... trouble with node in_high". The 12.5 ps source edges are five whole steps of 2.5 ps, which is the walk onto a source corner that "Prescaler bench: time step too small at a source corner" describes. No source spacing (12.5, 37.5, 50, 100 and 404.17 ps, and the 20 ps enable ramps) is a whole number of 0.9 ps or 2.3 ps steps.

At 2.3 ps the ff probe stopped at 6.97 ns with the same message, 4 ps after the first output edge of the 10 GHz instance. The counter clock nets (`counter_low`, `counter_high`) carried no capacitor, and Newton failed on them at the fast edge, as the TDC's unloaded capture outputs did in "TDC bench run time". Each now carries `{wire_cap}`, and with it the 30 ns and 22 ns runs at 2.3 ps reached their ends at ff. The loads sit on the counter inverters' outputs. With them and the 2.3 ps step together, no output or gated clock edge that the probes report at tt moved by more than 1 ps against the 22 ns run at 0.9 ps without them.

## Comparison at every corner

| figure | tt base | tt final | ss base | ss final | ff base | ff final |
|---|---|---|---|---|---|---|
| ratio_low | 8 | 8 | 8 | 8 | 8 | 8 |
| ratio_high | 8 | 8 | 8 | 8 | 8 | 8 |
| first_edge_count_low | 8 | 8 | 8 | 8 | 8 | 8 |
| first_edge_count_high | 8 | 8 | 8 | 8 | 8 | 8 |
| gated_out_edges | 0 | 0 | 0 | 0 | 0 | 0 |
| gated_runts | 0 | 0 | 0 | 0 | 0 | 0 |
| gated_leak_low_uw | 0.0032521 | 0.0032513 | 0.01399 | 0.013985 | 0.0022574 | 0.0022578 |
| gated_leak_high_uw | 0.0022865 | 0.0022654 | 0.012932 | 0.012929 | -0.00083972 | -0.00083839 |
| gated_leak_uw | 0.0032521 | 0.0032513 | 0.01399 | 0.013985 | 0.0022574 | 0.0022578 |
| count_high_uw | 19.849 | 19.835 | 16.835 | 16.854 | 23.896 | 23.811 |
| mosfets | 69 | 69 | 69 | 69 | 69 | 69 |
| CPU s | 200.0 | 75.8 | 229.6 | 67.7 | 187.6 | 71.8 |
| wall s | 199.6 | 75.2 | 229.0 | 66.8 | 186.9 | 70.8 |

The gated-off power of the 10 GHz instance at tt moved by 0.9% with the KLU solver alone, as the 8 ns probes show, and every other gated-off figure by at most 0.2%. The counting power moved by at most 0.4%, at ff.

The runt check still sees each gate open and close from both phases of in. The table gives the probes of the deck as it is now, with the first and last rising edges of each gated clock and the width of the pulse that each starts.

| corner | gated clock | pulses | first rise | width | last rise | width |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1.2 GHz | 16 | 6.693 ns | 415 ps | 19.192 ns | 417 ps |
| tt_0p70v_25c | 10 GHz | 139 | 6.223 ns | 49 ps | 20.023 ns | 49 ps |
| ss_0p665v_105c | 1.2 GHz | 16 | 6.697 ns | 416 ps | 19.197 ns | 416 ps |
| ss_0p665v_105c | 10 GHz | 139 | 6.228 ns | 48 ps | 20.028 ns | 48 ps |
| ff_0p735v_m40c | 1.2 GHz | 16 | 6.690 ns | 415 ps | 19.189 ns | 416 ps |
| ff_0p735v_m40c | 10 GHz | 139 | 6.220 ns | 49 ps | 20.020 ns | 49 ps |

The 10 GHz instance's pulse counts and widths are those of the 50 ns deck, and the 1.2 GHz instance's first and last pulses are as wide as before, now 16 of them instead of 48.

## Power bench

The power bench builds its own prescaler deck, one instance with its enable held low for about 4 ns at a fixed 1 ps step, and takes the gated prescaler's power from it. It has no window to shorten, and a larger step would move its figure as it moved the gated-off power here, so only KLU would carry over, for a saving of about a sixth of a short run.
