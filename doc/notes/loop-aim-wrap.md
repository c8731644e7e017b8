# Loop bench cannot place a positive phase step at the slow corner with doubled wire loads

With every wire load doubled (`make wireload`, ss_0p665v_105c, `wire_cap` 0.3 fF), the loop bench's fit read a TDC stage of 13.04 ps with code 0 at 25.0 ps. Its three aim runs read -13, -15 and -13 codes and the bench stopped with "phase step not placed in 3 runs" (schematic). A step of +10 codes needs the ring edge 25.0 + 26 x 13.04 = 364 ps after the reference edge, which is past one ring period (312 ps). The resampler then takes the ring edge a period earlier, and the chain reads about 3. The loop itself was never run, so nothing is known to be wrong with it there. With the estimated loads the same step needs 7.7 + 27 x 11.54 = 319 ps and was placed, close to the same edge.

## Fix

The aim tries the step above TDCos first, as before, and when it is not placed in three runs it tries a step of the same size below TDCos, which the chain always reaches because TDCos sits at 16 of 32. The model comparison and the hold count take either sign. A test places a step of -8 to -12 codes for a chain of 13 ps stages from 25 ps, where +10 is out of reach.
