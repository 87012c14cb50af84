# Delay line units remember their last state

With the delay code stepped inside one transient, the delay at ss_125c kept moving for several nanoseconds after a change. After code 31 to 32 the first edge was 11.7 ps later than at code 31, and over the next 20 strobe periods the delay fell by another 4 ps, to a step of about 7.4 ps, against the specification's 5 ps. A unit that is switched off leaves its private node floating at the rail it was tied to, so the load keeps most of its capacitance until that node drifts. The same node starts at 0 V in a run that starts from rest, which is why the first delay bench, with one run per code, measured a step of 4.69 ps.

The first three recorded attempts at the step were each a run of benches/delay.py's deck on the schematic netlists (the quick runs step 13 codes in one transient, six strobe periods each: 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 31, 63; quick runs of the delay bench's deck, 2026-12-20).

| attempt | delay line | range at tt_25c, ss_125c, ff_m40c (ps) | largest step at ss_125c (ps) | result |
|---|---|---|---|---|
| 1 | 15-fin units with floating private nodes | 187.1, 224.0, 157.2 (full delay bench) | 7.48 | the step is over 5 ps from the units' memory |
| 2 | 15-fin units, each with a 1-fin device that ties its private node to the far rail while it is off | 126.2, 150.1, 110.8 (quick run; full sweep at ss_125c gave 150.1) | 3.42 (full sweep) | the step is met, but with 1.5 UI of range at tt_25c the model's deskew found no whole window touching neither end, and training failed (model bench at tt_25c) |
| 3 | as 2 with 21-fin units (26 fins for bit 0, 20 for bit 1) | 173.8, none, 155.4 (quick run) | none | at ss_125c the line loses strobe pulses from code 20 in a sweep; held at code 40 it passed 24 of 42 pulses to its output and at code 63 3 of 42 |

A tied-off unit still loads its stage with its overlap and fringe capacitance, which the floating node hid, so attempt 2 lost a third of the range and added about 70 ps at code 0. In attempt 3 every stage carries that off load as well as its switched load, and at ss_125c a stage with about 60 fins of load has edges too slow for a half-period strobe pulse to reach the next stage's threshold.

The later attempts tie an off unit's private node to the stage node instead of a rail, through a 1-fin device of the other type (PMOS for an NMOS load), with a 4-fin switch to the rail for the on state. The load's channel then follows its gate, so the off unit adds little more than its junctions, as the floating node did, and the node is driven in both states. Each attempt was a quick run of benches/delay.py's deck on the schematic netlist, 22 codes in one transient at six strobe periods each: 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 31, 63, then down through 48, 47, 32, 31, 16, 15, 8, 7 and 0. A code's delay is taken on the first strobe edge at least 100 ps after its change, as in the bench, and the largest step is over the adjacent codes of the list. The runs are quick runs of the delay bench's deck, named by their tag and corner, from 2026-12-20.

| attempt | run tag | delay line | code 0 delay at tt_25c, ss_125c, ff_m40c (ps) | range at tt_25c, ss_125c, ff_m40c (ps) | largest step at tt_25c, ss_125c, ff_m40c (ps) | result |
|---|---|---|---|---|---|---|
| 4 | va | sixteen stages placed as in attempt 1, 15-fin units tied to the stage node while off, bits 0 and 1 as groups of four 6-fin and 9-fin units | 280.5, 403.4, 202.1 | 178.3, 204.6, 151.3 | 3.01, 4.58, 2.81 | two visits of one code differ by at most 0.3 ps, so the memory is gone, but the spacing at ss_125c grows to 8.3 ps at code 63 (design failure note: clock spacing drifts with the delay code) |
| 5 | vc | twenty stages, bits 5 and 4 on the first sixteen, bits 3 and 2 on the last four | not taken | not taken | not taken | at ss_125c the code steps from 31 to 32, 47 to 32 and 31 to 16 moved load from one end of the line to the other, shrank a strobe pulse in flight to 53 ps at the line output, and the duty trim lost it |
| 6 | vd | twenty-four stages grouped in the same way | not taken | not taken | not taken | pulses lost at ss_125c at the steps from 15 to 16, 31 to 63, 63 to 48 and 47 to 32 |
| 7 | ve | twenty stages, each group of four carrying one or two groups of bit 5 and one of a lower bit | 296.1, 425.6, not run | 178.7, 214.4, not run | 2.99, 4.83, not run | no pulse lost, memory gone, step met |
| 8 | vf | as 7 with bit 0's units of 6 and 7 fins | not run, 425.7, 213.4 | not run, 215.0, 151.3 | not run, 4.22, 3.24 | no pulse lost, memory gone, step met at both corners run |

The full delay bench at ss_125c, run by hand on the line of attempt 8, gave attempt 8 a range of 214.8 ps and a largest step of 4.86 ps, from code 39 to 40, with the delay at code 0 at 425.7 ps and no lost pulse. Its tt_25c figures were not taken, and it differs from attempt 7 only by one fin on two of bit 0's units. The larger step at ss_125c comes at the carries, because bits 0 and 1 are made of smaller units whose node parasitics take a larger share of their load. The four extra stages cost about 30 ps at code 0 at tt_25c and 44 ps at ss_125c against the bench figures of attempt 1.

Attempt 8 met the step at ss_125c but added 44 ps at code 0, which the early eye of the trainer cannot spare (design review, T2), so it was not taken in.

The attempts from 9 on cut an off unit's load from its stage instead of tying it, with a transmission gate (a pass pair of an NMOS on the code bit and a PMOS on its inverse) between the stage node and the private node, and a gate load from the private node to a rail. An off unit then shows the stage only its pass pair's junctions, and the charge left on the private node cannot reach the stage. Most of these lines were first run alone, one code per run, driven by two inverters from an ideal 6 GHz pulse and loaded by inverters like the duty trim's inputs (static runs of the line alone, named by their tag, 2026-12-21). Such a run gives the line's own delay, which is about 180 ps less than the path's at ss_125c, and its range within about 2% of the delay bench's. The step is read on the rising edge, and the ratio is the range at ff_m40c over the range at ss_125c.

| attempt | run tag | delay line | code 0 delay (ps) | range (ps) | largest step at ss_125c (ps) | result |
|---|---|---|---|---|---|---|
| 9 | ta15, x16 | rvt pass pairs of 2 (ta15) or 1 fin (x16), 15 and 16-fin NMOS loads | line alone 140.9 at ss_125c (ta15) | none | none | the line alone loses every pulse at code 63 at ss_125c |
| 10 | w1, w2, w3 | rvt pass pairs, bits weighted by the fins of their loads (1 to 8 fins) | line alone 129.0 to 140.9 at ss_125c | none | none | bit 1's two 2-fin units weighed less than bit 0's two 1-fin units, because a unit's weight is mostly its pass pair's junctions and the private node's wire load, so the bits are weighted by counting units from here on |
| 11 | x8, s8 | 1-fin rvt pass pairs, 63 equal units with 8-fin NMOS loads (x8) or 4-fin NMOS and 4-fin PMOS loads (s8) | line alone 128.9 at ss_125c | x8: 225.8 at ss_125c, 126.7 at ff_m40c (ratio 0.56); s8: 234.3 at ss_125c | s8: 4.45 (line alone) | the line alone is 70 ps faster at code 0 than the line of attempt 1 from rest, but the ratio leaves no unit size for 142 ps at ff_m40c with a step under 5 ps. A quick run of the delay bench's deck at ss_125c on s8 (the 22-code walk of attempts 4 to 8) held every visited code to within 0.12 ps of its other visits, and lost a strobe pulse at the jump from code 63 to 48 |
| 12 | t2c2, t2c4, a2c4, a2c8, n4t2, n6t2, n8t1, n8t2, g_p6, g_sram6, g_slvt6, g_tgs, g_tgl | rvt stages, pass pairs of 1 or 2 fins or single pass devices, NMOS, PMOS, split, sram and slvt loads of 2 to 8 fins, sram and lvt pass pairs | line alone 128.9 to 140.5 at ss_125c | ratio 0.49 to 0.56 | 3.30 to 4.83 (line alone) | no rvt-stage variant reached a ratio of 0.6; single pass devices did worst (0.49) and NMOS loads best |
| 13 | f5 | rvt stages, 2-fin rvt pass pairs, 6-fin NMOS loads, bit 0 with a 2-fin NMOS and a 2-fin PMOS load | 322.5 at ss_125c (delay bench) | 254.0 at ss_125c (delay bench), 138.2 at ff_m40c (line alone) | 4.77, from code 41 to 42 (delay bench, settled) | settled to within 0.1 ps of settled starts at codes 8, 16, 32 and 48, but short of 142 ps at ff_m40c |
| 14 | h_inv_slvt, h_all_slvt, h8s, h12, h13 | slvt stages (h_inv_slvt) and slvt pass pairs, NMOS loads of 6 to 13 fins (8 slvt fins in h8s) | line alone 98.9 at ss_125c | ratio 0.57 to 0.63; h13: 244.3 at ss_125c, 154.6 at ff_m40c | h13: 4.99 (line alone), at the carries into bits 4 and 5 | the slvt line reaches the ratio, and the carries into bits 4 and 5 are too large |
| 15 | h13b | as h13 with one of the two bit-5 units on every stage and the bit-4 units on every other pair of stages at 12 fins | 204.1, 280.8 and 155.0 at tt_25c, ss_125c and ff_m40c (delay bench) | 186.2, 239.2 and 152.0 (delay bench) | 4.40, from code 41 to 42 (delay bench, settled; 4.42 on the first edge) | in the design |

Attempt 15 is the present line (section Delay line of the strobe path's reference). It meets the step with about 0.6 ps to spare at ss_125c, settles inside the sweep's hold, keeps 152 ps (1.82 UI) at ff_m40c, and its code 0 delay at ss_125c is 101 ps shorter than attempt 1's. Its figures and settled starts are given there. With every wire load doubled the path still loses or shrinks pulses at the top codes at ss_125c, which stays open.

A code change of many steps while the strobe runs can still lose a pulse. In the quick run of attempt 11 the jump from code 63 to 48 cut the delay by 76 ps between the rising and the falling edge of one pulse, which left it too short to pass. That is inherent to any line of this range whose code changes within a pulse, and the design does not rely on it: the trainer moves the code one step per word cycle while the strobe runs and makes larger moves while the strobe is stopped (petrel-link architecture, sections Ports and Training).

The memory outlasts the delay sweep's holds. A walk of codes 41 to 49 from rest (the delay_carry bench, runs by hand on 2026-12-21) gave code 47 a delay 1.05, 1.22 and 0.84 ps shorter at tt_25c, ss_125c and ff_m40c than the whole delay sweep, which had switched bit 4's units off at code 32, 75 strobe periods (12.5 ns) before code 47. Codes 48 and 49, where every unit that is off was switched off within the walk, came within 0.07 ps at tt_25c.

In the sign-off run of `.ci/run` on a clean clone of 0069733 (2026-12-21), which reads every code on the last whole edge pair of its hold, the present line gave a largest step of 3.43, 4.38 and 2.94 ps and a smallest step of 2.07, 2.97 and 1.46 ps at tt_25c, ss_125c and ff_m40c, and the first edge pair exceeded the settled delay by at most 0.08, 0.12 and 0.10 ps. delay_step has left the pending list.
