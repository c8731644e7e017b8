# Lock time with the pair measure

## Failure

The pair measure adds four drift parts of 32 readable differences and 24 cycles of division, about 250 cycles at 3.2 GHz and up to 350 at ff and 2.8 GHz, where half the codes are saturated. With the search as it was (two choice windows of 128 cycles), the worst lock from reset over 64 starts came to 2.29, 2.18 and 2.49 us at tt, ss and ff with a 400 MHz reference, and to 2.67, 2.47 and 2.94 us with 350 MHz, against the 3 us row (model, twin, tests/cases parameters, after the fixes of logic-measure-stale-filter.md).

## Fix

The choice between the search's result and the band above it now counts over 64 cycles instead of 128. Its resolution of 1.6% is coarser than before, but the frequency gear and the pair measure now choose the band whose lock point lies nearest 16 units, so the count only has to come within a band of it. Together with the counted differences of logic-frequency-gear-counts.md, the worst over 64 starts came to 1.97, 1.87 and 2.17 us at 400 MHz and 2.34, 2.12 and 2.62 us at 350 MHz. The slowest stages are the search (352 cycles) and the measure. Dropping the acquisition gear from 64 to 32 cycles made ff at 350 MHz slower (3.15 us), so it stays at 64.
