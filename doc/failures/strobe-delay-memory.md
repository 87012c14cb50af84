# Delay line units remember their last state

With the delay code stepped inside one transient, the delay at ss_125c kept moving for several nanoseconds after a change. After code 31 to 32 the first edge was 11.7 ps later than at code 31, and over the next 20 strobe periods the delay fell by another 4 ps, to a step of about 7.4 ps, against the specification's 5 ps. A unit that is switched off leaves its private node floating at the rail it was tied to, so the load keeps most of its capacitance until that node drifts. The same node starts at 0 V in a run that starts from rest, which is why the first delay bench, with one run per code, measured a step of 4.69 ps.

Three recorded attempts at the step, each a run of benches/delay.py's deck on the schematic netlists (the quick runs step 13 codes in one transient, six strobe periods each: 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 31, 63; folders under /work/runs/main on 2026-12-20):

| attempt | delay line | range at tt_25c, ss_125c, ff_m40c (ps) | largest step at ss_125c (ps) | result |
|---|---|---|---|---|
| 1 | 15-fin units with floating private nodes | 187.1, 224.0, 157.2 (full delay bench) | 7.48 | the step is over 5 ps from the units' memory |
| 2 | 15-fin units, each with a 1-fin device that ties its private node to the far rail while it is off | 126.2, 150.1, 110.8 (quick run; full sweep at ss_125c gave 150.1) | 3.42 (full sweep) | the step is met, but with 1.5 UI of range at tt_25c the model's deskew found no whole window touching neither end, and training failed (model bench at tt_25c) |
| 3 | as 2 with 21-fin units (26 fins for bit 0, 20 for bit 1) | 173.8, none, 155.4 (quick run) | none | at ss_125c the line loses strobe pulses from code 20 in a sweep; held at code 40 it passed 24 of 42 pulses to its output and at code 63 3 of 42 |

A tied-off unit still loads its stage with its overlap and fringe capacitance, which the floating node hid, so attempt 2 lost a third of the range and added about 70 ps at code 0. In attempt 3 every stage carries that off load as well as its switched load, and at ss_125c a stage with about 60 fins of load has edges too slow for a half-period strobe pulse to reach the next stage's threshold. The range at a corner is the switched capacitance over the stage current, so the range of attempt 2 with edges that pass the strobe at ss_125c needs more stages, each lightly loaded (about 20 stages of 19-fin units), at about 50 ps more delay at code 0. That line has not been built. The design keeps the line of attempt 1, whose memory makes the trainer's sweep see a step of up to 7.5 ps at the carries from code 15 to 16 and 31 to 32, and delay_step stays in the pending list at that figure.
