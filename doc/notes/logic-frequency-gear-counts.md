# Frequency gear blind to held codes

## Failure

At ff the chain spans about half a ring period, so saturated codes are common while the frequency gear pulls the fine word in. The decode holds a saturated code until a readable one crosses the offset from the far side, and the gear dropped every held code, so it saw a difference on about a fifth of the cycles. In the twin at ff with the reference at 350 MHz (start 31 of the seeded set), 40 cycles of the gear left the word at 26.5 units where the band's lock point lay above 31. The pair measure then held the fine word at 31 units, on the lock point, where the code hardly drifted. That part ran to its 255-cycle timeout, and lock came at 2.99 us.

## Fix

The frequency gear takes the difference of the registered counts whenever both are readable (1 to 31 ones, not garbled) and no more than 16 apart, whether or not the decode holds the code. The PI gears still take the decoded code with its hold. The worst lock over 64 starts at ff and 350 MHz fell from 2.86 to 2.62 us (model, twin, tests/cases parameters).
