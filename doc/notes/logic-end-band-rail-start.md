# References beyond the range left undetected from the middle of an end band

## Failure

With the MOS-capacitor fine unit the fine span of a band grew to two to four band steps, so at 16 units an end band lies further from its own outer rail. The logic bench's case `below_range_2pct_ff` (reference 2% below what band 63 reaches at ff) then ended neither in band_fail nor in lock within 2,400 cycles: at 16 units in band 63 the ring was 4.5% fast, its count drifted by about 25 codes a cycle with most counts saturated, the frequency gear read nothing and left the word at 16, every part of the pair measure timed out, and the loop cycled through the acquisition and tracking gears and relocks (model, twin, run outside CI). References 3% and 5% below the slow end did the same at every corner with the earlier ring and logic.

## Fix

The search keeps band 63 only with the ring at 16 units faster than the target, and keeps band 0 after its choice count only with the ring slower than the target when that count reads under 64. In those two cases the frequency gear now starts from the band's outer rail (31.999 units in band 63, 0 in band 0). A reference beyond the range holds the word on the rail, where the end band's 64-cycle rail count raises band_fail, and one inside the band's span pulls the word back, since from the rail its error is under the band's span. Band 0 kept with a count of 64 or more starts from 16 units as before, so a target on the band's slow side (3.68 GHz at ss, 460 MHz with the grid shifted half a band) is not pushed past the frequency gear's reach.

Over 12 start phases at each of 0.5, 1, 2, 3 and 5% beyond either end at tt, ss and ff, every start raises band_fail, within 281 cycles below the range and 423 to 443 above it, and over 16 starts at each of 31 references from 340 to 460 MHz every start locks (model, twin, tests/cases parameters of the new ring, run outside CI).
