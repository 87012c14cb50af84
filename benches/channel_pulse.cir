channel ladder pulse response
.include ladder.inc
.param wire_c=0.15f
.option method=gear

* one bit with 15 ps edges (10 to 90%) from 1 V through 50 ohm
.include source.inc
Rsource source v_in 50

* the other five ports terminated
Rload_a1_in a1_in 0 50
Rload_a2_in a2_in 0 50
Rload_a1_out a1_out 0 50
Rload_v_out v_out 0 50
Rload_a2_out a2_out 0 50

Xchannel a1_in v_in a2_in a1_out v_out a2_out channel3

.tran 5e-13 1.5e-09 0 5e-13
.control
run
wrdata pulse.txt v(v_out)
.endc
.end
