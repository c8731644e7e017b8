# Frequency gear counting wraps beyond the fast end of the range

## Failure

With the pair measure's second measure in place, the logic bench's case `above_range_2pct_ff` (reference 2% above what band 0 reaches at ff) ended neither in band_fail nor in lock within 2,400 cycles; the loop cycled between the tracking gear and the frequency gear in bands 0 and 1. The search ends in band 0, where the ring at fine 16 is 5.3% slow. At that ring frequency (8.6 GHz) a period spans only about 23 codes, fewer than the chain's 32, so no count saturates and every wrap is readable: with a drift of about 9 codes a cycle each wrap moved the count by -13 to -16. The frequency gear kept differences up to 16 from zero, half the code range, so it took the wraps with the wrong sign, and the word moved from 16 only to 11 in its 40 cycles, leaving the measure and the tracking gear to wander about an aliased lock point. The logic of commit c2f0674 did the same from 1 to 3 of 12 start phases at 0.5 to 3% above the range at tt, ss and ff (model, twin, tests/cases parameters, run outside CI); the bench's one start phase had passed there.

## Attempts

A limit of 12 instead of 16 drops those wraps, and every start of the same set raised band_fail, but at 3.2 GHz at ff a period spans about 36 codes, so a true drift of 13 to 16 codes (about 4 to 5% of frequency error) was dropped too: a preset start in the frequency gear locked on the right multiple only within -3.0 to +2.5% of the band's middle at ff and -4.3 to +2.0% at tt, against -4.2 to +3.9% and -6.4 to +4.4% with 16 (model, twin, 4 starts a band).

## Fix

The limit stays at 16, and a difference is also dropped when it moves more than 12 from the difference before while both are readable. The drift moves by a code or two a cycle as the word moves, and a wrap by a whole period less twice the drift, so the wrap and the difference after it drop out wherever a period spans fewer codes than the chain; where it spans more, the saturated codes between already stop a wrap being read. Over 12 start phases at each of 0.5, 1, 2, 3 and 5% above the fast end at tt, ss and ff, all but one start raise band_fail, within 440 to 1,918 cycles, and the preset pull-in is that of the limit of 16 at every corner. Lock from reset and relock are unchanged in the twin's surveys (model, twin, tests/cases parameters, run outside CI).

The start left over, at ss 1% above the range, reached band 0 with a drift of half a period a cycle (counts alternating near 0 and 12 with a period of 24 codes), which no difference of counts can sign, and references 3% and 5% below the slow end, where most counts saturate, neither locked nor raised band_fail within 4,000 cycles. Both are now caught by starting the frequency gear from an end band's outer rail (logic-end-band-rail-start.md).
