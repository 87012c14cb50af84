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


.param wire_c=0.15f
.param spine_c=16f
vdd vdd 0 pwl(0 0 1e-11 {vdd})
vclk clks 0 pulse(0 {vdd} 2e-11 1.875e-11 1.875e-11 6.458333333333333e-11 1.6666666666666666e-10)
vref refs 0 0.13
vin0 ins0 0 pwl(0.000000e+00 0.120000 1.540417e-10 0.120000 1.580417e-10 0.140000)
rin0 ins0 in0 {25*rscale}
rref0 refs ref0 {600*rscale}
cref0 ref0 0 {200f*cscale}
rclk0 clks clk0 {50*rscale}
x0 in0 ref0 clk0 0 0 0 0 0 0 0 q0 qb0 vdd 0 slicer
cq0 q0 0 {1f*cscale}
cqb0 qb0 0 {1f*cscale}
cwq0 q0 0 {wire_c*cscale}
cwqb0 qb0 0 {wire_c*cscale}
.ic v(ref0)=0.13
vin1 ins1 0 pwl(0.000000e+00 0.120000 1.654702e-10 0.120000 1.694702e-10 0.140000)
rin1 ins1 in1 {25*rscale}
rref1 refs ref1 {600*rscale}
cref1 ref1 0 {200f*cscale}
rclk1 clks clk1 {50*rscale}
x1 in1 ref1 clk1 0 0 0 0 0 0 0 q1 qb1 vdd 0 slicer
cq1 q1 0 {1f*cscale}
cqb1 qb1 0 {1f*cscale}
cwq1 q1 0 {wire_c*cscale}
cwqb1 qb1 0 {wire_c*cscale}
.ic v(ref1)=0.13
vin2 ins2 0 pwl(0.000000e+00 0.120000 1.768988e-10 0.120000 1.808988e-10 0.140000)
rin2 ins2 in2 {25*rscale}
rref2 refs ref2 {600*rscale}
cref2 ref2 0 {200f*cscale}
rclk2 clks clk2 {50*rscale}
x2 in2 ref2 clk2 0 0 0 0 0 0 0 q2 qb2 vdd 0 slicer
cq2 q2 0 {1f*cscale}
cqb2 qb2 0 {1f*cscale}
cwq2 q2 0 {wire_c*cscale}
cwqb2 qb2 0 {wire_c*cscale}
.ic v(ref2)=0.13
vin3 ins3 0 pwl(0.000000e+00 0.120000 1.883274e-10 0.120000 1.923274e-10 0.140000)
rin3 ins3 in3 {25*rscale}
rref3 refs ref3 {600*rscale}
cref3 ref3 0 {200f*cscale}
rclk3 clks clk3 {50*rscale}
x3 in3 ref3 clk3 0 0 0 0 0 0 0 q3 qb3 vdd 0 slicer
cq3 q3 0 {1f*cscale}
cqb3 qb3 0 {1f*cscale}
cwq3 q3 0 {wire_c*cscale}
cwqb3 qb3 0 {wire_c*cscale}
.ic v(ref3)=0.13
vin4 ins4 0 pwl(0.000000e+00 0.120000 1.997560e-10 0.120000 2.037560e-10 0.140000)
rin4 ins4 in4 {25*rscale}
rref4 refs ref4 {600*rscale}
cref4 ref4 0 {200f*cscale}
rclk4 clks clk4 {50*rscale}
x4 in4 ref4 clk4 0 0 0 0 0 0 0 q4 qb4 vdd 0 slicer
cq4 q4 0 {1f*cscale}
cqb4 qb4 0 {1f*cscale}
cwq4 q4 0 {wire_c*cscale}
cwqb4 qb4 0 {wire_c*cscale}
.ic v(ref4)=0.13
vin5 ins5 0 pwl(0.000000e+00 0.120000 2.111845e-10 0.120000 2.151845e-10 0.140000)
rin5 ins5 in5 {25*rscale}
rref5 refs ref5 {600*rscale}
cref5 ref5 0 {200f*cscale}
rclk5 clks clk5 {50*rscale}
x5 in5 ref5 clk5 0 0 0 0 0 0 0 q5 qb5 vdd 0 slicer
cq5 q5 0 {1f*cscale}
cqb5 qb5 0 {1f*cscale}
cwq5 q5 0 {wire_c*cscale}
cwqb5 qb5 0 {wire_c*cscale}
.ic v(ref5)=0.13
vin6 ins6 0 pwl(0.000000e+00 0.120000 2.226131e-10 0.120000 2.266131e-10 0.140000)
rin6 ins6 in6 {25*rscale}
rref6 refs ref6 {600*rscale}
cref6 ref6 0 {200f*cscale}
rclk6 clks clk6 {50*rscale}
x6 in6 ref6 clk6 0 0 0 0 0 0 0 q6 qb6 vdd 0 slicer
cq6 q6 0 {1f*cscale}
cqb6 qb6 0 {1f*cscale}
cwq6 q6 0 {wire_c*cscale}
cwqb6 qb6 0 {wire_c*cscale}
.ic v(ref6)=0.13
vin7 ins7 0 pwl(0.000000e+00 0.120000 2.340417e-10 0.120000 2.380417e-10 0.140000)
rin7 ins7 in7 {25*rscale}
rref7 refs ref7 {600*rscale}
cref7 ref7 0 {200f*cscale}
rclk7 clks clk7 {50*rscale}
x7 in7 ref7 clk7 0 0 0 0 0 0 0 q7 qb7 vdd 0 slicer
cq7 q7 0 {1f*cscale}
cqb7 qb7 0 {1f*cscale}
cwq7 q7 0 {wire_c*cscale}
cwqb7 qb7 0 {wire_c*cscale}
.ic v(ref7)=0.13
.option method=gear
.control
tran 5e-13 3.0804166666666665e-10 0 5e-13 uic
wrdata waves.txt v(q0,qb0) v(q1,qb1) v(q2,qb2) v(q3,qb3) v(q4,qb4) v(q5,qb5) v(q6,qb6) v(q7,qb7)
.endc
.end
