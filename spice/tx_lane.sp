* transmitter lane: clock divider, data and strobe serialisers and drivers

.subckt tx_lane clk rst d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 s4 s5 s6 s7 clk_1g5 data strobe vdd vdds vss

* shared clock, on the strobe supply
Xdiv clk rst c6 c6b c3 c3b clk_1g5 c15b vdds vss tx_div

* data path
Xserd d0 d1 d2 d3 d4 d5 d6 d7 c6 c6b c3 c3b clk_1g5 c15b dser vdd vss ser8
Xpred dser dup ddn vdd vss tx_predriver
Xdrvd dup ddn data vdd vss tx_driver

* strobe path, a copy of the data path fed with 10101010
Xsers s0 s1 s2 s3 s4 s5 s6 s7 c6 c6b c3 c3b clk_1g5 c15b sser vdds vss ser8
Xpres sser sup sdn vdds vss tx_predriver
Xdrvs sup sdn strobe vdds vss tx_driver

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
