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


.param wire_c=0.3f
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 2e-11 1.875e-11 1.875e-11 6.458333333333333e-11 1.6666666666666666e-10)
vref refs 0 0.13
vin ins 0 dc 0.13 ac 1
rin ins in {25*rscale}
rref refs ref {600*rscale}
cref ref 0 {200f*cscale}
vck ck 0 dc {vdd}
rclk ck clk {50*rscale}
x0 in ref clk 0 0 0 0 0 0 0 q qb vdd 0 slicer
cq q 0 {1f*cscale}
cqb qb 0 {1f*cscale}
x1 in1 ref1 clk1 0 0 0 0 0 0 0 q1 qb1 vdd 0 slicer
vin1 in1 0 0.13
vref1 ref1 0 0.13
vck1 ck1 0 dc {vdd} ac 1
rclk1 ck1 clk1 {50*rscale}
cq1 q1 0 {1f*cscale}
cqb1 qb1 0 {1f*cscale}
.option method=gear
.control
ac lin 1 1g 1g
let in_cap = imag(-i(vin) / v(in)) / (2 * pi * 1e9)
let clk_cap = imag(-i(vck1) / v(clk1)) / (2 * pi * 1e9)
print in_cap clk_cap
.endc
.end
