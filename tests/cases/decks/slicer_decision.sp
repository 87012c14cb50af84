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
vclk0 clks0 0 pulse(0 {vdd} 2e-11 1.875e-11 1.875e-11 6.458333333333333e-11 1.6666666666666666e-10)
vin0 ins0 0 pwl(0.000000e+00 0.132000 1.127083e-10 0.132000 1.227083e-10 0.128000 2.793750e-10 0.128000 2.893750e-10 0.132000 4.460417e-10 0.132000 4.560417e-10 0.132000 6.127083e-10 0.132000 6.227083e-10 0.128000 7.793750e-10 0.128000 7.893750e-10 0.128000 9.460417e-10 0.128000 9.560417e-10 0.132000 1.112708e-09 0.132000 1.122708e-09 0.128000 1.279375e-09 0.128000 1.289375e-09 0.128000 1.446042e-09 0.128000 1.456042e-09 0.132000 1.612708e-09 0.132000 1.622708e-09 0.132000 1.779375e-09 0.132000 1.789375e-09 0.128000)
rin0 ins0 in0 {25*rscale}
rref0 refs ref0 {600*rscale}
cref0 ref0 0 {200f*cscale}
rclk0 clks0 clk0 {50*rscale}
x0 in0 ref0 clk0 0 0 0 0 0 0 0 q0 qb0 vdd 0 slicer
cq0 q0 0 {1f*cscale}
cqb0 qb0 0 {1f*cscale}
cwq0 q0 0 {wire_c*cscale}
cwqb0 qb0 0 {wire_c*cscale}
.ic v(ref0)=0.13
.option method=gear
.control
tran 5e-13 2.0273749999999993e-09 0 5e-13 uic
wrdata waves.txt v(clk0) v(q0) v(qb0) v(x0.oa) v(x0.ob) v(ref0) v(in0) i(vclk0)
.endc
.end
