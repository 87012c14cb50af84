# Path latency above two word cycles

The model put the path latency d, from the transmitter's word-clock edge to the receiver's write edge, at 2.59, 2.65 and 2.54 word cycles at tt_25c, ss_125c and ff_m40c, against the specification's bound of two word cycles for serialiser, wire and deserialiser. d is 1.25 word cycles (20 UI, from the launch of a word's first bit to the write tick that stores it, counted in strobe edges) plus T_ser, the strobe's flight, the strobe delay and rx_div4's delay. The write tick is already the earliest one at which the word is complete for every slip from 0 to 7, because a demux word reaches the logic five strobe edges after its last bit, so the count FILL_EDGES = 9 cannot come down. T_ser was the cause. ser_retime took the word on the rising edge of clk_1g5 after the one that launched it, and m1 to m4, m5 and m6, and m7 each added the wait for their own edge, so the first bit left about 1.4 ns after the launching edge.

Each attempt below gives d from model.latency (serialiser_delay simulated on the schematic netlists, with strobe_ps, the slicers' reference, rx_div4's start and the trained delay code from runs of the same tree before the change). The strobe delay is the delay bench's line, 172 + 3.0 code ps at tt_25c, 254 + 3.6 code at ss_125c and 121 + 2.5 code at ff_m40c, at the codes 35, 29 and 30 that model.training chose on the model's parameter sets with that line.

| attempt | change | d at tt_25c, ss_125c, ff_m40c | T_ser at tt_25c, ps |
|---|---|---|---|
| before | | 2.593, 2.647, 2.537 | 1396 |
| 1 | ser_retime on the falling edge of c15, m1 to m4 on its rising edge | 2.343, 2.397, 2.287 | 1063 |
| 2 | no retime stage, m1 to m4 take the logic's bits on the falling edge of c15, m5 and m6 on c3b | 1.968, 2.022, 1.912 | 563 |
| 3 | as 2, with the strobe two bits ahead of the data in petrel_tx | 1.843, 1.897, 1.787 | 396 |
| 4 | deskew takes the earliest interior window at least three quarters as long as the longest, on the model bench's parameter sets of 2026-12-20 | 1.903, 1.952, 1.846 | 396 |

Attempt 1 saved half a 1.5 GHz cycle. The transmitter bench passed at ss_125c and ff_m40c with 288 bits each and no wrong bit, the retime hand-off at 307 ps of setup and 357 ps of hold at ss_125c, the other hand-offs unchanged.

Attempt 2 took the whole wait of the retime stage out. The input latches of m1 to m4 sample the logic's bits on the serialiser's own phase, as ser_retime did, and m5 and m6 went back to c3b, which the phase buffers now allow with 63 ps of setup at ss_125c. The first bit leaves m7 at the third rising edge of l6 after the logic's edge, the earliest that the falling edge of c15 allows. The transmitter bench (its hand-off table changed to the new stages) passed at ss_125c with no wrong bit in 288. At ff_m40c its main run stopped with "timestep too small" at 1.806 ns with the bench's maximum step of 3 ps, a collapse that did not move with 0.15 fF more on the inputs or a smaller gmin, and that does not come at a maximum step of 2.5 ps. With 2.5 ps the run passed (423.8X). d at ss_125c stayed above 2.0, because the strobe delay there is 4.3 UI and rx_div4 adds 82 ps.

Attempt 3 moved the strobe two bits ahead of the data. The write tick counts strobe edges, so it comes two UI sooner, and the slip falls by two. This holds while the trained delay samples at least two bits after the strobe edge's own bit, which it does at all three corners (slips 1, 2 and 0 in the logic bench). At ff_m40c the delay codes 0 to 13 sample only one bit after, and a word would then be written one word late, so a DELAY override must keep above them. The logic bench passed with no failed check, no latency case and no wake error out of 99, the reset test, the retimer bench and pytest passed. The serialiser is that of attempt 2, so its transmitter bench figures hold. In attempt 3 T_ser runs to the strobe's first launch, which leads the word's first bit by two UI.

With attempt 3, d is at most 1.90 word cycles, 0.10 under the bound at ss_125c, the slowest corner. These figures come from model.latency alone. The model bench, the lane bench and the delay and slicer benches were not run with the change.

The model bench, run on 2026-12-20 with the strobe path that has the duty trim after the delay line and a clock buffer in each lane, gives d = 1.910, 2.023 and 1.851 word cycles at tt_25c, ss_125c and ff_m40c. The trim and the buffer add about 130 ps at code 0 at ss_125c (381 ps against 254 ps for the line alone), so the earliest whole eye that the trainer finds there lies one strobe period later, at code 39 (about 520 ps), and d rose by about 0.125 word cycle. The bound is missed by 0.023 word cycle at ss_125c, and the row stays in the pending list at that figure after three recorded attempts.

After rx_div4's phase buffers were lightened (design failure note: divide-by-four skipped an edge at the slow corner) and the model took in the transmitter's strobe duty error, the model bench gave d = 1.903, 2.014 and 1.846 word cycles (model bench runs of 2026-12-20). The faster divider moved d by 0.009 word cycle at ss_125c, and the row stays in the pending list at 2.014.

Attempt 4 changed the deskew rule in petrel_trainer and model.training. The trainer took the longest passing window that touches neither end, and at ss_125c the later eye (codes 29 to 49) is one code longer than the earlier one (codes 7 to 26), because the line's step is coarser over the lower codes. It now takes the earliest such window whose length is at least three quarters of the longest one's (4 length >= 3 longest), which still refuses a short run of marginal codes beside an eye. On the committed parameter sets from the model bench runs of 2026-12-20, model.training chose code 16 (duty 22) at ss_125c instead of 39 (duty 23), 82.0 ps less strobe delay, and the codes at tt_25c (32) and ff_m40c (35) stayed. d is the set's latency_words moved by that delay over one word cycle (1333 ps), the only term of model.latency that the code changes. That gives 1.903, 1.952 and 1.846 word cycles, 0.048 under the bound at ss_125c. The model bench was not run with the rule, so these figures do not come from new circuit runs.

The logic bench of 2026-12-21 trained the RTL to code 16 at ss_125c with no failed check of 378, no latency case and no wake error. With the strobe moved later in 1 ps steps over one UI, model training took the earliest interior eye at all 84 phases at tt_25c and ss_125c and at the 80 of ff_m40c that have one (design failure note: no interior window at four data phases at the fast corner). On the same maps the old rule missed it at 15 phases at tt_25c and 69 at ss_125c, and a rule of "within two codes of the longest" at 1 and 9. The margin depends on where the earliest eye lies. The early eye at ss_125c starts 25.6 ps above code 0. In the same phase sweep, a strobe 25 ps or more later than in the set pushes that eye below code 0, the trainer takes the next one a UI later, and d lies between 2.012 and 2.017. The strobe path's delay at code 0 must therefore not grow by more than about 25 ps at ss_125c.

With the rule of attempt 4 and the delay line of transmission-gated unit loads, whose delay at code 0 is 67, 111 and 40 ps shorter at tt_25c, ss_125c and ff_m40c with the stronger spine driver, the model bench in the sign-off run of `.ci/run` on a clean clone of 0069733 (2026-12-21) gave d = 1.838, 1.889 and 1.781 word cycles at trained delay codes 29, 25 and 20. The row path_latency is met at every corner with at least 0.11 word cycle to spare and has left the pending list.
