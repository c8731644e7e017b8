# DCO bench run time

The dco bench runs every band at both fine ends, 128 short transients and two more for the fine step. It took 19.2 CPU minutes of ngspice at the typical corner, 23.1 at the slow corner and 10.3 at the fast corner, on two jobs, against a budget of 6 (`signoff sim signoff/jujube_strobe.toml dco --corner ...`, schematic).

The cost is in the device loads. The dco holds 412 MOSFETs, and 304 of them are bank switches that never move in a band run, yet BSIM-CMG evaluates each of them at every Newton iteration. A 1 ns run at band 0 took 515 time points and 1,927 iterations at a 2 ps step, and 4.1 of its 4.6 s went to loading the matrix. A sparse solver change (KLU) made no difference.

The bench already runs as short as the measurement allows. Each run lasts 2.6 predicted periods, since the start-up snapshot puts the first rising edge at 0.31 of a period and the first period is within 0.1% of the rest, and one period is measured after skipping that first edge. The step is 2 ps. At band 21, fine 14 (nearest 3.2 GHz at the typical corner) it read 3.200861 GHz against 3.201457 GHz at 1 ps, 0.019% apart (`benches/dco/step_check.py`, schematic). Periods are predicted from the two end settings, linear in capacitance, and a run that holds too few periods is repeated at twice the length.

If you need the bench inside 6 minutes a corner, the remaining choices are fewer settings (for example every band at fine 0 and fine 32 only where the band reaches into 2.8 to 3.6 GHz, with the rest at one fine end) or a bank with fewer switches. Neither was made here.

## Slower bands at the same steps a period

The 2 ps step gives 156 steps a period at 3.2 GHz, which is where it was checked against 1 ps, but 500 steps a period in the slow corner's 1 GHz bands. The band runs now keep 156 steps a predicted period, and never a step under 2 ps, while the two end runs (whose periods are guesses) and the fine-step runs keep 2 ps. In `signoff sim signoff/jujube_strobe.toml dco --corner ss_0p665v_105c` on 2026-12-21 (schematic) the bench took 11.7 CPU minutes against 20.8 in the whole CI run at commit dab4982, with the same fmin (1.02318 GHz), fmax (3.98379 GHz) and widest span (311.504 MHz), and a least overlap of 51.2813% against 51.2780%.
