transmitter divider with nine phase buffers
.include corner.inc
.include wires.inc
.option method=gear
.include cells.inc
.include levels.inc

* switching charge per volt of a serialiser's clock pins, from the pin run
.include pin_charges.inc

Vvdd vdd 0 pwl(0 0 1e-10 {vdd})

* half-rate clock and reset, each from 50 ohm
.include clock.inc

Xclock clk rst c6 c6b c3 c3b c15 c15b vdd 0 tx_clock
Clogic c15 0 {5f*cscale}

* nine phase buffers, each loaded by its serialiser's pins
Xload0 c6 c6b c3 c3b c15 c15b rst vdd 0 tx_ser_load
Xload1 c6 c6b c3 c3b c15 c15b rst vdd 0 tx_ser_load
Xload2 c6 c6b c3 c3b c15 c15b rst vdd 0 tx_ser_load
Xload3 c6 c6b c3 c3b c15 c15b rst vdd 0 tx_ser_load
Xload4 c6 c6b c3 c3b c15 c15b rst vdd 0 tx_ser_load
Xload5 c6 c6b c3 c3b c15 c15b rst vdd 0 tx_ser_load
Xload6 c6 c6b c3 c3b c15 c15b rst vdd 0 tx_ser_load
Xload7 c6 c6b c3 c3b c15 c15b rst vdd 0 tx_ser_load
Xload8 c6 c6b c3 c3b c15 c15b rst vdd 0 tx_ser_load

.include edges_tran.inc
.control
set noaskquit
set wr_singlescale
run
wrdata edges.txt v(c6) v(c6b) v(c3) v(c3b) v(c15) v(c15b) v(xload4.l6) v(xload4.l6b) v(xload4.l3) v(xload4.l3b) v(xload4.l15) v(xload4.l15b)
quit
.endc
.end
