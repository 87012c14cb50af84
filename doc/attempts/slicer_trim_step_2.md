# slicer_trim_step, attempt 2

Change: the DAC of attempt 1 with a fixed 12-fin varactor on each node, to lower the step.

Run: threshold searches on the slicer's schematic netlist, the trim curve at every code at tt_25c and ff_m40c, before 2026-12-21.

| corner | range, mV | largest step, mV | limit, mV |
|---|---|---|---|
| tt_25c | +43.1, -50.7 | 2.12 (code -32 to -31) | 2 |
| ff_m40c | +46.9, -56.3 | 2.42 (code -32 to -31) | 2 |

Result: the weight-1 varactor still sits on the ref node alone, so its step follows that node's load, and the curve is steeper below code 0 than above it.
