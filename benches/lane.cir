petrel lane
.include header.sp
.include cells.sp
.include wire.sp
.include spice/channel.spice
.include spice/ser8.sp
.include spice/tx_lane.sp
.include spice/rx_strobe.sp
.include spice/duty_det.sp
.include mismatch.sp
.include tx_pins.sp
.include rx_pins.sp
.include codes.sp
.include stimulus.sp

* with trapezoidal steps the lane stopped at ff_m40c on a time step too small at the wire ladder
.option method=gear klu

* supplies ramped under reset
Vvdd_tx vdd_tx 0 pwl(0 0 1.0000e-10 {vdd})
Vvdds_tx vdds_tx 0 pwl(0 0 1.0000e-10 {vdd})
Vvdd_rx vdd_rx 0 pwl(0 0 1.0000e-10 {vdd})
Vvdds_rx vdds_rx 0 pwl(0 0 1.0000e-10 {vdd})
* the other lanes' clock buffers have a supply of their own, outside this lane's energy
Vvdd_others vdd_others 0 pwl(0 0 1.0000e-10 {vdd})

* half-rate clock through 50 ohm, its source in stimulus.sp, reset
Rclk clksrc clkin 50
.include reset.sp

* words from the logic through its 200 ohm, sources in stimulus.sp
Rd0 dsrc0 d0 200
Rd1 dsrc1 d1 200
Rd2 dsrc2 d2 200
Rd3 dsrc3 d3 200
Rd4 dsrc4 d4 200
Rd5 dsrc5 d5 200
Rd6 dsrc6 d6 200
Rd7 dsrc7 d7 200
Rs0 ssrc0 s0 200
Rs1 ssrc1 s1 200
Rs2 ssrc2 s2 200
Rs3 ssrc3 s3 200
Rs4 ssrc4 s4 200
Rs5 ssrc5 s5 200
Rs6 ssrc6 s6 200
Rs7 ssrc7 s7 200

* transmitter, coupled data wires and strobe wire
Xtx clkin rst d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 s4 s5 s6 s7 clk_1g5_tx data_near strobe_near vdd_tx vdds_tx 0 tx_lane
Xch agg1 data_near agg2 agg1_far data_far agg2_far channel3
Xchs strobe_near strobe_far channel1

* aggressors at the driver's resistance, sources in stimulus.sp, into 51 ohm and 5 fF
Ra1 asrc1 agg1 {aggressor_r}
Rt1 agg1_far 0 {50*rscale}
Ct1 agg1_far 0 {5f*cscale}
Ra2 asrc2 agg2 {aggressor_r}
Rt2 agg2_far 0 {50*rscale}
Ct2 agg2_far 0 {5f*cscale}

* shared strobe path and divider, this lane, duty detector at its slicer clock pins
Xrs strobe_far dly0 dly1 dly2 dly3 dly4 dly5 duty0 duty1 duty2 duty3 duty4 duty5 clk clkb vdds_rx 0 rx_strobe_s1
Xdiv clk clkb div_rst ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b clk_1g5 vdds_rx 0 rx_div4
Xrx data_far clk clkb ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b div_rst cal ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 q0 q1 q2 q3 q4 q5 q6 q7 sclk sclkb vdd_rx 0 rx_lane
Xdet sclk sclkb chop clk_1g5 dec vdds_rx 0 duty_det_s1
Cdec dec 0 {2f*cscale}
Vchop chop 0 0
Vcal cal 0 0
Cspine_clk clk 0 {spine_c*cscale}
Cspine_clkb clkb 0 {spine_c*cscale}

* seven more lanes: their clock buffers and slicer clock pins
Xbuf1 clk clkb sclk_other1 sclkb_other1 vdd_others 0 lane_clkbuf
Cpin_sclk_other1 sclk_other1 0 {slicer_pin}
Cw_sclk_other1 sclk_other1 0 {2*wire_c*cscale}
Cpin_sclkb_other1 sclkb_other1 0 {slicer_pin}
Cw_sclkb_other1 sclkb_other1 0 {2*wire_c*cscale}
Xbuf2 clk clkb sclk_other2 sclkb_other2 vdd_others 0 lane_clkbuf
Cpin_sclk_other2 sclk_other2 0 {slicer_pin}
Cw_sclk_other2 sclk_other2 0 {2*wire_c*cscale}
Cpin_sclkb_other2 sclkb_other2 0 {slicer_pin}
Cw_sclkb_other2 sclkb_other2 0 {2*wire_c*cscale}
Xbuf3 clk clkb sclk_other3 sclkb_other3 vdd_others 0 lane_clkbuf
Cpin_sclk_other3 sclk_other3 0 {slicer_pin}
Cw_sclk_other3 sclk_other3 0 {2*wire_c*cscale}
Cpin_sclkb_other3 sclkb_other3 0 {slicer_pin}
Cw_sclkb_other3 sclkb_other3 0 {2*wire_c*cscale}
Xbuf4 clk clkb sclk_other4 sclkb_other4 vdd_others 0 lane_clkbuf
Cpin_sclk_other4 sclk_other4 0 {slicer_pin}
Cw_sclk_other4 sclk_other4 0 {2*wire_c*cscale}
Cpin_sclkb_other4 sclkb_other4 0 {slicer_pin}
Cw_sclkb_other4 sclkb_other4 0 {2*wire_c*cscale}
Xbuf5 clk clkb sclk_other5 sclkb_other5 vdd_others 0 lane_clkbuf
Cpin_sclk_other5 sclk_other5 0 {slicer_pin}
Cw_sclk_other5 sclk_other5 0 {2*wire_c*cscale}
Cpin_sclkb_other5 sclkb_other5 0 {slicer_pin}
Cw_sclkb_other5 sclkb_other5 0 {2*wire_c*cscale}
Xbuf6 clk clkb sclk_other6 sclkb_other6 vdd_others 0 lane_clkbuf
Cpin_sclk_other6 sclk_other6 0 {slicer_pin}
Cw_sclk_other6 sclk_other6 0 {2*wire_c*cscale}
Cpin_sclkb_other6 sclkb_other6 0 {slicer_pin}
Cw_sclkb_other6 sclkb_other6 0 {2*wire_c*cscale}
Xbuf7 clk clkb sclk_other7 sclkb_other7 vdd_others 0 lane_clkbuf
Cpin_sclk_other7 sclk_other7 0 {slicer_pin}
Cw_sclk_other7 sclk_other7 0 {2*wire_c*cscale}
Cpin_sclkb_other7 sclkb_other7 0 {slicer_pin}
Cw_sclkb_other7 sclkb_other7 0 {2*wire_c*cscale}

* rx_div4's phases to the other lanes' demuxes on the spine
Cpins_ph0 ph0 0 {demux_pins_ph0}
Cspine_ph0 ph0 0 {spine_c*cscale}
Cw_pins_ph0 ph0 0 {14*wire_c*cscale}
Cpins_ph1 ph1 0 {demux_pins_ph1}
Cspine_ph1 ph1 0 {spine_c*cscale}
Cw_pins_ph1 ph1 0 {14*wire_c*cscale}
Cpins_ph2 ph2 0 {demux_pins_ph2}
Cspine_ph2 ph2 0 {spine_c*cscale}
Cw_pins_ph2 ph2 0 {7*wire_c*cscale}
Cpins_ph3 ph3 0 {demux_pins_ph3}
Cspine_ph3 ph3 0 {spine_c*cscale}
Cw_pins_ph3 ph3 0 {7*wire_c*cscale}
Cpins_ph0b ph0b 0 {demux_pins_ph0b}
Cspine_ph0b ph0b 0 {spine_c*cscale}
Cw_pins_ph0b ph0b 0 {7*wire_c*cscale}
Cpins_ph1b ph1b 0 {demux_pins_ph1b}
Cspine_ph1b ph1b 0 {spine_c*cscale}
Cw_pins_ph1b ph1b 0 {7*wire_c*cscale}
Cpins_ph2b ph2b 0 {demux_pins_ph2b}
Cspine_ph2b ph2b 0 {spine_c*cscale}
Cw_pins_ph2b ph2b 0 {7*wire_c*cscale}
Cpins_ph3b ph3b 0 {demux_pins_ph3b}
Cspine_ph3b ph3b 0 {spine_c*cscale}
Cw_pins_ph3b ph3b 0 {7*wire_c*cscale}

* logic flip-flops and clock tree roots, net wire
Cq0 q0 0 {2f*cscale}
Cq1 q1 0 {2f*cscale}
Cq2 q2 0 {2f*cscale}
Cq3 q3 0 {2f*cscale}
Cq4 q4 0 {2f*cscale}
Cq5 q5 0 {2f*cscale}
Cq6 q6 0 {2f*cscale}
Cq7 q7 0 {2f*cscale}
Clogic clk_1g5 0 {5f*cscale}
Clogic_tx clk_1g5_tx 0 {5f*cscale}
Cw_clk_1g5 clk_1g5 0 {wire_c*cscale}
Cw_clk_1g5_tx clk_1g5_tx 0 {wire_c*cscale}
Cw_div_rst div_rst 0 {wire_c*cscale}
Cw_cal cal 0 {wire_c*cscale}
Cw_dec dec 0 {wire_c*cscale}
Cw_chop chop 0 {wire_c*cscale}
Cw_q0 q0 0 {wire_c*cscale}
Cw_q1 q1 0 {wire_c*cscale}
Cw_q2 q2 0 {wire_c*cscale}
Cw_q3 q3 0 {wire_c*cscale}
Cw_q4 q4 0 {wire_c*cscale}
Cw_q5 q5 0 {wire_c*cscale}
Cw_q6 q6 0 {wire_c*cscale}
Cw_q7 q7 0 {wire_c*cscale}

.tran 2p {lane_stop} 0 2.5p uic
.control
* only the vectors written below, which keeps the run near 50 MB instead of 800 MB
save data_far data_near xrx.ref strobe_far clk clkb sclk sclkb clk_1g5 q0 q1 q2 q3 q4 q5 q6 q7 vvdd_tx#branch vvdds_tx#branch vvdd_rx#branch vvdds_rx#branch
run
wrdata lane.txt v(data_far) v(data_near) v(xrx.ref) v(strobe_far) v(clk) v(clkb) v(sclk) v(sclkb) v(clk_1g5) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vvdd_tx) i(vvdds_tx) i(vvdd_rx) i(vvdds_rx)
quit
.endc
.end
