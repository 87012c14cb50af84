transmitter timing after reset
.include header.sp
.include cells.sp
.include wire.sp
.include spice/ser8.sp
.include spice/tx_lane.sp
.include tx_pins.sp

* supply ramp, half-rate clock through 50 ohm, reset
Vdd vdd 0 pwl(0 0 1.0000e-10 {vdd})
.include clock.sp

* strobe pattern 10101010, data held low
Vs0 s0 0 {vdd*1}
Vs1 s1 0 {vdd*0}
Vs2 s2 0 {vdd*1}
Vs3 s3 0 {vdd*0}
Vs4 s4 0 {vdd*1}
Vs5 s5 0 {vdd*0}
Vs6 s6 0 {vdd*1}
Vs7 s7 0 {vdd*0}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0

* transmitter into 50 ohm on both wires
Xtx clkin rst d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 s4 s5 s6 s7 c15 data strobe vdd vdd 0 tx_lane
Clogic c15 0 {5f*cscale}
Rdata data 0 50
Rstrobe strobe 0 50

.tran 2p {timing_stop} 0 2.5p uic
.control
run
wrdata timing.txt v(c15) v(strobe)
quit
.endc
.end
