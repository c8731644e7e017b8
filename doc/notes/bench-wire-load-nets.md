# Resampler and prescaler benches set no wire load

`make wireload` runs every bench with `--at wire_cap=` twice the corner's value. signoff refused the resampler bench at once ("the deck of bench resampler never uses {wire_cap}"), because its deck put no estimated wire load on any of its own nets, and the prescaler deck had none either. The analog top gives Late its own local-net load (`Cw_late`), which the resampler bench left out, so its clock-to-Late figures were a little light.

## Fix

The resampler bench loads Late with `{wire_cap}` as the top does, and the prescaler bench loads each input net with it. The resampler's clock to Late rose by 0.6 to 1.4 ps (29.0 and 28.7 ps at tt, 40.8 and 40.8 ps at ss, 20.8 and 20.5 ps at ff, rising and falling, in the whole CI run at commit dab4982, schematic), far inside its 200 ps row, and the prescaler's rows did not move.
