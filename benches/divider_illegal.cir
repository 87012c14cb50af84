rx_div4 recovery from every illegal ring state
.include header.sp
.include cells.sp
.include wire.sp
.include demux_pins.sp

* the run starts from the stored ring states (uic), because eight dividers give no operating point
Vdd vdd 0 {vdd}

* strobe clock at the corner's supply (the reset reaches no divider here)
.include strobe.sp
Vlow low 0 0

* illegal start state 0010 (q0 to q3), no reset
Rclk_i0 clk_src clk_i0 50
Rclkb_i0 clkb_src clkb_i0 50
Xi0 clk_i0 clkb_i0 low i0_ph0 i0_ph1 i0_ph2 i0_ph3 i0_ph0b i0_ph1b i0_ph2b i0_ph3b i0_clk_1g5 vdd 0 rx_div4
Cspine_i0_ph0 i0_ph0 0 {spine_c*cscale}
Cpins_i0_ph0 i0_ph0 0 {demux_pins_16}
Cw_pins_i0_ph0 i0_ph0 0 {16*wire_c*cscale}
Cspine_i0_ph1 i0_ph1 0 {spine_c*cscale}
Cpins_i0_ph1 i0_ph1 0 {demux_pins_16}
Cw_pins_i0_ph1 i0_ph1 0 {16*wire_c*cscale}
Cspine_i0_ph2 i0_ph2 0 {spine_c*cscale}
Cpins_i0_ph2 i0_ph2 0 {demux_pins_8}
Cw_pins_i0_ph2 i0_ph2 0 {8*wire_c*cscale}
Cspine_i0_ph3 i0_ph3 0 {spine_c*cscale}
Cpins_i0_ph3 i0_ph3 0 {demux_pins_8}
Cw_pins_i0_ph3 i0_ph3 0 {8*wire_c*cscale}
Cspine_i0_ph0b i0_ph0b 0 {spine_c*cscale}
Cpins_i0_ph0b i0_ph0b 0 {demux_pins_8}
Cw_pins_i0_ph0b i0_ph0b 0 {8*wire_c*cscale}
Cspine_i0_ph1b i0_ph1b 0 {spine_c*cscale}
Cpins_i0_ph1b i0_ph1b 0 {demux_pins_8}
Cw_pins_i0_ph1b i0_ph1b 0 {8*wire_c*cscale}
Cspine_i0_ph2b i0_ph2b 0 {spine_c*cscale}
Cpins_i0_ph2b i0_ph2b 0 {demux_pins_8}
Cw_pins_i0_ph2b i0_ph2b 0 {8*wire_c*cscale}
Cspine_i0_ph3b i0_ph3b 0 {spine_c*cscale}
Cpins_i0_ph3b i0_ph3b 0 {demux_pins_8}
Cw_pins_i0_ph3b i0_ph3b 0 {8*wire_c*cscale}
Clogic_i0_ i0_clk_1g5 0 {5f*cscale}
.ic v(clk_i0)=0 v(clkb_i0)={vdd}
+ v(xi0.stage0_high_x)=0 v(xi0.stage0_high_y)={vdd} v(xi0.stage0_mux)={vdd} v(xi0.stage0_q)=0
+ v(xi0.stage1_high_x)=0 v(xi0.stage1_high_y)={vdd} v(xi0.stage1_mux)={vdd} v(xi0.stage1_q)=0
+ v(xi0.stage2_high_x)={vdd} v(xi0.stage2_high_y)=0 v(xi0.stage2_mux)=0 v(xi0.stage2_q)={vdd}
+ v(xi0.stage3_high_x)=0 v(xi0.stage3_high_y)={vdd} v(xi0.stage3_mux)={vdd} v(xi0.stage3_q)=0

* illegal start state 0100 (q0 to q3), no reset
Rclk_i1 clk_src clk_i1 50
Rclkb_i1 clkb_src clkb_i1 50
Xi1 clk_i1 clkb_i1 low i1_ph0 i1_ph1 i1_ph2 i1_ph3 i1_ph0b i1_ph1b i1_ph2b i1_ph3b i1_clk_1g5 vdd 0 rx_div4
Cspine_i1_ph0 i1_ph0 0 {spine_c*cscale}
Cpins_i1_ph0 i1_ph0 0 {demux_pins_16}
Cw_pins_i1_ph0 i1_ph0 0 {16*wire_c*cscale}
Cspine_i1_ph1 i1_ph1 0 {spine_c*cscale}
Cpins_i1_ph1 i1_ph1 0 {demux_pins_16}
Cw_pins_i1_ph1 i1_ph1 0 {16*wire_c*cscale}
Cspine_i1_ph2 i1_ph2 0 {spine_c*cscale}
Cpins_i1_ph2 i1_ph2 0 {demux_pins_8}
Cw_pins_i1_ph2 i1_ph2 0 {8*wire_c*cscale}
Cspine_i1_ph3 i1_ph3 0 {spine_c*cscale}
Cpins_i1_ph3 i1_ph3 0 {demux_pins_8}
Cw_pins_i1_ph3 i1_ph3 0 {8*wire_c*cscale}
Cspine_i1_ph0b i1_ph0b 0 {spine_c*cscale}
Cpins_i1_ph0b i1_ph0b 0 {demux_pins_8}
Cw_pins_i1_ph0b i1_ph0b 0 {8*wire_c*cscale}
Cspine_i1_ph1b i1_ph1b 0 {spine_c*cscale}
Cpins_i1_ph1b i1_ph1b 0 {demux_pins_8}
Cw_pins_i1_ph1b i1_ph1b 0 {8*wire_c*cscale}
Cspine_i1_ph2b i1_ph2b 0 {spine_c*cscale}
Cpins_i1_ph2b i1_ph2b 0 {demux_pins_8}
Cw_pins_i1_ph2b i1_ph2b 0 {8*wire_c*cscale}
Cspine_i1_ph3b i1_ph3b 0 {spine_c*cscale}
Cpins_i1_ph3b i1_ph3b 0 {demux_pins_8}
Cw_pins_i1_ph3b i1_ph3b 0 {8*wire_c*cscale}
Clogic_i1_ i1_clk_1g5 0 {5f*cscale}
.ic v(clk_i1)=0 v(clkb_i1)={vdd}
+ v(xi1.stage0_high_x)=0 v(xi1.stage0_high_y)={vdd} v(xi1.stage0_mux)={vdd} v(xi1.stage0_q)=0
+ v(xi1.stage1_high_x)={vdd} v(xi1.stage1_high_y)=0 v(xi1.stage1_mux)=0 v(xi1.stage1_q)={vdd}
+ v(xi1.stage2_high_x)=0 v(xi1.stage2_high_y)={vdd} v(xi1.stage2_mux)={vdd} v(xi1.stage2_q)=0
+ v(xi1.stage3_high_x)=0 v(xi1.stage3_high_y)={vdd} v(xi1.stage3_mux)={vdd} v(xi1.stage3_q)=0

* illegal start state 0101 (q0 to q3), no reset
Rclk_i2 clk_src clk_i2 50
Rclkb_i2 clkb_src clkb_i2 50
Xi2 clk_i2 clkb_i2 low i2_ph0 i2_ph1 i2_ph2 i2_ph3 i2_ph0b i2_ph1b i2_ph2b i2_ph3b i2_clk_1g5 vdd 0 rx_div4
Cspine_i2_ph0 i2_ph0 0 {spine_c*cscale}
Cpins_i2_ph0 i2_ph0 0 {demux_pins_16}
Cw_pins_i2_ph0 i2_ph0 0 {16*wire_c*cscale}
Cspine_i2_ph1 i2_ph1 0 {spine_c*cscale}
Cpins_i2_ph1 i2_ph1 0 {demux_pins_16}
Cw_pins_i2_ph1 i2_ph1 0 {16*wire_c*cscale}
Cspine_i2_ph2 i2_ph2 0 {spine_c*cscale}
Cpins_i2_ph2 i2_ph2 0 {demux_pins_8}
Cw_pins_i2_ph2 i2_ph2 0 {8*wire_c*cscale}
Cspine_i2_ph3 i2_ph3 0 {spine_c*cscale}
Cpins_i2_ph3 i2_ph3 0 {demux_pins_8}
Cw_pins_i2_ph3 i2_ph3 0 {8*wire_c*cscale}
Cspine_i2_ph0b i2_ph0b 0 {spine_c*cscale}
Cpins_i2_ph0b i2_ph0b 0 {demux_pins_8}
Cw_pins_i2_ph0b i2_ph0b 0 {8*wire_c*cscale}
Cspine_i2_ph1b i2_ph1b 0 {spine_c*cscale}
Cpins_i2_ph1b i2_ph1b 0 {demux_pins_8}
Cw_pins_i2_ph1b i2_ph1b 0 {8*wire_c*cscale}
Cspine_i2_ph2b i2_ph2b 0 {spine_c*cscale}
Cpins_i2_ph2b i2_ph2b 0 {demux_pins_8}
Cw_pins_i2_ph2b i2_ph2b 0 {8*wire_c*cscale}
Cspine_i2_ph3b i2_ph3b 0 {spine_c*cscale}
Cpins_i2_ph3b i2_ph3b 0 {demux_pins_8}
Cw_pins_i2_ph3b i2_ph3b 0 {8*wire_c*cscale}
Clogic_i2_ i2_clk_1g5 0 {5f*cscale}
.ic v(clk_i2)=0 v(clkb_i2)={vdd}
+ v(xi2.stage0_high_x)=0 v(xi2.stage0_high_y)={vdd} v(xi2.stage0_mux)={vdd} v(xi2.stage0_q)=0
+ v(xi2.stage1_high_x)={vdd} v(xi2.stage1_high_y)=0 v(xi2.stage1_mux)=0 v(xi2.stage1_q)={vdd}
+ v(xi2.stage2_high_x)=0 v(xi2.stage2_high_y)={vdd} v(xi2.stage2_mux)={vdd} v(xi2.stage2_q)=0
+ v(xi2.stage3_high_x)={vdd} v(xi2.stage3_high_y)=0 v(xi2.stage3_mux)=0 v(xi2.stage3_q)={vdd}

* illegal start state 0110 (q0 to q3), no reset
Rclk_i3 clk_src clk_i3 50
Rclkb_i3 clkb_src clkb_i3 50
Xi3 clk_i3 clkb_i3 low i3_ph0 i3_ph1 i3_ph2 i3_ph3 i3_ph0b i3_ph1b i3_ph2b i3_ph3b i3_clk_1g5 vdd 0 rx_div4
Cspine_i3_ph0 i3_ph0 0 {spine_c*cscale}
Cpins_i3_ph0 i3_ph0 0 {demux_pins_16}
Cw_pins_i3_ph0 i3_ph0 0 {16*wire_c*cscale}
Cspine_i3_ph1 i3_ph1 0 {spine_c*cscale}
Cpins_i3_ph1 i3_ph1 0 {demux_pins_16}
Cw_pins_i3_ph1 i3_ph1 0 {16*wire_c*cscale}
Cspine_i3_ph2 i3_ph2 0 {spine_c*cscale}
Cpins_i3_ph2 i3_ph2 0 {demux_pins_8}
Cw_pins_i3_ph2 i3_ph2 0 {8*wire_c*cscale}
Cspine_i3_ph3 i3_ph3 0 {spine_c*cscale}
Cpins_i3_ph3 i3_ph3 0 {demux_pins_8}
Cw_pins_i3_ph3 i3_ph3 0 {8*wire_c*cscale}
Cspine_i3_ph0b i3_ph0b 0 {spine_c*cscale}
Cpins_i3_ph0b i3_ph0b 0 {demux_pins_8}
Cw_pins_i3_ph0b i3_ph0b 0 {8*wire_c*cscale}
Cspine_i3_ph1b i3_ph1b 0 {spine_c*cscale}
Cpins_i3_ph1b i3_ph1b 0 {demux_pins_8}
Cw_pins_i3_ph1b i3_ph1b 0 {8*wire_c*cscale}
Cspine_i3_ph2b i3_ph2b 0 {spine_c*cscale}
Cpins_i3_ph2b i3_ph2b 0 {demux_pins_8}
Cw_pins_i3_ph2b i3_ph2b 0 {8*wire_c*cscale}
Cspine_i3_ph3b i3_ph3b 0 {spine_c*cscale}
Cpins_i3_ph3b i3_ph3b 0 {demux_pins_8}
Cw_pins_i3_ph3b i3_ph3b 0 {8*wire_c*cscale}
Clogic_i3_ i3_clk_1g5 0 {5f*cscale}
.ic v(clk_i3)=0 v(clkb_i3)={vdd}
+ v(xi3.stage0_high_x)=0 v(xi3.stage0_high_y)={vdd} v(xi3.stage0_mux)={vdd} v(xi3.stage0_q)=0
+ v(xi3.stage1_high_x)={vdd} v(xi3.stage1_high_y)=0 v(xi3.stage1_mux)=0 v(xi3.stage1_q)={vdd}
+ v(xi3.stage2_high_x)={vdd} v(xi3.stage2_high_y)=0 v(xi3.stage2_mux)=0 v(xi3.stage2_q)={vdd}
+ v(xi3.stage3_high_x)=0 v(xi3.stage3_high_y)={vdd} v(xi3.stage3_mux)={vdd} v(xi3.stage3_q)=0

* illegal start state 1001 (q0 to q3), no reset
Rclk_i4 clk_src clk_i4 50
Rclkb_i4 clkb_src clkb_i4 50
Xi4 clk_i4 clkb_i4 low i4_ph0 i4_ph1 i4_ph2 i4_ph3 i4_ph0b i4_ph1b i4_ph2b i4_ph3b i4_clk_1g5 vdd 0 rx_div4
Cspine_i4_ph0 i4_ph0 0 {spine_c*cscale}
Cpins_i4_ph0 i4_ph0 0 {demux_pins_16}
Cw_pins_i4_ph0 i4_ph0 0 {16*wire_c*cscale}
Cspine_i4_ph1 i4_ph1 0 {spine_c*cscale}
Cpins_i4_ph1 i4_ph1 0 {demux_pins_16}
Cw_pins_i4_ph1 i4_ph1 0 {16*wire_c*cscale}
Cspine_i4_ph2 i4_ph2 0 {spine_c*cscale}
Cpins_i4_ph2 i4_ph2 0 {demux_pins_8}
Cw_pins_i4_ph2 i4_ph2 0 {8*wire_c*cscale}
Cspine_i4_ph3 i4_ph3 0 {spine_c*cscale}
Cpins_i4_ph3 i4_ph3 0 {demux_pins_8}
Cw_pins_i4_ph3 i4_ph3 0 {8*wire_c*cscale}
Cspine_i4_ph0b i4_ph0b 0 {spine_c*cscale}
Cpins_i4_ph0b i4_ph0b 0 {demux_pins_8}
Cw_pins_i4_ph0b i4_ph0b 0 {8*wire_c*cscale}
Cspine_i4_ph1b i4_ph1b 0 {spine_c*cscale}
Cpins_i4_ph1b i4_ph1b 0 {demux_pins_8}
Cw_pins_i4_ph1b i4_ph1b 0 {8*wire_c*cscale}
Cspine_i4_ph2b i4_ph2b 0 {spine_c*cscale}
Cpins_i4_ph2b i4_ph2b 0 {demux_pins_8}
Cw_pins_i4_ph2b i4_ph2b 0 {8*wire_c*cscale}
Cspine_i4_ph3b i4_ph3b 0 {spine_c*cscale}
Cpins_i4_ph3b i4_ph3b 0 {demux_pins_8}
Cw_pins_i4_ph3b i4_ph3b 0 {8*wire_c*cscale}
Clogic_i4_ i4_clk_1g5 0 {5f*cscale}
.ic v(clk_i4)=0 v(clkb_i4)={vdd}
+ v(xi4.stage0_high_x)={vdd} v(xi4.stage0_high_y)=0 v(xi4.stage0_mux)=0 v(xi4.stage0_q)={vdd}
+ v(xi4.stage1_high_x)=0 v(xi4.stage1_high_y)={vdd} v(xi4.stage1_mux)={vdd} v(xi4.stage1_q)=0
+ v(xi4.stage2_high_x)=0 v(xi4.stage2_high_y)={vdd} v(xi4.stage2_mux)={vdd} v(xi4.stage2_q)=0
+ v(xi4.stage3_high_x)={vdd} v(xi4.stage3_high_y)=0 v(xi4.stage3_mux)=0 v(xi4.stage3_q)={vdd}

* illegal start state 1010 (q0 to q3), no reset
Rclk_i5 clk_src clk_i5 50
Rclkb_i5 clkb_src clkb_i5 50
Xi5 clk_i5 clkb_i5 low i5_ph0 i5_ph1 i5_ph2 i5_ph3 i5_ph0b i5_ph1b i5_ph2b i5_ph3b i5_clk_1g5 vdd 0 rx_div4
Cspine_i5_ph0 i5_ph0 0 {spine_c*cscale}
Cpins_i5_ph0 i5_ph0 0 {demux_pins_16}
Cw_pins_i5_ph0 i5_ph0 0 {16*wire_c*cscale}
Cspine_i5_ph1 i5_ph1 0 {spine_c*cscale}
Cpins_i5_ph1 i5_ph1 0 {demux_pins_16}
Cw_pins_i5_ph1 i5_ph1 0 {16*wire_c*cscale}
Cspine_i5_ph2 i5_ph2 0 {spine_c*cscale}
Cpins_i5_ph2 i5_ph2 0 {demux_pins_8}
Cw_pins_i5_ph2 i5_ph2 0 {8*wire_c*cscale}
Cspine_i5_ph3 i5_ph3 0 {spine_c*cscale}
Cpins_i5_ph3 i5_ph3 0 {demux_pins_8}
Cw_pins_i5_ph3 i5_ph3 0 {8*wire_c*cscale}
Cspine_i5_ph0b i5_ph0b 0 {spine_c*cscale}
Cpins_i5_ph0b i5_ph0b 0 {demux_pins_8}
Cw_pins_i5_ph0b i5_ph0b 0 {8*wire_c*cscale}
Cspine_i5_ph1b i5_ph1b 0 {spine_c*cscale}
Cpins_i5_ph1b i5_ph1b 0 {demux_pins_8}
Cw_pins_i5_ph1b i5_ph1b 0 {8*wire_c*cscale}
Cspine_i5_ph2b i5_ph2b 0 {spine_c*cscale}
Cpins_i5_ph2b i5_ph2b 0 {demux_pins_8}
Cw_pins_i5_ph2b i5_ph2b 0 {8*wire_c*cscale}
Cspine_i5_ph3b i5_ph3b 0 {spine_c*cscale}
Cpins_i5_ph3b i5_ph3b 0 {demux_pins_8}
Cw_pins_i5_ph3b i5_ph3b 0 {8*wire_c*cscale}
Clogic_i5_ i5_clk_1g5 0 {5f*cscale}
.ic v(clk_i5)=0 v(clkb_i5)={vdd}
+ v(xi5.stage0_high_x)={vdd} v(xi5.stage0_high_y)=0 v(xi5.stage0_mux)=0 v(xi5.stage0_q)={vdd}
+ v(xi5.stage1_high_x)=0 v(xi5.stage1_high_y)={vdd} v(xi5.stage1_mux)={vdd} v(xi5.stage1_q)=0
+ v(xi5.stage2_high_x)={vdd} v(xi5.stage2_high_y)=0 v(xi5.stage2_mux)=0 v(xi5.stage2_q)={vdd}
+ v(xi5.stage3_high_x)=0 v(xi5.stage3_high_y)={vdd} v(xi5.stage3_mux)={vdd} v(xi5.stage3_q)=0

* illegal start state 1011 (q0 to q3), no reset
Rclk_i6 clk_src clk_i6 50
Rclkb_i6 clkb_src clkb_i6 50
Xi6 clk_i6 clkb_i6 low i6_ph0 i6_ph1 i6_ph2 i6_ph3 i6_ph0b i6_ph1b i6_ph2b i6_ph3b i6_clk_1g5 vdd 0 rx_div4
Cspine_i6_ph0 i6_ph0 0 {spine_c*cscale}
Cpins_i6_ph0 i6_ph0 0 {demux_pins_16}
Cw_pins_i6_ph0 i6_ph0 0 {16*wire_c*cscale}
Cspine_i6_ph1 i6_ph1 0 {spine_c*cscale}
Cpins_i6_ph1 i6_ph1 0 {demux_pins_16}
Cw_pins_i6_ph1 i6_ph1 0 {16*wire_c*cscale}
Cspine_i6_ph2 i6_ph2 0 {spine_c*cscale}
Cpins_i6_ph2 i6_ph2 0 {demux_pins_8}
Cw_pins_i6_ph2 i6_ph2 0 {8*wire_c*cscale}
Cspine_i6_ph3 i6_ph3 0 {spine_c*cscale}
Cpins_i6_ph3 i6_ph3 0 {demux_pins_8}
Cw_pins_i6_ph3 i6_ph3 0 {8*wire_c*cscale}
Cspine_i6_ph0b i6_ph0b 0 {spine_c*cscale}
Cpins_i6_ph0b i6_ph0b 0 {demux_pins_8}
Cw_pins_i6_ph0b i6_ph0b 0 {8*wire_c*cscale}
Cspine_i6_ph1b i6_ph1b 0 {spine_c*cscale}
Cpins_i6_ph1b i6_ph1b 0 {demux_pins_8}
Cw_pins_i6_ph1b i6_ph1b 0 {8*wire_c*cscale}
Cspine_i6_ph2b i6_ph2b 0 {spine_c*cscale}
Cpins_i6_ph2b i6_ph2b 0 {demux_pins_8}
Cw_pins_i6_ph2b i6_ph2b 0 {8*wire_c*cscale}
Cspine_i6_ph3b i6_ph3b 0 {spine_c*cscale}
Cpins_i6_ph3b i6_ph3b 0 {demux_pins_8}
Cw_pins_i6_ph3b i6_ph3b 0 {8*wire_c*cscale}
Clogic_i6_ i6_clk_1g5 0 {5f*cscale}
.ic v(clk_i6)=0 v(clkb_i6)={vdd}
+ v(xi6.stage0_high_x)={vdd} v(xi6.stage0_high_y)=0 v(xi6.stage0_mux)=0 v(xi6.stage0_q)={vdd}
+ v(xi6.stage1_high_x)=0 v(xi6.stage1_high_y)={vdd} v(xi6.stage1_mux)={vdd} v(xi6.stage1_q)=0
+ v(xi6.stage2_high_x)={vdd} v(xi6.stage2_high_y)=0 v(xi6.stage2_mux)=0 v(xi6.stage2_q)={vdd}
+ v(xi6.stage3_high_x)={vdd} v(xi6.stage3_high_y)=0 v(xi6.stage3_mux)=0 v(xi6.stage3_q)={vdd}

* illegal start state 1101 (q0 to q3), no reset
Rclk_i7 clk_src clk_i7 50
Rclkb_i7 clkb_src clkb_i7 50
Xi7 clk_i7 clkb_i7 low i7_ph0 i7_ph1 i7_ph2 i7_ph3 i7_ph0b i7_ph1b i7_ph2b i7_ph3b i7_clk_1g5 vdd 0 rx_div4
Cspine_i7_ph0 i7_ph0 0 {spine_c*cscale}
Cpins_i7_ph0 i7_ph0 0 {demux_pins_16}
Cw_pins_i7_ph0 i7_ph0 0 {16*wire_c*cscale}
Cspine_i7_ph1 i7_ph1 0 {spine_c*cscale}
Cpins_i7_ph1 i7_ph1 0 {demux_pins_16}
Cw_pins_i7_ph1 i7_ph1 0 {16*wire_c*cscale}
Cspine_i7_ph2 i7_ph2 0 {spine_c*cscale}
Cpins_i7_ph2 i7_ph2 0 {demux_pins_8}
Cw_pins_i7_ph2 i7_ph2 0 {8*wire_c*cscale}
Cspine_i7_ph3 i7_ph3 0 {spine_c*cscale}
Cpins_i7_ph3 i7_ph3 0 {demux_pins_8}
Cw_pins_i7_ph3 i7_ph3 0 {8*wire_c*cscale}
Cspine_i7_ph0b i7_ph0b 0 {spine_c*cscale}
Cpins_i7_ph0b i7_ph0b 0 {demux_pins_8}
Cw_pins_i7_ph0b i7_ph0b 0 {8*wire_c*cscale}
Cspine_i7_ph1b i7_ph1b 0 {spine_c*cscale}
Cpins_i7_ph1b i7_ph1b 0 {demux_pins_8}
Cw_pins_i7_ph1b i7_ph1b 0 {8*wire_c*cscale}
Cspine_i7_ph2b i7_ph2b 0 {spine_c*cscale}
Cpins_i7_ph2b i7_ph2b 0 {demux_pins_8}
Cw_pins_i7_ph2b i7_ph2b 0 {8*wire_c*cscale}
Cspine_i7_ph3b i7_ph3b 0 {spine_c*cscale}
Cpins_i7_ph3b i7_ph3b 0 {demux_pins_8}
Cw_pins_i7_ph3b i7_ph3b 0 {8*wire_c*cscale}
Clogic_i7_ i7_clk_1g5 0 {5f*cscale}
.ic v(clk_i7)=0 v(clkb_i7)={vdd}
+ v(xi7.stage0_high_x)={vdd} v(xi7.stage0_high_y)=0 v(xi7.stage0_mux)=0 v(xi7.stage0_q)={vdd}
+ v(xi7.stage1_high_x)={vdd} v(xi7.stage1_high_y)=0 v(xi7.stage1_mux)=0 v(xi7.stage1_q)={vdd}
+ v(xi7.stage2_high_x)=0 v(xi7.stage2_high_y)={vdd} v(xi7.stage2_mux)={vdd} v(xi7.stage2_q)=0
+ v(xi7.stage3_high_x)={vdd} v(xi7.stage3_high_y)=0 v(xi7.stage3_mux)=0 v(xi7.stage3_q)={vdd}

* only ring states are read here, so the step may be coarser than the edge run's
.option method=gear
.tran 0.5p {divider_stop} 0 2p uic

.control
set noaskquit
set wr_singlescale
run
wrdata illegal.txt v(xi0.stage0_q) v(xi0.stage1_q) v(xi0.stage2_q) v(xi0.stage3_q) v(xi1.stage0_q) v(xi1.stage1_q) v(xi1.stage2_q) v(xi1.stage3_q) v(xi2.stage0_q) v(xi2.stage1_q) v(xi2.stage2_q) v(xi2.stage3_q) v(xi3.stage0_q) v(xi3.stage1_q) v(xi3.stage2_q) v(xi3.stage3_q) v(xi4.stage0_q) v(xi4.stage1_q) v(xi4.stage2_q) v(xi4.stage3_q) v(xi5.stage0_q) v(xi5.stage1_q) v(xi5.stage2_q) v(xi5.stage3_q) v(xi6.stage0_q) v(xi6.stage1_q) v(xi6.stage2_q) v(xi6.stage3_q) v(xi7.stage0_q) v(xi7.stage1_q) v(xi7.stage2_q) v(xi7.stage3_q)
quit
.endc
.end
