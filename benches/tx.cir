transmitter with nine serialisers on the divider
.include corner.inc
.include wires.inc

* KLU takes about a sixth less CPU than the default solver here, on the same time points
.option method=gear klu
.include cells.inc
.include levels.inc

* switching charge per volt of a serialiser's clock pins, from the pin run
.include pin_charges.inc

Vvdd vdd 0 pwl(0 0 1e-10 {vdd})
Vdrv vdrv 0 pwl(0 0 1e-10 {vdd})

* half-rate clock and reset, each from 50 ohm
.include clock.inc

* the logic's 72 outputs, and the .tran line, which ends 0.7 ns after the last word
.include words.inc

Xclock clk rst c6 c6b c3 c3b c15 c15b vdd 0 tx_clock
Clogic c15 0 {5f*cscale}

* nine serialisers, each with its predriver and a driver into the 50 ohm termination
Xs0 d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 c6 c6b c3 c3b c15 c15b rst y0 vdd 0 tx_ser
Xp0 y0 up0 dn0 vdd 0 tx_predriver
Xd0 up0 dn0 out0 vdrv 0 tx_driver
Rload0 out0 0 {50*rscale}
Cw_y0 y0 0 {wire_c*cscale}
Cw_up0 up0 0 {wire_c*cscale}
Cw_dn0 dn0 0 {wire_c*cscale}
Cw_out0 out0 0 {wire_c*cscale}

Xs1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 c6 c6b c3 c3b c15 c15b rst y1 vdd 0 tx_ser
Xp1 y1 up1 dn1 vdd 0 tx_predriver
Xd1 up1 dn1 out1 vdrv 0 tx_driver
Rload1 out1 0 {50*rscale}
Cw_y1 y1 0 {wire_c*cscale}
Cw_up1 up1 0 {wire_c*cscale}
Cw_dn1 dn1 0 {wire_c*cscale}
Cw_out1 out1 0 {wire_c*cscale}

Xs2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 c6 c6b c3 c3b c15 c15b rst y2 vdd 0 tx_ser
Xp2 y2 up2 dn2 vdd 0 tx_predriver
Xd2 up2 dn2 out2 vdrv 0 tx_driver
Rload2 out2 0 {50*rscale}
Cw_y2 y2 0 {wire_c*cscale}
Cw_up2 up2 0 {wire_c*cscale}
Cw_dn2 dn2 0 {wire_c*cscale}
Cw_out2 out2 0 {wire_c*cscale}

Xs3 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 c6 c6b c3 c3b c15 c15b rst y3 vdd 0 tx_ser
Xp3 y3 up3 dn3 vdd 0 tx_predriver
Xd3 up3 dn3 out3 vdrv 0 tx_driver
Rload3 out3 0 {50*rscale}
Cw_y3 y3 0 {wire_c*cscale}
Cw_up3 up3 0 {wire_c*cscale}
Cw_dn3 dn3 0 {wire_c*cscale}
Cw_out3 out3 0 {wire_c*cscale}

Xs4 d4_0 d4_1 d4_2 d4_3 d4_4 d4_5 d4_6 d4_7 c6 c6b c3 c3b c15 c15b rst y4 vdd 0 tx_ser
Xp4 y4 up4 dn4 vdd 0 tx_predriver
Xd4 up4 dn4 out4 vdrv 0 tx_driver
Rload4 out4 0 {50*rscale}
Cw_y4 y4 0 {wire_c*cscale}
Cw_up4 up4 0 {wire_c*cscale}
Cw_dn4 dn4 0 {wire_c*cscale}
Cw_out4 out4 0 {wire_c*cscale}

Xs5 d5_0 d5_1 d5_2 d5_3 d5_4 d5_5 d5_6 d5_7 c6 c6b c3 c3b c15 c15b rst y5 vdd 0 tx_ser
Xp5 y5 up5 dn5 vdd 0 tx_predriver
Xd5 up5 dn5 out5 vdrv 0 tx_driver
Rload5 out5 0 {50*rscale}
Cw_y5 y5 0 {wire_c*cscale}
Cw_up5 up5 0 {wire_c*cscale}
Cw_dn5 dn5 0 {wire_c*cscale}
Cw_out5 out5 0 {wire_c*cscale}

Xs6 d6_0 d6_1 d6_2 d6_3 d6_4 d6_5 d6_6 d6_7 c6 c6b c3 c3b c15 c15b rst y6 vdd 0 tx_ser
Xp6 y6 up6 dn6 vdd 0 tx_predriver
Xd6 up6 dn6 out6 vdrv 0 tx_driver
Rload6 out6 0 {50*rscale}
Cw_y6 y6 0 {wire_c*cscale}
Cw_up6 up6 0 {wire_c*cscale}
Cw_dn6 dn6 0 {wire_c*cscale}
Cw_out6 out6 0 {wire_c*cscale}

Xs7 d7_0 d7_1 d7_2 d7_3 d7_4 d7_5 d7_6 d7_7 c6 c6b c3 c3b c15 c15b rst y7 vdd 0 tx_ser
Xp7 y7 up7 dn7 vdd 0 tx_predriver
Xd7 up7 dn7 out7 vdrv 0 tx_driver
Rload7 out7 0 {50*rscale}
Cw_y7 y7 0 {wire_c*cscale}
Cw_up7 up7 0 {wire_c*cscale}
Cw_dn7 dn7 0 {wire_c*cscale}
Cw_out7 out7 0 {wire_c*cscale}

Xs8 d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 d8_6 d8_7 c6 c6b c3 c3b c15 c15b rst y8 vdd 0 tx_ser
Xp8 y8 up8 dn8 vdd 0 tx_predriver
Xd8 up8 dn8 out8 vdrv 0 tx_driver
Rload8 out8 0 {50*rscale}
Cw_y8 y8 0 {wire_c*cscale}
Cw_up8 up8 0 {wire_c*cscale}
Cw_dn8 dn8 0 {wire_c*cscale}
Cw_out8 out8 0 {wire_c*cscale}

.control
set noaskquit
set wr_singlescale
run
wrdata tx.txt v(clk) v(rst) v(c6) v(c6b) v(c3) v(c3b) v(c15) v(c15b) i(vdrv) i(vvdd)
+ v(y0) v(out0) v(xs0.l3b) v(xs0.l6) v(xs0.xser.m1) v(xs0.xser.m2) v(xs0.xser.m3) v(xs0.xser.m4) v(xs0.xser.m5) v(xs0.xser.m6)
+ v(y1) v(out1) v(xs1.l3b) v(xs1.l6) v(xs1.xser.m1) v(xs1.xser.m2) v(xs1.xser.m3) v(xs1.xser.m4) v(xs1.xser.m5) v(xs1.xser.m6)
+ v(y2) v(out2) v(xs2.l3b) v(xs2.l6) v(xs2.xser.m1) v(xs2.xser.m2) v(xs2.xser.m3) v(xs2.xser.m4) v(xs2.xser.m5) v(xs2.xser.m6)
+ v(y3) v(out3) v(xs3.l3b) v(xs3.l6) v(xs3.xser.m1) v(xs3.xser.m2) v(xs3.xser.m3) v(xs3.xser.m4) v(xs3.xser.m5) v(xs3.xser.m6)
+ v(y4) v(out4) v(xs4.l3b) v(xs4.l6) v(xs4.xser.m1) v(xs4.xser.m2) v(xs4.xser.m3) v(xs4.xser.m4) v(xs4.xser.m5) v(xs4.xser.m6)
+ v(y5) v(out5) v(xs5.l3b) v(xs5.l6) v(xs5.xser.m1) v(xs5.xser.m2) v(xs5.xser.m3) v(xs5.xser.m4) v(xs5.xser.m5) v(xs5.xser.m6)
+ v(y6) v(out6) v(xs6.l3b) v(xs6.l6) v(xs6.xser.m1) v(xs6.xser.m2) v(xs6.xser.m3) v(xs6.xser.m4) v(xs6.xser.m5) v(xs6.xser.m6)
+ v(y7) v(out7) v(xs7.l3b) v(xs7.l6) v(xs7.xser.m1) v(xs7.xser.m2) v(xs7.xser.m3) v(xs7.xser.m4) v(xs7.xser.m5) v(xs7.xser.m6)
+ v(y8) v(out8) v(xs8.l3b) v(xs8.l6) v(xs8.xser.m1) v(xs8.xser.m2) v(xs8.xser.m3) v(xs8.xser.m4) v(xs8.xser.m5) v(xs8.xser.m6)
quit
.endc
.end
