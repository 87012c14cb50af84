# A stale slicer decision in the first word after the strobe starts

In the lane bench at ss_125c of 2026-12-21 (sign-off run on a clean clone of 98e00f6, schematic, lane seed 1 with the per-fin sigma of 22.7 mV) one of the 128 compared bits was wrong: the second data bit, a 0, came out as 1. The eye at the slicer input was open (224.5 mV, 0.846 UI), so the slicer's input was not the cause.

The bench then started the strobe two bits ahead of the first data word, after two idle words, and compared from the first captured word. At slip 2 the first strobe edges decide data bits 2 and 3, so no strobe edge samples data bits 0 and 1, yet the demux still captures their places. The design review's reading of that run's lane at ss_125c puts demux b's first sample (ph0 at 2993 ps) 67 ps before slicer b's first decision (3060 ps), so bit 1 read slicer b's power-up state (design review, F2). An earlier version of this note put the difference from a clean run down to the duty code (26 with the earlier mismatch sigma, 28 now). A duty code change cannot explain a 67 ps gap, and that explanation is withdrawn. In the product these places fall in the fill frame that petrel_tx sends at the start of every burst, and the retimer never writes them.

The bench now starts a burst as petrel_tx does. The strobe starts with petrel_tx's first strobe word two bits ahead of a lead of two 16-bit words, the tail of the fill frame, during which the data wire stays low, and the 16 data words follow. The comparison drops the lead's captured words and compares the 128 data bits alone. The bench takes each slicer's first decision from its clock at the slicer pin and fails if a compared bit is sampled before the later of the two, or if the first compared bit follows it by less than one 16-bit word (1333.3 ps).

The lane bench at ss_125c of 2026-12-22 (schematic, seed 1, slip 2) compared 128 bits with no error. The first decisions came at 2963.4 ps (slicer a) and 3036.0 ps (slicer b), on bits 2 and 3 of the lead, and the first compared bit was sampled 2420.8 ps (1.816 words) after slicer b's. A lead of one 16-bit word would have left 1087 ps, under one word. The same bench at tt_25c and ff_m40c (slips 1 and 0) compared 128 bits with no error each, with the first compared bit 2500.7 and 2585.9 ps after the later first decision.
