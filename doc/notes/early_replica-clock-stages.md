# Early replica one and a half codes late

The first Early replica copied the resampler's whole clock-to-output path: both local clock inverters with their gate loads, the slave gate discharging through the master inverter's NMOS, the feedback load and the output driver (16 devices). In the early_replica bench at tt_0p70v_25c (schematic, the TDC as it stood then), a line through the codes read at clock offsets of 19 to 64 ps crossed zero offset at about -1.5 codes, so Early reached the chain about 12 ps too late.

## Cause

The path that the replica has to match is the resampler's clock-to-output plus the TDC's Late drivers, less the TDC's Early input inverters. The TDC's latches also sample about two stages ahead of their clock edge. The two clock inverters of the resampler, the two Late drivers and that early sampling together come within a fraction of a stage of the two Early input inverters, so the replica's own copies of the clock inverters counted twice.

## Fix

The replica now keeps only the part of the resampler that follows its clock phases: the slave gate's NMOS in series with an always-on NMOS for the master inverter, the slave's feedback load and the output driver (7 devices). Everything on both sides is an RVT inverter, so the match holds over corners.

| run (schematic, `signoff sim signoff/jujube_strobe.toml early_replica`, codes read 100 ps after Late) | code at the edge | stage |
|---|---|---|
| tt_0p70v_25c | +0.37 | 8.26 ps |
| ss_0p665v_105c | +0.02 | 11.77 ps |
| ff_0p735v_m40c | +0.04 | 5.38 ps |

The bench itself reads the codes at the reference's falling edge. The values above were read from the same runs' waveforms 100 ps after Late rose, because at tt one TDC output was still between the rails at the falling edge.
