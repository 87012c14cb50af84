# No interior window at four data phases at the fast corner

Model training on the ff_m40c parameter set, with the strobe moved later in 1 ps steps over one UI, found no passing window that touches neither code 0 nor code 63 at 4 of the 84 phases (50 to 53 ps later than in the set). At those phases the second sweep passes codes 0 to 30 and 33 to 63, or the like, and the trainer sets the deskew failure bit. At 50 to 52 ps the first sweep, at duty code 32, still found an interior window, so the first sweep's code is kept. At 53 ps neither sweep found one.

The cause is the line's range. At ff_m40c an eye spans 31 codes (about 77 ps) and the gap between eyes 2 to 3 codes, while codes 0 to 63 cover 157 ps. An interior window at every phase needs about one UI plus an eye plus two steps, some 165 ps. The rule for choosing among interior windows does not change this, and the old rule failed at the same phases.

This is not fixed. The deskew test over one UI of data phase allows at most four such phases at ff_m40c, each only with the deskew failure bit set, and none at the other corners. A line of about 165 ps or more at the fast corner would close it.

On the parameter set regenerated on 2026-12-21 (model bench, ff_m40c, with the present line of 152 ps and the data's even and odd eyes) nine phases have no interior window, the strobe 7 to 15 ps later than in the set. The deskew test keeps its bound of four and runs at ff_m40c as an expected failure, listed in the test report, until the line's range at the fast corner grows.
