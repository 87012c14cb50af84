* 8:1 serialiser, d0 first on the wire

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 c6 c6b c3 c3b c15 c15b rst y vdd vss

* 1.5 GHz stage takes the logic's bits on the falling edge of c15, half a cycle after the logic's edge
Xm1 d0 d4 c15b c15 rst m1 vdd vss ser_mux2
Xm2 d2 d6 c15b c15 rst m2 vdd vss ser_mux2
Xm3 d1 d5 c15b c15 rst m3 vdd vss ser_mux2
Xm4 d3 d7 c15b c15 rst m4 vdd vss ser_mux2

* 3 GHz stage samples on the rising edge of c3b, half a c3 cycle after the edge that moves m1 to m4
Xm5 m1 m2 c3b c3 rst m5 vdd vss ser_mux2
Xm6 m3 m4 c3b c3 rst m6 vdd vss ser_mux2

* 6 GHz stage
Xm7 m5 m6 c6 c6b rst y vdd vss ser_mux2

* wire load between leaves
Cw_m1 m1 0 {wire_c*cscale}
Cw_m2 m2 0 {wire_c*cscale}
Cw_m3 m3 0 {wire_c*cscale}
Cw_m4 m4 0 {wire_c*cscale}
Cw_m5 m5 0 {wire_c*cscale}
Cw_m6 m6 0 {wire_c*cscale}
.ends ser8

* one serialiser behind its own phase buffer on the clock spine
.subckt tx_ser d0 d1 d2 d3 d4 d5 d6 d7 c6 c6b c3 c3b c15 c15b rst y vdd vss
Xbuf c6 c6b c3 c3b c15 c15b rst l6 l6b l3 l3b l15 l15b lrst vdd vss ser_clkbuf
Xser d0 d1 d2 d3 d4 d5 d6 d7 l6 l6b l3 l3b l15 l15b lrst y vdd vss ser8

* wire load between leaves
Cw_l6 l6 0 {wire_c*cscale}
Cw_l6b l6b 0 {wire_c*cscale}
Cw_l3 l3 0 {wire_c*cscale}
Cw_l3b l3b 0 {wire_c*cscale}
Cw_l15 l15 0 {wire_c*cscale}
Cw_l15b l15b 0 {wire_c*cscale}
Cw_lrst lrst 0 {wire_c*cscale}
.ends tx_ser

* the phase buffer of a serialiser that the deck does not simulate, loaded by its clock pins;
* the deck sets ser_pin_* to each pin's switching charge per volt, measured at the same corner
.subckt tx_ser_load c6 c6b c3 c3b c15 c15b rst vdd vss
Xbuf c6 c6b c3 c3b c15 c15b rst l6 l6b l3 l3b l15 l15b lrst vdd vss ser_clkbuf
Cpin_l6 l6 0 {ser_pin_c6}
Cpin_l6b l6b 0 {ser_pin_c6b}
Cpin_l3 l3 0 {ser_pin_c3}
Cpin_l3b l3b 0 {ser_pin_c3b}
Cpin_l15 l15 0 {ser_pin_c15}
Cpin_l15b l15b 0 {ser_pin_c15b}
Cw_lrst lrst 0 {wire_c*cscale}
.ends tx_ser_load
