* ss_125c
.option seed=1
.temp 125
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2

* leaf cells of the deck tests, never simulated
.subckt leaf a b vdd vss
Rleaf a b {1k*rscale}
Cleaf b vss {wire_c*cscale}
.ends

.subckt slicer_s1 in ref clk cal t0 t1 t2 t3 t4 t5 q qb vdd vss
.ends
.subckt slicer_s2 in ref clk cal t0 t1 t2 t3 t4 t5 q qb vdd vss
.ends

.param wire_c=0.15f
.param spine_c=16f
vdd vdd 0 pwl(0 0 1e-11 {vdd})
vclk clks 0 pulse(0 {vdd} 2e-11 1.875e-11 1.875e-11 6.458333333333333e-11 1.6666666666666666e-10)
vref refs 0 0.13
vin0 ins0 0 0.130000
rin0 ins0 in0 {25*rscale}
rref0 refs ref0 {600*rscale}
cref0 ref0 0 {200f*cscale}
rclk0 clks clk0 {50*rscale}
x0 in0 ref0 clk0 0 0 0 0 0 0 0 q0 qb0 vdd 0 slicer_s1
cq0 q0 0 {1f*cscale}
cqb0 qb0 0 {1f*cscale}
cwq0 q0 0 {wire_c*cscale}
cwqb0 qb0 0 {wire_c*cscale}
.ic v(ref0)=0.13
vin1 ins1 0 0.130000
rin1 ins1 in1 {25*rscale}
rref1 refs ref1 {600*rscale}
cref1 ref1 0 {200f*cscale}
rclk1 clks clk1 {50*rscale}
x1 in1 ref1 clk1 0 0 0 0 0 0 0 q1 qb1 vdd 0 slicer_s2
cq1 q1 0 {1f*cscale}
cqb1 qb1 0 {1f*cscale}
cwq1 q1 0 {wire_c*cscale}
cwqb1 qb1 0 {wire_c*cscale}
.ic v(ref1)=0.13
.option method=gear
.control
tran 5e-13 3.0804166666666665e-10 0 2e-12 uic
wrdata waves.txt v(q0,qb0) v(q1,qb1)
.endc
.end
