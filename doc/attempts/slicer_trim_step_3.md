# slicer_trim_step, attempt 3

Change: the weight-1 varactor steered by the sign bit to the in node for negative codes, with two NOR gates.

Run: threshold searches on the slicer's schematic netlist, the trim curve at every code at tt_25c and ff_m40c, before 2026-12-21.

| corner | step -32 to -31, mV | largest step, at the carry above it, mV | limit, mV |
|---|---|---|---|
| tt_25c | 1.33 | 2.12 | 2 |
| ff_m40c | | 2.43 | 2 |

Result: the pair of steps still adds up to 3.45 mV there. With 1-fin units a weight-1 step split evenly between the two nodes would need half-fin varactors, and NMOS varactors in a DAC complementary in every bit reached only +22.6 and -25.7 mV (lvt) and +33.3 and -39.4 mV (slvt) of range at tt_25c. The residual offset row holds with the present step, because the search stops at about one step from the threshold (design failure note Trim step over 2 mV after three attempts).
