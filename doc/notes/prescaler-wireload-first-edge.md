# Prescaler's first edge late at ss with doubled wire loads

## Failure

With every local wire load doubled (`make wireload` on commit f14e8c3, doc/wireload.md), the prescaler's first output edge at a 10 GHz input came on the 9th input edge at ss_0p665v_105c against the row's 8. The enable path loses no edge: the gate passes the first input edge, and every stage toggles in time. The late edge is the eighth input edge rippling through eight devices in series (the clock gate, stage 1, `q1_bar`, stage 2, `q2_bar`, stage 4, `out_bar`, `out`), which took 123 ps against one 100 ps input period. Even with the estimated loads the path took 98 ps at ss, 2 ps inside the period. The slowest steps were light drivers of heavy loads: `q2_bar` drove 16 fins of clock from 2 fins, `q1_bar` 8 fins from 2, stage 4 evaluated through a 2-fin stack into a 2-fin pull-up, and the output drove the 1.1 fF route from 3 fins (prescaler bench probes at ss, schematic, run outside CI).

## Fix

The devices that switch on the eighth edge were widened: the gate's stack to 4 fins and its pull-up to 5, `q1_bar`'s pull-up to 4, `q2_bar`'s to 5, stage 2's pull-down stack to 3, stage 4's stack to 3 and pull-up to 4, `out_bar`'s pull-down to 3 and `out`'s pull-up to 5. Stage 3 and `q3_bar` keep their sizes, since a faster stage 3 would cut stage 4's hold margin. The eighth edge now reaches `out` in 54, 72 and 40 ps at tt, ss and ff with the estimated loads and in 64, 87 and 47 ps with doubled loads, and every prescaler row was met in all six runs, with no runt (prescaler bench, schematic, runs outside CI). The counting power rose by about 10% (21.9, 18.6 and 26.4 uW at tt, ss and ff).

## Runs with the new sizes

In the whole `.ci/run` of commit 8e77d7d every prescaler row was met at every corner, and the power bench read the same 1.33 mW for the whole IP as before, since the prescaler is gated off in lock (4 nW). `make wireload` on the same commit (`doc/wireload.md`) put the first output edge at a 10 GHz input on the 8th input edge at every corner with doubled loads, and no other row that was met with the estimated loads stopped being met (schematic).
