rx_div4 from reset, with one lane's demux4
.include header.sp
.include cells.sp
.include wire.sp
.include demux_pins.sp

* the run starts from stored ring states (uic)
Vdd vdd 0 {vdd}

* strobe clock and reset at the corner's supply
.include strobe.sp
Vlow low 0 0

* cleared divider with the two demux4 of one lane
Rclk_r clk_src clk_r 50
Rclkb_r clkb_src clkb_r 50
Xr clk_r clkb_r rst r_ph0 r_ph1 r_ph2 r_ph3 r_ph0b r_ph1b r_ph2b r_ph3b r_clk_1g5 vdd 0 rx_div4
Xdemux_a low rst r_ph1 r_ph3 r_ph1b r_ph3b r_ph0 qa0 qa1 qa2 qa3 vdd 0 demux4
Cqa0 qa0 0 {2f*cscale}
Cqa1 qa1 0 {2f*cscale}
Cqa2 qa2 0 {2f*cscale}
Cqa3 qa3 0 {2f*cscale}
Xdemux_b low rst r_ph2 r_ph0b r_ph2b r_ph0 r_ph1 qb0 qb1 qb2 qb3 vdd 0 demux4
Cqb0 qb0 0 {2f*cscale}
Cqb1 qb1 0 {2f*cscale}
Cqb2 qb2 0 {2f*cscale}
Cqb3 qb3 0 {2f*cscale}

* spine and the other demux4 clock pins
Cspine_r_ph0 r_ph0 0 {spine_c*cscale}
Cpins_r_ph0 r_ph0 0 {demux_pins_14}
Cw_pins_r_ph0 r_ph0 0 {14*wire_c*cscale}
Cspine_r_ph1 r_ph1 0 {spine_c*cscale}
Cpins_r_ph1 r_ph1 0 {demux_pins_14}
Cw_pins_r_ph1 r_ph1 0 {14*wire_c*cscale}
Cspine_r_ph2 r_ph2 0 {spine_c*cscale}
Cpins_r_ph2 r_ph2 0 {demux_pins_7}
Cw_pins_r_ph2 r_ph2 0 {7*wire_c*cscale}
Cspine_r_ph3 r_ph3 0 {spine_c*cscale}
Cpins_r_ph3 r_ph3 0 {demux_pins_7}
Cw_pins_r_ph3 r_ph3 0 {7*wire_c*cscale}
Cspine_r_ph0b r_ph0b 0 {spine_c*cscale}
Cpins_r_ph0b r_ph0b 0 {demux_pins_7}
Cw_pins_r_ph0b r_ph0b 0 {7*wire_c*cscale}
Cspine_r_ph1b r_ph1b 0 {spine_c*cscale}
Cpins_r_ph1b r_ph1b 0 {demux_pins_7}
Cw_pins_r_ph1b r_ph1b 0 {7*wire_c*cscale}
Cspine_r_ph2b r_ph2b 0 {spine_c*cscale}
Cpins_r_ph2b r_ph2b 0 {demux_pins_7}
Cw_pins_r_ph2b r_ph2b 0 {7*wire_c*cscale}
Cspine_r_ph3b r_ph3b 0 {spine_c*cscale}
Cpins_r_ph3b r_ph3b 0 {demux_pins_7}
Cw_pins_r_ph3b r_ph3b 0 {7*wire_c*cscale}
Clogic_r_ r_clk_1g5 0 {5f*cscale}

* cleared state 0000, clock pins settled low
.ic v(clk_r)=0 v(clkb_r)={vdd}
+ v(xr.stage0_high_x)=0 v(xr.stage0_high_y)={vdd} v(xr.stage0_mux)={vdd} v(xr.stage0_q)=0
+ v(xr.stage1_high_x)=0 v(xr.stage1_high_y)={vdd} v(xr.stage1_mux)={vdd} v(xr.stage1_q)=0
+ v(xr.stage2_high_x)=0 v(xr.stage2_high_y)={vdd} v(xr.stage2_mux)={vdd} v(xr.stage2_q)=0
+ v(xr.stage3_high_x)=0 v(xr.stage3_high_y)={vdd} v(xr.stage3_mux)={vdd} v(xr.stage3_q)=0

.option method=gear
.tran 0.5p {divider_stop} 0 1p uic

.control
set noaskquit
set wr_singlescale
run
wrdata divider.txt v(clk_r) v(r_ph0) v(r_ph1) v(r_ph2) v(r_ph3) v(r_ph0b) v(r_ph1b) v(r_ph2b) v(r_ph3b) v(xr.stage0_q) v(xr.stage1_q) v(xr.stage2_q) v(xr.stage3_q)
quit
.endc
.end
