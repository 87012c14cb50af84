transmitter clock pins of one serialiser
.include corner.inc
.include wires.inc
.option method=gear
.include cells.inc
.include levels.inc

Vvdd vdd 0 pwl(0 0 1e-10 {vdd})

* half-rate clock and reset, each from 50 ohm
.include clock.inc

Xclock clk rst c6 c6b c3 c3b c15 c15b vdd 0 tx_clock
Clogic c15 0 {5f*cscale}
Xbuf c6 c6b c3 c3b c15 c15b rst l6 l6b l3 l3b l15 l15b lrst vdd 0 ser_clkbuf

* a 0 V source in each clock pin of the serialiser
Vsense_c6 l6 pin_c6 0
Vsense_c6b l6b pin_c6b 0
Vsense_c3 l3 pin_c3 0
Vsense_c3b l3b pin_c3b 0
Vsense_c15 l15 pin_c15 0
Vsense_c15b l15b pin_c15b 0

* the strobe word 10101010 on the data pins
Vd0 d0 0 {vdd*1}
Vd1 d1 0 {vdd*0}
Vd2 d2 0 {vdd*1}
Vd3 d3 0 {vdd*0}
Vd4 d4 0 {vdd*1}
Vd5 d5 0 {vdd*0}
Vd6 d6 0 {vdd*1}
Vd7 d7 0 {vdd*0}
Xser d0 d1 d2 d3 d4 d5 d6 d7 pin_c6 pin_c6b pin_c3 pin_c3b pin_c15 pin_c15b lrst y vdd 0 ser8
Cy y 0 {1f*cscale}

.include pins_tran.inc
.control
set noaskquit
set wr_singlescale
run
wrdata pins.txt v(c15) v(pin_c6) i(vsense_c6) i(vsense_c6b) i(vsense_c3) i(vsense_c3b) i(vsense_c15) i(vsense_c15b)
quit
.endc
.end
