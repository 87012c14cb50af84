# spacing_flat, attempt 4

Change: the present line, sixteen slvt stages with their units behind pass pairs, bit 0 with split NMOS and PMOS loads, and every other bit on pairs of adjacent stages (attempt 15 of the design failure note on the delay line's memory).

Run: run tag h13b, then the delay bench at each corner on the schematic netlists, 2026-12-21.

| corner | spacing change over the codes, ps | limit, ps |
|---|---|---|
| tt_25c | 1.51 | 1 |
| ss_125c | 1.48 | 1 |
| ff_m40c | 1.39 | 1 |

Result: within about 1.5 ps at every corner, against 3.2, 5.7 and 3.0 ps for attempt 1's line in the same bench, and still over 1 ps. A pair of like stages moves the spacing by about 0.3 ps a unit, with opposite signs for NMOS and PMOS loads, and the steady fall that remains grows with the line's load (design failure note Clock spacing drifts with the delay code). An unloaded last stage has not been tried.
