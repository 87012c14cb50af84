# spacing_flat, attempt 2

Change: sixteen stages, bit 5 as one NMOS and one PMOS unit on every stage, bit 4 as NMOS on the first eight stages and PMOS on the last eight, bits 3 to 0 in groups of four.

Run: run tag vb, the delay sweep deck of benches/delay.py on the schematic netlists, ss_125c, 2026-12-20. tt_25c and ff_m40c were not run.

| corner | spacing change over the codes, ps | limit, ps |
|---|---|---|
| ss_125c | 5.80 | 1 |

Result: 6.2 ps at code 63 and 2.3 ps over the other codes, so the placement of the large bits is not what sets the drift.
