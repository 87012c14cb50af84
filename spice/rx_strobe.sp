* receiver strobe path: termination, reference, strobe receiver and delay line

.subckt rx_strobe strobe dly0 dly1 dly2 dly3 dly4 dly5 clk clkb vdd vss
Xterm strobe vss rx_term
Xref ref vdd vss vref_div
Xrx strobe ref rxout vdd vss strobe_rx
Xdly rxout dly0 dly1 dly2 dly3 dly4 dly5 clk clkb vdd vss strobe_dly

* stub and receiver load, 5 fF on the wire at typical with the receiver's own gate
Cstub strobe vss {4.4f*cscale}

* wire load between leaves
Cw_strobe strobe 0 {wire_c*cscale}
Cw_ref ref 0 {wire_c*cscale}
Cw_rxout rxout 0 {wire_c*cscale}
.ends
