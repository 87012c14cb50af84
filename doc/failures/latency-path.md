# Path latency above two word cycles

The model put the path latency d, from the transmitter's word-clock edge to the receiver's write edge, at 2.59, 2.65 and 2.54 word cycles at tt_25c, ss_125c and ff_m40c, against the specification's bound of two word cycles for serialiser, wire and deserialiser. d is 1.25 word cycles (20 UI, from the launch of a word's first bit to the write tick that stores it, counted in strobe edges) plus T_ser, the strobe's flight, the strobe delay and rx_div4's delay. The write tick is already the earliest one at which the word is complete for every slip from 0 to 7, because a demux word reaches the logic five strobe edges after its last bit, so the count FILL_EDGES = 9 cannot come down. T_ser was the cause. ser_retime took the word on the rising edge of clk_1g5 after the one that launched it, and m1 to m4, m5 and m6, and m7 each added the wait for their own edge, so the first bit left about 1.4 ns after the launching edge.

Each attempt below gives d from model.latency (serialiser_delay simulated on the schematic netlists, with strobe_ps, the slicers' reference, rx_div4's start and the trained delay code from runs of the same tree before the change). The strobe delay is the delay bench's line, 172 + 3.0 code ps at tt_25c, 254 + 3.6 code at ss_125c and 121 + 2.5 code at ff_m40c, at the codes 35, 29 and 30 that model.training chose on the model's parameter sets with that line.

| attempt | change | d at tt_25c, ss_125c, ff_m40c | T_ser at tt_25c, ps |
|---|---|---|---|
| before | | 2.593, 2.647, 2.537 | 1396 |
| 1 | ser_retime on the falling edge of c15, m1 to m4 on its rising edge | 2.343, 2.397, 2.287 | 1063 |

Attempt 1 saved half a 1.5 GHz cycle. The transmitter bench passed at ss_125c and ff_m40c with 288 bits each and no wrong bit, the retime hand-off at 307 ps of setup and 357 ps of hold at ss_125c, the other hand-offs unchanged.
