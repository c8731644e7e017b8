# False lock after the pair measure

## Failure

The first version of the pair measure held the whole loop filter while it ran, as the search does. In the twin at ss with the reference at 350 MHz (tests/cases/model_ss_0p665v_105c.json, start 37 of the seeded set), the fine word fell from 21.5 to 11.5 units within two cycles of the acquisition gear, and the loop then sat for 736 cycles in a limit cycle of four codes (7, 0, -9, 13), slipping one ring cycle every four reference cycles. Lock came only after the 1,024-cycle timeout sent the loop back to the frequency gear, at 1,904 cycles (5.4 us).

The IIR and the previous code still held the code from before the measure, while the phase had moved by many wraps during it. In velocity form the first proportional change of the acquisition gear is Kp times the jump between the two codes, here about 36 codes across a wrap, so the integrator took the jump as a step of about 9 units.

## Fix

The measure freezes only the integrator and drops the two integral steps in flight, while the IIR and the difference registers keep following the code (the filter's `freeze` input). The first change of the acquisition gear is then that of one edge. The measured lock point is also loaded into the integrator when the measure ends, so the acquisition starts within about a quarter unit of lock. The worst lock of 64 starts at ss and 350 MHz fell from 5.56 us to 3.60 us with the freeze, and to 2.47 us with the lock point loaded as well (model, twin, tests/cases parameters).
