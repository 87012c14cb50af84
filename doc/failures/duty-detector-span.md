# Duty detector decisions walk off the decided codes at the slow corner

With the delay line of transmission-gated unit loads and the stronger spine driver, the duty bench at ss_125c stopped in a clean-clone CI run of 2026-12-21 with "no decision at code 33". The bench decides the full detector only at the codes around the first duty code whose swept spacing is above half a period, two on either side (codes 29 to 32 there), and emulates the trainer's searches on those decisions. The swept spacing crossed zero between codes 30 and 31 (-0.69 and +0.15 ps), but both chop states called codes 29 to 32 short, so each search walked past code 32. Since the two chop states agreed, the difference is no comparator offset that chopping removes, and the detector saw the spacing about a picosecond shorter than the sweep's mean over four edge pairs.

The bench now decides four codes on either side of the crossing. In the next clean-clone CI run (0069733) the detector's residual at ss_125c was 1.33 ps, against about 0.4 ps with the earlier line and driver, and the spacing error after trim 1.75 ps for the nominal part and 2.40 ps for the worst of 20 seeds, inside the 3 ps rows. The cause of the larger residual was not traced.
