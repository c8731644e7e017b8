# Flow stopped at the floorplan under make check

## Failure

The first whole `.ci/run` after `make check` began to run the tests beside the sign-off (`make -j2`) stopped the flow bench at the floorplan: the stock Makefile reported no rule for `2_1_floorplan.sdc`, needed by `2_floorplan.sdc`, while it waited for unfinished jobs. The same bench had run cleanly from a shell.

## Cause

`make -j2` hands its jobserver to every command below it through `MAKEFLAGS`. The flow bench passed its whole environment to the stock Makefile, which then ran its steps in parallel, and its steps depend on files that an earlier step writes without naming them as targets.

## Fix

The flow bench drops `MAKEFLAGS`, `MFLAGS`, `MAKELEVEL`, `MAKEOVERRIDES` and `GNUMAKEFLAGS` before it calls the stock Makefile, and a test in `tests/test_flow.py` checks that. The flow then passed its floorplan under a `make -j2` parent, and the next whole `.ci/run` (commit 3389037) ran it to the end.
