channel ladder ac
.include ladder.inc
.param wire_c=0.15f

Vsource source 0 dc 0 ac 1
Rsource source v_in 50

* the other five ports terminated
Rload_a1_in a1_in 0 50
Rload_a2_in a2_in 0 50
Rload_a1_out a1_out 0 50
Rload_v_out v_out 0 50
Rload_a2_out a2_out 0 50

Xchannel a1_in v_in a2_in a1_out v_out a2_out channel3

.control
ac dec 100 10meg 24g
wrdata sweep.txt v(v_out) v(a1_in) v(a1_out)
ac lin 1 6e+09 6e+09
wrdata point.txt v(v_out)
.endc
.end
