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
vwire wires 0 pwl(0.000000e+00 0.020000 5.237500e-10 0.020000 5.550000e-10 0.260000 6.070833e-10 0.260000 6.383333e-10 0.020000 1.023750e-09 0.020000 1.055000e-09 0.260000 1.190417e-09 0.260000 1.221667e-09 0.020000 1.523750e-09 0.020000 1.555000e-09 0.260000 1.607083e-09 0.260000 1.638333e-09 0.020000 1.690417e-09 0.020000 1.721667e-09 0.260000 1.773750e-09 0.260000 1.805000e-09 0.020000 2.023750e-09 0.020000 2.055000e-09 0.260000 2.279375e-09 0.260000)
vt0_0 t0_0 0 pwl(0.000000e+00 0 6.443750e-10 0 6.643750e-10 {vdd} 1.144375e-09 {vdd} 1.164375e-09 0 1.644375e-09 0 1.664375e-09 {vdd})
vt0_1 t0_1 0 pwl(0.000000e+00 0 1.144375e-09 0 1.164375e-09 {vdd})
vt0_2 t0_2 0 pwl(0.000000e+00 0)
vt0_3 t0_3 0 pwl(0.000000e+00 0)
vt0_4 t0_4 0 pwl(0.000000e+00 0)
vt0_5 t0_5 0 pwl(0.000000e+00 0)
rin0 wires in0 {25*rscale}
rref0 refs ref0 {600*rscale}
cref0 ref0 0 {200f*cscale}
rclk0 clks clk0 {50*rscale}
x0 in0 ref0 clk0 vdd t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 q0 qb0 vdd 0 slicer_s1
cq0 q0 0 {1f*cscale}
cqb0 qb0 0 {1f*cscale}
cwq0 q0 0 {wire_c*cscale}
cwqb0 qb0 0 {wire_c*cscale}
.ic v(ref0)=0.13
vt1_0 t1_0 0 pwl(0.000000e+00 0 6.443750e-10 0 6.643750e-10 {vdd} 1.144375e-09 {vdd} 1.164375e-09 0)
vt1_1 t1_1 0 pwl(0.000000e+00 0 6.443750e-10 0 6.643750e-10 {vdd})
vt1_2 t1_2 0 pwl(0.000000e+00 0 6.443750e-10 0 6.643750e-10 {vdd})
vt1_3 t1_3 0 pwl(0.000000e+00 0 6.443750e-10 0 6.643750e-10 {vdd})
vt1_4 t1_4 0 pwl(0.000000e+00 0 6.443750e-10 0 6.643750e-10 {vdd})
vt1_5 t1_5 0 pwl(0.000000e+00 0 6.443750e-10 0 6.643750e-10 {vdd})
rin1 wires in1 {25*rscale}
rref1 refs ref1 {600*rscale}
cref1 ref1 0 {200f*cscale}
rclk1 clks clk1 {50*rscale}
x1 in1 ref1 clk1 vdd t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 q1 qb1 vdd 0 slicer_s2
cq1 q1 0 {1f*cscale}
cqb1 qb1 0 {1f*cscale}
cwq1 q1 0 {wire_c*cscale}
cwqb1 qb1 0 {wire_c*cscale}
.ic v(ref1)=0.13
.option method=gear
.control
tran 5e-13 2.1940416666666662e-09 0 2e-12 uic
wrdata waves.txt v(q0,qb0) v(q1,qb1)
.endc
.end
