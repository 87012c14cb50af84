driver thevenin
.include header.sp
.include cells.sp
.include wire.sp

* supply ramp, one logic edge through 200 ohm after it
Vdd vdd 0 pwl(0 0 1.0000e-10 {vdd})
Vin insrc 0 pwl(0 0 4.0000e-10 0 4.1250e-10 {vdd})
Rin insrc in 200

* two data drivers into 50 and 100 ohm
Xp1 in up1 dn1 vdd 0 tx_predriver
Xd1 up1 dn1 out1 vdd 0 tx_driver
Xp2 in up2 dn2 vdd 0 tx_predriver
Xd2 up2 dn2 out2 vdd 0 tx_driver
Rl1 out1 0 50
Rl2 out2 0 100

.tran 0.5p 1.2000e-09 uic
.control
run
wrdata driver.txt v(out1) v(out2)
quit
.endc
.end
