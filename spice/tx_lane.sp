* transmitter lane: clock divider on its spine, data and strobe serialisers and drivers

* the divider and the spine wire that carries its phases across the nine serialisers
* (0.2 fF/um over 80 um, 16 fF a phase)
.subckt tx_clock clk rst c6 c6b c3 c3b c15 c15b vdd vss
Xdiv clk rst c6 c6b c3 c3b c15 c15b vdd vss tx_div
Cspine_c6 c6 0 {spine_c*cscale}
Cspine_c6b c6b 0 {spine_c*cscale}
Cspine_c3 c3 0 {spine_c*cscale}
Cspine_c3b c3b 0 {spine_c*cscale}
Cspine_c15 c15 0 {spine_c*cscale}
Cspine_c15b c15b 0 {spine_c*cscale}
.ends tx_clock

.subckt tx_lane clk rst d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 s4 s5 s6 s7 clk_1g5 data strobe vdd vdds vss

* shared clock, on the strobe supply
Xclock clk rst c6 c6b c3 c3b clk_1g5 c15b vdds vss tx_clock

* data path
Xserd d0 d1 d2 d3 d4 d5 d6 d7 c6 c6b c3 c3b clk_1g5 c15b rst dser vdd vss tx_ser
Xpred dser dup ddn vdd vss tx_predriver
Xdrvd dup ddn data vdd vss tx_driver

* strobe path, a copy of the data path fed with 10101010
Xsers s0 s1 s2 s3 s4 s5 s6 s7 c6 c6b c3 c3b clk_1g5 c15b rst sser vdds vss tx_ser
Xpres sser sup sdn vdds vss tx_predriver
Xdrvs sup sdn strobe vdds vss tx_driver

* phase buffers of the other seven serialisers on the spine
Xload1 c6 c6b c3 c3b clk_1g5 c15b rst vdds vss tx_ser_load
Xload2 c6 c6b c3 c3b clk_1g5 c15b rst vdds vss tx_ser_load
Xload3 c6 c6b c3 c3b clk_1g5 c15b rst vdds vss tx_ser_load
Xload4 c6 c6b c3 c3b clk_1g5 c15b rst vdds vss tx_ser_load
Xload5 c6 c6b c3 c3b clk_1g5 c15b rst vdds vss tx_ser_load
Xload6 c6 c6b c3 c3b clk_1g5 c15b rst vdds vss tx_ser_load
Xload7 c6 c6b c3 c3b clk_1g5 c15b rst vdds vss tx_ser_load

* wire load between leaves
Cw_c6 c6 0 {wire_c*cscale}
Cw_c6b c6b 0 {wire_c*cscale}
Cw_c3 c3 0 {wire_c*cscale}
Cw_c3b c3b 0 {wire_c*cscale}
Cw_clk_1g5 clk_1g5 0 {wire_c*cscale}
Cw_c15b c15b 0 {wire_c*cscale}
Cw_dser dser 0 {wire_c*cscale}
Cw_dup dup 0 {wire_c*cscale}
Cw_ddn ddn 0 {wire_c*cscale}
Cw_sser sser 0 {wire_c*cscale}
Cw_sup sup 0 {wire_c*cscale}
Cw_sdn sdn 0 {wire_c*cscale}
.ends tx_lane
