# Slicer bench operating point at ff_m40c

The first threshold search at ff_m40c stopped before its transient began. With 21 slicers in one deck, ngspice could not find the operating point: gmin stepping and source stepping both failed, with singular-matrix warnings at the internal nodes of the trim varactors and a runaway supply current. The same deck ran at tt_25c and ss_125c, and a single slicer ran at ff_m40c, so the cross-coupled set-reset latches of many instances, each with two stable states and a metastable one, were the likely cause. A nodeset on q and qb did not help.

The bench now ramps the supply from 0 V over the first 10 ps, so the operating point is solved with everything off and each latch settles in the transient. The first decision comes after the ramp, and the threshold searches read only the second decision of each run.
