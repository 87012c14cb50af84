# Trim step over 2 mV after three attempts

The varactor trim DAC's largest step is 2.20 mV at tt_25c and 2.71 mV at ff_m40c, at the step from code -32 to -31, against a plan of 2 mV or less. Three changes to the DAC were simulated with the threshold search of the slicer benches, and none brought the largest step under 2 mV at ff_m40c while keeping 35 mV of range. The committed cell keeps the single-sided DAC.

1. Complementary DAC. Bits t1 to t4 loaded the `ref` node as before and a varactor of the same size on the `in` node through an inverted bit, the sign bit had 16 fins on each node, and t0 stayed single-sided. With minimum inverters the threshold at code 0 was -18 mV, because the channel charge of the 16-fin complement varactor flows through a 1-fin inverter and that varactor counts for less than the four bit varactors it balances. Inverters sized with their varactors brought code 0 to -0.08 mV, but the range was +57 and -70 mV at tt_25c, an average step of 2.0 mV.
2. The same DAC with a fixed 12-fin varactor on each node, to lower the step. The range was +43.1 and -50.7 mV at tt_25c and +46.9 and -56.3 mV at ff_m40c, and the largest step 2.12 and 2.42 mV, both at -32 to -31. The weight-1 varactor still sits on the `ref` node alone, so its step follows that node's load, and the curve is also steeper below code 0 than above it.
3. The weight-1 varactor steered by the sign bit to the `in` node for negative codes, with two NOR gates. The step from -32 to -31 fell to 1.33 mV, and the carry above it rose to 2.12 mV at tt_25c and 2.43 mV at ff_m40c, because the pair of steps still adds up to 3.45 mV there.

NMOS varactors, which are inverted only late in the integration, were tried in a DAC complementary in every bit, with only the end codes simulated. It reached only +22.6 and -25.7 mV (lvt) and +33.3 and -39.4 mV (slvt) at tt_25c. With 1-fin units, a weight-1 step split evenly between the two nodes would need half-fin varactors.

The residual offset row holds without the 2 mV step, because the search stops at the first code whose decision differs from that of code 0, so the residual is about one step at most, plus the difference between the changeover's two states. The sign-off bench measured at most 1.69, 1.92 and 2.09 mV at tt_25c, ss_125c and ff_m40c over the 20 seeds, against 12 mV. The three attempts were threshold searches on the schematic, two decisions a threshold, with the trim curve taken at every code at tt_25c and ff_m40c.
