# Clock spacing drifts with the delay code

The delay bench measured the spacing from a rising edge of sclk to the next rising edge of sclkb moving by 3.15, 5.84 and 2.91 ps over the 64 delay codes at tt_25c, ss_125c and ff_m40c, against the 1 ps that a duty trim made at one code needs to hold at another. Two causes were found. Bit 0 was a single PMOS unit on one stage and bit 1 a pair of NMOS units, so each odd code lengthened the spacing by about 1 ps at ss_125c. In a chain of inverters at ss_125c (a characterisation run with 15-fin loads in groups of four stages), a pair of stages with like loads moved the spacing by about 0.3 ps a unit, with opposite signs for NMOS and PMOS loads, so only a group of two NMOS and two PMOS stages cancels it. The rest grows with the line's load. At tt_25c and ff_m40c the spacing falls steadily by about 2 ps from code 0 to 63. At ss_125c it stays within about 1 ps to code 32, apart from bit 0's ripple, and then rises steeply, to 5.7 ps at code 63 in the bench and 8.3 ps in attempt 1 below.

A static run of the line of attempt 1 alone at ss_125c, driven by a clean inverter with the duty trim as its load (static run of the line alone, tag va, ss_125c), moved the spacing by only -1.8 ps from code 0 to 63, and the duty error at the end of each group of four stages stayed within 2 ps without growing along the line. In the same static run the last stage added no duty error of its own at code 0. In the path, the line's output at code 0 is high for 5.6 ps more than half a period at ss_125c, which points to the strobe receiver, and at code 63 for about 13 ps more. The steep rise at ss_125c is therefore taken to be the received strobe's duty error, stretched by stages whose edges at the top codes no longer settle within a half period. Fewer units on each stage settle faster.

The attempts were quick runs of benches/delay.py's deck on the schematic netlists (22 codes in one transient, described in the design failure note on the delay line's memory), from 2026-12-20. The spacing is taken on the first edge after each change, as in the bench, and the figure is its largest less its smallest value over the list.

| attempt | run tag | change | spacing change at tt_25c, ss_125c, ff_m40c (ps) | result |
|---|---|---|---|---|
| 1 | va | bits 0 and 1 as groups of four smaller units on two NMOS and two PMOS stages, sixteen stages, off units tied to the stage node | 2.68, 8.18, 2.66 | codes 0 to 7 within 0.15 ps at tt_25c and ss_125c, but 8.3 ps at code 63 at ss_125c |
| 2 | vb | sixteen stages, bit 5 as one NMOS and one PMOS unit on every stage, bit 4 as NMOS on the first eight stages and PMOS on the last eight, bits 3 to 0 in groups of four | not run, 5.80, not run | 6.2 ps at code 63, 2.3 ps over the other codes, so the placement of the large bits is not what sets the drift |
| 3 | ve, vf | twenty stages in five groups of four, so that each stage carries about three units at code 63 instead of four | 2.09 (ve), 1.79 (vf), 2.30 (vf) | the steep rise at ss_125c is mostly gone (1.5 ps at code 63, 0.9 ps over the other codes), and the steady fall at tt_25c and ff_m40c remains |
| 4 | h13b | the line of attempt 15 of the design failure note on the delay line's memory: sixteen slvt stages, units behind pass pairs, bit 0 with split NMOS and PMOS loads, every other bit on pairs of adjacent stages | 1.51, 1.48, 1.39 (delay bench) | within about 1.5 ps at every corner, against 3.2, 5.7 and 3.0 ps for attempt 1's line in the same bench, but still over 1 ps |

The line of attempt 4 is in the design. Its spacing was read by the delay bench at each corner on 2026-12-21, on the first edge after each change as the bench prints it. Read on the last edge pair of each code's hold it moved by 1.53, 1.56 and 1.43 ps. spacing_flat stays open. At tt_25c the spacing still falls steadily, by about 1.4 ps from code 0 to 63. At ss_125c it stays within about 0.6 ps up to code 55 and rises by about 1 ps over the top eight codes, and at ff_m40c it has no trend but moves by up to 0.5 ps from one code to the next, mostly with bit 0. The steady part was not traced further, and an unloaded last stage has not been tried.
