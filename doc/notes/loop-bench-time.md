# Loop bench ran out of time in the whole sign-off run

## Failure

In the first whole `signoff run` in a clean clone, the loop bench was stopped at its 40-minute limit at all three corners. The transistor runs had reached 41 to 46 of their 55 reference cycles, so lock_typical, lock and spur gave no value.

## Cause

Run alone, the typical corner took 1,804 s for 55 cycles (829 MOSFETs, 2 ps maximum step). A short run of the deck took 3,172 solver iterations for 861 time points in 1.5 ns, and 90% of the time went into loading the BSIM-CMG devices, so the cost follows the device count and not the step control. In the whole run the three loop corners start together with the dco, tdc, early_replica and prescaler benches at three corners each, about 27 ngspice processes on 8 cores with two parallel runs a bench, and the regenerating TDC latches raised the deck to 893 MOSFETs.

## Fix

The loop bench's limit is now 100 minutes, and CI runs one ngspice a bench (`JUJUBE_JOBS=1`), which brings the starting load down to about 15 processes. In the next whole run in a clean clone the three corners finished their transistor runs in 2,172 to 2,752 s, and CI took about 56 minutes, well past the specification's 30-minute aim. This is listed under `loop_time` in the pending list, with the two-run form that would bring it back.
