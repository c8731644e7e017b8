# Co-simulation: file names in sim_args

The `d_cosim` instance passes the compiled logic and the name of its cycle log to Icarus through the `sim_args` string vector of its `.model` line.

## Failure

With an absolute program path (`/tmp/...`) ngspice stopped with `Undefined parameter [tmp]`. With the plusarg `+cycle_log=cycles.txt` it stopped with `Undefined parameter [cycles.txt]`.

## Cause

ngspice evaluates parameter expressions on the `.model` line, even inside the quoted strings of `sim_args`. A leading slash is read as a division and an equals sign as an assignment.

## Fix

`jujube.cosim.instance` takes paths relative to the folder in which ngspice runs and rejects absolute paths and names containing an equals sign or a space. The plusarg is written as `+cycle_log:NAME`, which `rtl/cosim/cosim_top.sv` reads with `$value$plusargs("cycle_log:%s", ...)`. Relative paths with a slash inside (`logic/loop_logic.vvp`) were accepted.
