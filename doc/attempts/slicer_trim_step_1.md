# slicer_trim_step, attempt 1

Change: a trim DAC complementary on the ref and in nodes. Bits t1 to t4 load the ref node as before and a varactor of the same size on the in node through an inverted bit, the sign bit has 16 fins on each node, and t0 stays single-sided.

Run: threshold searches on the slicer's schematic netlist, two decisions a threshold, the trim curve at every code at tt_25c and ff_m40c, before 2026-12-21.

Result: with minimum inverters the threshold at code 0 was -18 mV, because the channel charge of the 16-fin complement varactor flows through a 1-fin inverter. Inverters sized with their varactors brought code 0 to -0.08 mV, but the range was +57 and -70 mV at tt_25c, an average step of 2.0 mV, so the largest step stays over the 2 mV limit.
