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

Attempt 8 meets the step at ss_125c but is not yet in the design. Taking it in means running the delay, model and lane benches again at the three corners and writing the model's parameter sets again, and its tt_25c and ff_m40c figures come from quick runs only. Its extra delay at code 0 moves the trained code down by about 13 codes for the same eye, so the path latency should stay where it is while that eye stays clear of code 0, which the model bench must show. The design keeps the line of attempt 1 for now, and delay_step stays in the pending list at about 7.4 ps.

The memory outlasts the delay sweep's holds. A walk of codes 41 to 49 from rest (the delay_carry bench, runs by hand on 2026-12-21) gave code 47 a delay 1.05, 1.22 and 0.84 ps shorter at tt_25c, ss_125c and ff_m40c than the whole delay sweep, which had switched bit 4's units off at code 32, 75 strobe periods (12.5 ns) before code 47. Codes 48 and 49, where every unit that is off was switched off within the walk, came within 0.07 ps at tt_25c.
