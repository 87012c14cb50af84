# Code 31 outlasts its hold with doubled wire loads

With every estimated wire load doubled and the 70 by 56 fin spine driver in the duty trim, the delay bench at ss_125c stopped with "no whole edge pair between 27313 and 27980 ps", the window of code 31 in the part of codes 0 to 31. The delay sweep holds codes 0 to 31 four strobe periods, and the bench requires the measured pair's lineb edge to leave the line 10 ps before the next change. At code 31 the received strobe's rising crossing at 27.496 ns reaches lineb 476.7 ps later with doubled loads, against 427.4 ps at the estimated loads, so the edge comes 2.7 ps too late, where it had 47.2 ps to spare. The spine and the trim do not enter this figure, which runs from the strobe to the line's own output.

The bench had stopped before this point with the earlier driver, at the lost clkb pulses of the change from code 55 to 56 (design failure note: lost clkb pulses at a delay code change with doubled wire loads). The line is being rebuilt, and the hold of codes 0 to 31 is set in benches/delay.py, so no fix is made here. From the same waves, codes 30, 29 and 28 clear by only 0.8, 3.4 and 6.8 ps, and the codes from 32 on, held five periods, by at least 66.6 ps (code 63). A faster line or a longer hold of the highest codes below 32 would clear it.

The duty bench at ss_125c with doubled loads (run the same day with PETREL_JOBS=2) stops in the same way, with "fewer than 4 edge pairs for duty code 52 between 5313 and 6147 ps". Its four duty parts pass the pairing check, so no edge is lost, but each duty code is held five periods, and from duty code 52 on the fourth counted pair's sclkb edge reaches lane 0's slicer pin after the next change, by up to 12.4 ps at code 63. Codes 45 to 47 clear by only 2.2 to 4.0 ps. The duty schedule is also set in benches/delay.py, so no fix is made here either.
