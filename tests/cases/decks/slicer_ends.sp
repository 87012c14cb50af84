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
vin0 ins0 0 0.040000
rin0 ins0 in0 {25*rscale}
rref0 refs ref0 {600*rscale}
cref0 ref0 0 {200f*cscale}
rclk0 clks clk0 {50*rscale}
x0 in0 ref0 clk0 0 0 0 0 0 0 vdd q0 qb0 vdd 0 slicer
cq0 q0 0 {1f*cscale}
cqb0 qb0 0 {1f*cscale}
cwq0 q0 0 {wire_c*cscale}
cwqb0 qb0 0 {wire_c*cscale}
.ic v(ref0)=0.13
vin1 ins1 0 0.070000
rin1 ins1 in1 {25*rscale}
rref1 refs ref1 {600*rscale}
cref1 ref1 0 {200f*cscale}
rclk1 clks clk1 {50*rscale}
x1 in1 ref1 clk1 0 0 0 0 0 0 vdd q1 qb1 vdd 0 slicer
cq1 q1 0 {1f*cscale}
cqb1 qb1 0 {1f*cscale}
cwq1 q1 0 {wire_c*cscale}
cwqb1 qb1 0 {wire_c*cscale}
.ic v(ref1)=0.13
vin2 ins2 0 0.100000
rin2 ins2 in2 {25*rscale}
rref2 refs ref2 {600*rscale}
cref2 ref2 0 {200f*cscale}
rclk2 clks clk2 {50*rscale}
x2 in2 ref2 clk2 0 0 0 0 0 0 vdd q2 qb2 vdd 0 slicer
cq2 q2 0 {1f*cscale}
cqb2 qb2 0 {1f*cscale}
cwq2 q2 0 {wire_c*cscale}
cwqb2 qb2 0 {wire_c*cscale}
.ic v(ref2)=0.13
vin3 ins3 0 0.130000
rin3 ins3 in3 {25*rscale}
rref3 refs ref3 {600*rscale}
cref3 ref3 0 {200f*cscale}
rclk3 clks clk3 {50*rscale}
x3 in3 ref3 clk3 0 0 0 0 0 0 vdd q3 qb3 vdd 0 slicer
cq3 q3 0 {1f*cscale}
cqb3 qb3 0 {1f*cscale}
cwq3 q3 0 {wire_c*cscale}
cwqb3 qb3 0 {wire_c*cscale}
.ic v(ref3)=0.13
vin4 ins4 0 0.160000
rin4 ins4 in4 {25*rscale}
rref4 refs ref4 {600*rscale}
cref4 ref4 0 {200f*cscale}
rclk4 clks clk4 {50*rscale}
x4 in4 ref4 clk4 0 0 0 0 0 0 vdd q4 qb4 vdd 0 slicer
cq4 q4 0 {1f*cscale}
cqb4 qb4 0 {1f*cscale}
cwq4 q4 0 {wire_c*cscale}
cwqb4 qb4 0 {wire_c*cscale}
.ic v(ref4)=0.13
vin5 ins5 0 0.190000
rin5 ins5 in5 {25*rscale}
rref5 refs ref5 {600*rscale}
cref5 ref5 0 {200f*cscale}
rclk5 clks clk5 {50*rscale}
x5 in5 ref5 clk5 0 0 0 0 0 0 vdd q5 qb5 vdd 0 slicer
cq5 q5 0 {1f*cscale}
cqb5 qb5 0 {1f*cscale}
cwq5 q5 0 {wire_c*cscale}
cwqb5 qb5 0 {wire_c*cscale}
.ic v(ref5)=0.13
vin6 ins6 0 0.220000
rin6 ins6 in6 {25*rscale}
rref6 refs ref6 {600*rscale}
cref6 ref6 0 {200f*cscale}
rclk6 clks clk6 {50*rscale}
x6 in6 ref6 clk6 0 0 0 0 0 0 vdd q6 qb6 vdd 0 slicer
cq6 q6 0 {1f*cscale}
cqb6 qb6 0 {1f*cscale}
cwq6 q6 0 {wire_c*cscale}
cwqb6 qb6 0 {wire_c*cscale}
.ic v(ref6)=0.13
vin7 ins7 0 0.040000
rin7 ins7 in7 {25*rscale}
rref7 refs ref7 {600*rscale}
cref7 ref7 0 {200f*cscale}
rclk7 clks clk7 {50*rscale}
x7 in7 ref7 clk7 0 vdd vdd vdd vdd vdd 0 q7 qb7 vdd 0 slicer
cq7 q7 0 {1f*cscale}
cqb7 qb7 0 {1f*cscale}
cwq7 q7 0 {wire_c*cscale}
cwqb7 qb7 0 {wire_c*cscale}
.ic v(ref7)=0.13
vin8 ins8 0 0.070000
rin8 ins8 in8 {25*rscale}
rref8 refs ref8 {600*rscale}
cref8 ref8 0 {200f*cscale}
rclk8 clks clk8 {50*rscale}
x8 in8 ref8 clk8 0 vdd vdd vdd vdd vdd 0 q8 qb8 vdd 0 slicer
cq8 q8 0 {1f*cscale}
cqb8 qb8 0 {1f*cscale}
cwq8 q8 0 {wire_c*cscale}
cwqb8 qb8 0 {wire_c*cscale}
.ic v(ref8)=0.13
vin9 ins9 0 0.100000
rin9 ins9 in9 {25*rscale}
rref9 refs ref9 {600*rscale}
cref9 ref9 0 {200f*cscale}
rclk9 clks clk9 {50*rscale}
x9 in9 ref9 clk9 0 vdd vdd vdd vdd vdd 0 q9 qb9 vdd 0 slicer
cq9 q9 0 {1f*cscale}
cqb9 qb9 0 {1f*cscale}
cwq9 q9 0 {wire_c*cscale}
cwqb9 qb9 0 {wire_c*cscale}
.ic v(ref9)=0.13
vin10 ins10 0 0.130000
rin10 ins10 in10 {25*rscale}
rref10 refs ref10 {600*rscale}
cref10 ref10 0 {200f*cscale}
rclk10 clks clk10 {50*rscale}
x10 in10 ref10 clk10 0 vdd vdd vdd vdd vdd 0 q10 qb10 vdd 0 slicer
cq10 q10 0 {1f*cscale}
cqb10 qb10 0 {1f*cscale}
cwq10 q10 0 {wire_c*cscale}
cwqb10 qb10 0 {wire_c*cscale}
.ic v(ref10)=0.13
vin11 ins11 0 0.160000
rin11 ins11 in11 {25*rscale}
rref11 refs ref11 {600*rscale}
cref11 ref11 0 {200f*cscale}
rclk11 clks clk11 {50*rscale}
x11 in11 ref11 clk11 0 vdd vdd vdd vdd vdd 0 q11 qb11 vdd 0 slicer
cq11 q11 0 {1f*cscale}
cqb11 qb11 0 {1f*cscale}
cwq11 q11 0 {wire_c*cscale}
cwqb11 qb11 0 {wire_c*cscale}
.ic v(ref11)=0.13
vin12 ins12 0 0.190000
rin12 ins12 in12 {25*rscale}
rref12 refs ref12 {600*rscale}
cref12 ref12 0 {200f*cscale}
rclk12 clks clk12 {50*rscale}
x12 in12 ref12 clk12 0 vdd vdd vdd vdd vdd 0 q12 qb12 vdd 0 slicer
cq12 q12 0 {1f*cscale}
cqb12 qb12 0 {1f*cscale}
cwq12 q12 0 {wire_c*cscale}
cwqb12 qb12 0 {wire_c*cscale}
.ic v(ref12)=0.13
vin13 ins13 0 0.220000
rin13 ins13 in13 {25*rscale}
rref13 refs ref13 {600*rscale}
cref13 ref13 0 {200f*cscale}
rclk13 clks clk13 {50*rscale}
x13 in13 ref13 clk13 0 vdd vdd vdd vdd vdd 0 q13 qb13 vdd 0 slicer
cq13 q13 0 {1f*cscale}
cqb13 qb13 0 {1f*cscale}
cwq13 q13 0 {wire_c*cscale}
cwqb13 qb13 0 {wire_c*cscale}
.ic v(ref13)=0.13
.option method=gear
.control
tran 5e-13 3.0804166666666665e-10 0 2e-12 uic
wrdata waves.txt v(q0,qb0) v(q1,qb1) v(q2,qb2) v(q3,qb3) v(q4,qb4) v(q5,qb5) v(q6,qb6) v(q7,qb7) v(q8,qb8) v(q9,qb9) v(q10,qb10) v(q11,qb11) v(q12,qb12) v(q13,qb13)
.endc
.end
