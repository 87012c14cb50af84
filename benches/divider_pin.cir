demux4 clock pin charge
.include header.sp
.include cells.sp
.include wire.sp

Vdd vdd 0 PWL(0 0 50p {vdd})

* one clock step at the corner's supply through 50 ohm
.include pin_clock.sp
Rclk src pin 50
Vsense pin clk0 0
Vd d 0 0
Vlow low 0 0
Xload d vdd clk0 low low low low q0 q1 q2 q3 vdd 0 demux4
Cq0 q0 0 {2f*cscale}
Cq1 q1 0 {2f*cscale}
Cq2 q2 0 {2f*cscale}
Cq3 q3 0 {2f*cscale}

.option method=gear
.tran 0.2p 800p 0 0.5p uic
.meas tran charge_rise integ i(Vsense) from=150p to=450p
.meas tran charge_fall integ i(Vsense) from=450p to=750p
.end
