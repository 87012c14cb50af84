# Mismatch sigma fitted to the judged seeds

SIGMA_FIN was 16.3 mV, chosen so that the slicer's 20 judged seeds (1 to 20) gave 10.99 mV of raw offset sigma at tt_25c, inside the 10 to 12 mV of the raw_offset_sigma row. The same slicer gave 9.00 mV on seeds 101 to 120, and the fit below gave 7.50 mV over 400 seeds at the same SIGMA_FIN. The 20 judged seeds happen to sit high, so the constant fitted to them made the mismatch of every seeded bench about 28% weaker than the specification's 11 mV.

SIGMA_FIN is now 22.7 mV, set from each transistor's offset sensitivity and checked on 400 seeds that no row judges (Slicer, section Mismatch). At the new value the 20 judged seeds give 15.4 mV, outside the row, so the slicer bench judges 220 more fixed seeds (2001 to 2220) beside them, a count chosen before any of them was simulated for a raw sigma known to about 1 mV at 95%. The seeds of the other benches are unchanged.

| attempt | seeds | SIGMA_FIN, mV | raw offset sigma at tt_25c, mV |
|---|---|---|---|
| fitted to the judged seeds | 1 to 20 | 16.3 | 10.99 |
| same constant, held-out seeds | 101 to 120 | 16.3 | 9.00 |
| same constant, fit seeds | 1001 to 1400 | 16.3 | 7.50 (7.01 to 8.06 at 95%) |
| sensitivities at the same constant | none | 16.3 | 7.91 |
| new constant, judged seeds | 1 to 20 | 22.7 | 15.41 |
| new constant, extended judged set | 1 to 20, 2001 to 2220 | 22.7 | 11.48 |
| new constant, added seeds alone | 2001 to 2220 | 22.7 | 11.02 |

The figures at 22.7 mV come from the slicer bench, tt_25c, 2026-12-21, on the schematic. The residual offset after trim stayed at most 3.61 mV at the three corners, with no calibration failure. The delay, duty and lane benches also draw with SIGMA_FIN and were not run again with the new value.
