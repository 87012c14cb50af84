slicer input and clock capacitance
.include corner.inc
.include cells.inc
.include wires.inc

vdd vdd 0 {vdd}
.include clock.inc
vref refs 0 0.13

* input capacitance of x0
vin ins 0 dc 0.13 ac 1
rin ins in {25*rscale}
rref refs ref {600*rscale}
cref ref 0 {200f*cscale}
rclk ck clk {50*rscale}
x0 in ref clk 0 0 0 0 0 0 0 q qb vdd 0 slicer
cq q 0 {1f*cscale}
cqb qb 0 {1f*cscale}

* clock capacitance of x1
x1 in1 ref1 clk1 0 0 0 0 0 0 0 q1 qb1 vdd 0 slicer
vin1 in1 0 0.13
vref1 ref1 0 0.13
rclk1 ck1 clk1 {50*rscale}
cq1 q1 0 {1f*cscale}
cqb1 qb1 0 {1f*cscale}

* clock held low (reset) or high (evaluate)
.include clock_state.inc

.option method=gear
.control
ac lin 1 1g 1g
let in_cap = imag(-i(vin) / v(in)) / (2 * pi * 1e9)
let clk_cap = imag(-i(vck1) / v(clk1)) / (2 * pi * 1e9)
print in_cap clk_cap
.endc
.end
