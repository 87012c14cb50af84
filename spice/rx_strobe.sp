* receiver strobe path: termination, reference, strobe receiver, delay line and duty trim

.subckt rx_strobe strobe dly0 dly1 dly2 dly3 dly4 dly5 duty0 duty1 duty2 duty3 duty4 duty5 clk clkb vdd vss
Xterm strobe vss rx_term
Xref ref vdd vss vref_div
Xrx strobe ref rxout vdd vss strobe_rx
Xdly rxout dly0 dly1 dly2 dly3 dly4 dly5 line lineb vdd vss strobe_dly
Xtrim line lineb duty0 duty1 duty2 duty3 duty4 duty5 clk clkb vdd vss duty_trim

* stub, so that the wire sees 5 fF at typical with the receiver's 24-fin input gate
Cstub strobe vss {3.1f*cscale}

* wire load between leaves
Cw_strobe strobe 0 {wire_c*cscale}
Cw_ref ref 0 {wire_c*cscale}
Cw_rxout rxout 0 {wire_c*cscale}
Cw_line line 0 {wire_c*cscale}
Cw_lineb lineb 0 {wire_c*cscale}
.ends rx_strobe
