# Loop gains for the MOS-capacitor fine unit

## Failure

The MOS-capacitor fine unit (dco-fine-mos-unit.md) raised the fine step at 3.2 GHz from 4.50, 7.65 and 2.50 MHz to 6.60, 7.60 and 5.98 MHz at tt, ss and ff, so the loop gain G rose from 0.47, 0.52 and 0.36 to 0.69, 0.57 and 0.84 codes per unit a cycle (model bench fits of the new ring, schematic, run outside CI). With the frequency-gear shift of 1, the frequency gear's step of G/2 of the error a cycle, three cycles late, rang at ff instead of settling in its 40 cycles. It left the word up to 8 units from the lock point, the pair measure's holds then drifted by more than 12 codes a cycle and its parts ran to their timeout, and the worst lock from reset over 64 starts came to 2.78, 2.99 and 3.02 us at 350, 400 and 450 MHz against the 3 us row. The tracking gear (0x0953 with IIR 0x0010) also left 55 degrees of margin with G 20% high at tt and ff, and the acquisition gear (0x1902) fell under 45 degrees at ff (model, z domain).

## Fix

The shifts were chosen again with the rules of `model/transfer.py` (`choose_tracking` and `choose_acquisition`) at the new fits:

| register | before | now | why |
|---|---|---|---|
| IIR | 0x0010 | 0x0000 | no tracking setting with the second stage at a shift of 1 keeps 55 degrees at G 20% high |
| acquisition | 0x1902 | 0x2843 | frequency-gear step G/4, and PI shifts that cross over at 12 MHz or less with 45 degrees or more |
| tracking | 0x0953 | 0x0903 | proportional e/8 without the second term, integral e/512 |

The tracking gear now crosses over at 5.43, 4.57 and 6.61 MHz with 62.4, 63.1 and 60.5 degrees at tt, ss and ff (bandwidth 9.3, 7.4 and 12.6 MHz, peaking 1.28, 1.43 and 1.13 dB), and keeps 55 degrees and 2 dB with G 20% either way. The typical bandwidth is the setting nearest the plan's 7.7 MHz that meets every rule. In the twin with the same fits, the worst lock over 64 starts at 350, 400 and 450 MHz came to 2.17, 1.87 and 1.60 us at tt, 2.04, 1.79 and 1.59 us at ss and 2.82, 2.41 and 2.07 us at ff, with no lock falling within 1,000 cycles (model, twin, run outside CI).

The slower frequency gear left a preset start with three rail steps (the lockstep case "rail steps") at 26 units, above the choice window, and the choice step that followed was a fourth step, which raised band_fail. With every step before a lock spent, a word inside the band's own window of 5 to 27 units now skips the choice.
