channel ladder pulse response
.include @ROOT@/spice/channel.spice
.param wire_c=0.15f
.option method=gear
Vsource source 0 pwl(0.000000e+00 0 2.000000e-11 0 3.875000e-11 1 1.033333e-10 1 1.220833e-10 0)
Rsource source v_in 50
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
