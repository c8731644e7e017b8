# Ring kick run aborts at a 1 ps step

## Failure

The charge-kick run of `jujube/ring_noise.py` at ss_0p665v_105c (band 6, 3 fine units, schematic) stopped with `Timestep too small ... trouble with node "vdd#branch"` when its largest step was 1 ps. With kick times on an arbitrary grid it stopped at 11.8 ns. With kick times rounded to 0.5 ps it stopped at 13.264 ns, which is exactly where a kick's current ramp starts. The same deck ran to the end at 1.5 ps and at 2 ps.

## Cause

The run fails for convergence, not accuracy, as the prescaler and TDC benches did. The second stall fell exactly on the corner of a kick's PWL ramp, so the step walked onto the corner and the step left over was a rounding unit long. The deck of the first stall was overwritten before it was examined.

## Fix

The kick run uses a 2 ps largest step, which also keeps it inside its CPU budget of 2.5 minutes a corner. The step does not move the result. At the same corner and code, with the kick times on the 0.5 ps grid, `ring_noise.measure` gave a white term of 6182 rad^2 Hz and a flicker term of 3.356e9 rad^2 Hz^2 at 2 ps, and 6171 rad^2 Hz and 3.350e9 rad^2 Hz^2 at 1.5 ps, 0.2% apart (schematic). In both runs the crossings fit the model of kick shifts within 1.4 fs rms.
