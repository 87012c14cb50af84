* receiver data lane: termination, reference, clock buffer, two slicers and their demuxes

.subckt rx_lane data clk clkb ph0 ph1 ph2 ph3 ph0b ph1b ph2b ph3b rst cal
+ ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5
+ q0 q1 q2 q3 q4 q5 q6 q7 sclk sclkb vdd vss
Xterm data vss rx_term
Xref ref vdd vss vref_div

* stub, so that the wire sees 5 fF at typical with both slicer inputs (about 0.9 fF each) and wire load
Cstub data vss {3f*cscale}

* lane clock buffer between the spine and the slicers
Xbuf clk clkb sclk sclkb vdd vss lane_clkbuf

* slicer a on rising strobe edges, slicer b on falling ones
Xsa data ref sclk cal ta0 ta1 ta2 ta3 ta4 ta5 da dab vdd vss slicer
Xsb data ref sclkb cal tb0 tb1 tb2 tb3 tb4 tb5 db dbb vdd vss slicer

* demux phases, wire order a0 b0 a1 b1 a2 b2 a3 b3
Xda da rst ph1 ph3 ph1b ph3b ph0 q0 q2 q4 q6 vdd vss demux4
Xdb db rst ph2 ph0b ph2b ph0 ph1 q1 q3 q5 q7 vdd vss demux4

* wire load between leaves
Cw_ref ref 0 {wire_c*cscale}
Cw_sclk sclk 0 {wire_c*cscale}
Cw_sclkb sclkb 0 {wire_c*cscale}
Cw_da da 0 {wire_c*cscale}
Cw_dab dab 0 {wire_c*cscale}
Cw_db db 0 {wire_c*cscale}
Cw_dbb dbb 0 {wire_c*cscale}
.ends rx_lane
