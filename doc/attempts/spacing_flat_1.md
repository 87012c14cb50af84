# spacing_flat, attempt 1

Change: bits 0 and 1 of the strobe delay line as groups of four smaller units on two NMOS and two PMOS stages, sixteen stages, off units tied to the stage node.

Run: run tag va, the delay sweep deck of benches/delay.py on the schematic netlists, 22 codes in one transient, 2026-12-20.

| corner | spacing change over the codes, ps | limit, ps |
|---|---|---|
| tt_25c | 2.68 | 1 |
| ss_125c | 8.18 | 1 |
| ff_m40c | 2.66 | 1 |

Result: codes 0 to 7 stayed within 0.15 ps at tt_25c and ss_125c, but the spacing rose to 8.3 ps at code 63 at ss_125c. Analysis in the design failure note Clock spacing drifts with the delay code.
