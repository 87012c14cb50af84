# spacing_flat, attempt 3

Change: twenty stages in five groups of four, so that each stage carries about three units at code 63 instead of four.

Run: run tags ve (tt_25c) and vf (ss_125c, ff_m40c), the delay sweep deck of benches/delay.py on the schematic netlists, 2026-12-20.

| corner | spacing change over the codes, ps | limit, ps |
|---|---|---|
| tt_25c | 2.09 | 1 |
| ss_125c | 1.79 | 1 |
| ff_m40c | 2.30 | 1 |

Result: the steep rise at ss_125c is mostly gone (1.5 ps at code 63, 0.9 ps over the other codes), and the steady fall at tt_25c and ff_m40c remains.
