v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -480 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=ab}
C {ipin.sym} -300 -400 0 0 {name=p3 lab=d0}
C {ipin.sym} -300 -360 0 0 {name=p4 lab=d1}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=d2}
C {ipin.sym} -300 -280 0 0 {name=p6 lab=d3}
C {ipin.sym} -300 -240 0 0 {name=p7 lab=d4}
C {ipin.sym} -300 -200 0 0 {name=p8 lab=d5}
C {opin.sym} -300 -160 0 0 {name=p9 lab=clk}
C {opin.sym} -300 -120 0 0 {name=p10 lab=clkb}
C {iopin.sym} -300 -80 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p12 lab=vss}
C {pmos.sym} 0 0 0 0 {name=ME0p flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=e0}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=d0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {sized with the bit, so the channel charge does not move its node} 80 -10 0 0 0.2 0.2 {}
C {nmos.sym} 0 200 0 0 {name=ME0n flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=e0}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=d0}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {pmos.sym} 0 400 0 0 {name=MF0p flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=f0}
C {lab_pin.sym} 20 370 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=e0}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
C {nmos.sym} 0 600 0 0 {name=MF0n flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=f0}
C {lab_pin.sym} 20 630 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=e0}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
C {pmos.sym} 0 800 0 0 {name=ME1p flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 20 830 0 0 {name=l17 lab=e1}
C {lab_pin.sym} 20 770 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vdd}
T {sized with the bit, so the channel charge does not move its node} 80 790 0 0 0.2 0.2 {}
C {nmos.sym} 0 1000 0 0 {name=ME1n flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=e1}
C {lab_pin.sym} 20 1030 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
C {pmos.sym} 0 1200 0 0 {name=MF1p flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 20 1230 0 0 {name=l25 lab=f1}
C {lab_pin.sym} 20 1170 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l27 lab=e1}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=vdd}
C {nmos.sym} 0 1400 0 0 {name=MF1n flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 20 1370 0 0 {name=l29 lab=f1}
C {lab_pin.sym} 20 1430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l31 lab=e1}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=vss}
C {pmos.sym} 0 1600 0 0 {name=ME2p flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 20 1630 0 0 {name=l33 lab=e2}
C {lab_pin.sym} 20 1570 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l35 lab=d2}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=vdd}
T {sized with the bit, so the channel charge does not move its node} 80 1590 0 0 0.2 0.2 {}
C {nmos.sym} 0 1800 0 0 {name=ME2n flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 20 1770 0 0 {name=l37 lab=e2}
C {lab_pin.sym} 20 1830 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l39 lab=d2}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=vss}
C {pmos.sym} 400 0 0 0 {name=MF2p flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 420 30 0 0 {name=l41 lab=f2}
C {lab_pin.sym} 420 -30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l43 lab=e2}
C {lab_pin.sym} 420 0 0 1 {name=l44 lab=vdd}
C {nmos.sym} 400 200 0 0 {name=MF2n flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 420 170 0 0 {name=l45 lab=f2}
C {lab_pin.sym} 420 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l47 lab=e2}
C {lab_pin.sym} 420 200 0 1 {name=l48 lab=vss}
C {pmos.sym} 400 400 0 0 {name=ME3p flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 420 430 0 0 {name=l49 lab=e3}
C {lab_pin.sym} 420 370 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l51 lab=d3}
C {lab_pin.sym} 420 400 0 1 {name=l52 lab=vdd}
T {sized with the bit, so the channel charge does not move its node} 480 390 0 0 0.2 0.2 {}
C {nmos.sym} 400 600 0 0 {name=ME3n flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=e3}
C {lab_pin.sym} 420 630 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=d3}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vss}
C {pmos.sym} 400 800 0 0 {name=MF3p flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 420 830 0 0 {name=l57 lab=f3}
C {lab_pin.sym} 420 770 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l59 lab=e3}
C {lab_pin.sym} 420 800 0 1 {name=l60 lab=vdd}
C {nmos.sym} 400 1000 0 0 {name=MF3n flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 420 970 0 0 {name=l61 lab=f3}
C {lab_pin.sym} 420 1030 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l63 lab=e3}
C {lab_pin.sym} 420 1000 0 1 {name=l64 lab=vss}
C {pmos.sym} 400 1200 0 0 {name=ME4p flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 420 1230 0 0 {name=l65 lab=e4}
C {lab_pin.sym} 420 1170 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l67 lab=d4}
C {lab_pin.sym} 420 1200 0 1 {name=l68 lab=vdd}
T {sized with the bit, so the channel charge does not move its node} 480 1190 0 0 0.2 0.2 {}
C {nmos.sym} 400 1400 0 0 {name=ME4n flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 420 1370 0 0 {name=l69 lab=e4}
C {lab_pin.sym} 420 1430 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l71 lab=d4}
C {lab_pin.sym} 420 1400 0 1 {name=l72 lab=vss}
C {pmos.sym} 400 1600 0 0 {name=MF4p flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 420 1630 0 0 {name=l73 lab=f4}
C {lab_pin.sym} 420 1570 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l75 lab=e4}
C {lab_pin.sym} 420 1600 0 1 {name=l76 lab=vdd}
C {nmos.sym} 400 1800 0 0 {name=MF4n flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 420 1770 0 0 {name=l77 lab=f4}
C {lab_pin.sym} 420 1830 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 380 1800 0 0 {name=l79 lab=e4}
C {lab_pin.sym} 420 1800 0 1 {name=l80 lab=vss}
C {pmos.sym} 800 0 0 0 {name=ME5p flavour=rvt l=21n nfin=128 extra=""}
C {lab_pin.sym} 820 30 0 0 {name=l81 lab=e5}
C {lab_pin.sym} 820 -30 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l83 lab=d5}
C {lab_pin.sym} 820 0 0 1 {name=l84 lab=vdd}
T {sized with the bit, so the channel charge does not move its node} 880 -10 0 0 0.2 0.2 {}
C {nmos.sym} 800 200 0 0 {name=ME5n flavour=rvt l=21n nfin=128 extra=""}
C {lab_pin.sym} 820 170 0 0 {name=l85 lab=e5}
C {lab_pin.sym} 820 230 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l87 lab=d5}
C {lab_pin.sym} 820 200 0 1 {name=l88 lab=vss}
C {pmos.sym} 800 400 0 0 {name=MF5p flavour=rvt l=21n nfin=128 extra=""}
C {lab_pin.sym} 820 430 0 0 {name=l89 lab=f5}
C {lab_pin.sym} 820 370 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l91 lab=e5}
C {lab_pin.sym} 820 400 0 1 {name=l92 lab=vdd}
C {nmos.sym} 800 600 0 0 {name=MF5n flavour=rvt l=21n nfin=128 extra=""}
C {lab_pin.sym} 820 570 0 0 {name=l93 lab=f5}
C {lab_pin.sym} 820 630 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l95 lab=e5}
C {lab_pin.sym} 820 600 0 1 {name=l96 lab=vss}
C {pmos.sym} 800 800 0 0 {name=MA1p flavour=slvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 820 830 0 0 {name=l97 lab=a1}
C {lab_pin.sym} 820 770 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l99 lab=a}
C {lab_pin.sym} 820 800 0 1 {name=l100 lab=vdd}
T {loaded stage, strong enough for 20 ps edges at ss with all its capacitors} 880 790 0 0 0.2 0.2 {}
C {nmos.sym} 800 1000 0 0 {name=MA1n flavour=slvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 820 970 0 0 {name=l101 lab=a1}
C {lab_pin.sym} 820 1030 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l103 lab=a}
C {lab_pin.sym} 820 1000 0 1 {name=l104 lab=vss}
C {pmos.sym} 800 1200 0 0 {name=MA2p flavour=slvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 820 1230 0 0 {name=l105 lab=a2}
C {lab_pin.sym} 820 1170 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l107 lab=a1}
C {lab_pin.sym} 820 1200 0 1 {name=l108 lab=vdd}
T {loaded stage, strong enough for 20 ps edges at ss with all its capacitors} 880 1190 0 0 0.2 0.2 {}
C {nmos.sym} 800 1400 0 0 {name=MA2n flavour=slvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 820 1370 0 0 {name=l109 lab=a2}
C {lab_pin.sym} 820 1430 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 780 1400 0 0 {name=l111 lab=a1}
C {lab_pin.sym} 820 1400 0 1 {name=l112 lab=vss}
C {pmos.sym} 800 1600 0 0 {name=MA3p flavour=slvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 820 1630 0 0 {name=l113 lab=a3}
C {lab_pin.sym} 820 1570 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=l115 lab=a2}
C {lab_pin.sym} 820 1600 0 1 {name=l116 lab=vdd}
T {loaded stage, strong enough for 20 ps edges at ss with all its capacitors} 880 1590 0 0 0.2 0.2 {}
C {nmos.sym} 800 1800 0 0 {name=MA3n flavour=slvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 820 1770 0 0 {name=l117 lab=a3}
C {lab_pin.sym} 820 1830 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 780 1800 0 0 {name=l119 lab=a2}
C {lab_pin.sym} 820 1800 0 1 {name=l120 lab=vss}
C {pmos.sym} 1200 0 0 0 {name=MA4p flavour=slvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 1220 30 0 0 {name=l121 lab=a4}
C {lab_pin.sym} 1220 -30 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l123 lab=a3}
C {lab_pin.sym} 1220 0 0 1 {name=l124 lab=vdd}
T {loaded stage, strong enough for 20 ps edges at ss with all its capacitors} 1280 -10 0 0 0.2 0.2 {}
C {nmos.sym} 1200 200 0 0 {name=MA4n flavour=slvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 1220 170 0 0 {name=l125 lab=a4}
C {lab_pin.sym} 1220 230 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l127 lab=a3}
C {lab_pin.sym} 1220 200 0 1 {name=l128 lab=vss}
C {pmos.sym} 1200 400 0 0 {name=MA5p flavour=slvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 1220 430 0 0 {name=l129 lab=a5}
C {lab_pin.sym} 1220 370 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l131 lab=a4}
C {lab_pin.sym} 1220 400 0 1 {name=l132 lab=vdd}
T {predriver, a third of the driver, no larger because it loads the last trim node} 1280 390 0 0 0.2 0.2 {}
C {nmos.sym} 1200 600 0 0 {name=MA5n flavour=slvt l=21n nfin=20 extra=""}
C {lab_pin.sym} 1220 570 0 0 {name=l133 lab=a5}
C {lab_pin.sym} 1220 630 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l135 lab=a4}
C {lab_pin.sym} 1220 600 0 1 {name=l136 lab=vss}
C {pmos.sym} 1200 800 0 0 {name=MA6p flavour=slvt l=21n nfin=70 extra=""}
C {lab_pin.sym} 1220 830 0 0 {name=l137 lab=clk}
C {lab_pin.sym} 1220 770 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l139 lab=a5}
C {lab_pin.sym} 1220 800 0 1 {name=l140 lab=vdd}
T {spine driver, 30 ps edges at ss with the spine doubled, so a pulse shortened by a delay code change keeps its full swing} 1280 790 0 0 0.2 0.2 {}
C {nmos.sym} 1200 1000 0 0 {name=MA6n flavour=slvt l=21n nfin=56 extra=""}
C {lab_pin.sym} 1220 970 0 0 {name=l141 lab=clk}
C {lab_pin.sym} 1220 1030 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l143 lab=a5}
C {lab_pin.sym} 1220 1000 0 1 {name=l144 lab=vss}
C {nmos.sym} 1200 1200 0 0 {name=MCa0n1 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1220 1170 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1220 1230 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l147 lab=a1}
C {lab_pin.sym} 1220 1200 0 1 {name=l148 lab=vss}
T {fixed at the centre code, so the branches match there at every corner} 1280 1190 0 0 0.2 0.2 {}
C {pmos.sym} 1200 1400 0 0 {name=MCa0p2 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1220 1430 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1220 1370 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l151 lab=a2}
C {lab_pin.sym} 1220 1400 0 1 {name=l152 lab=vdd}
C {nmos.sym} 1200 1600 0 0 {name=MCa0n3 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1220 1570 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1220 1630 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l155 lab=a3}
C {lab_pin.sym} 1220 1600 0 1 {name=l156 lab=vss}
C {pmos.sym} 1200 1800 0 0 {name=MCa0p4 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1220 1830 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1220 1770 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l159 lab=a4}
C {lab_pin.sym} 1220 1800 0 1 {name=l160 lab=vdd}
C {nmos.sym} 1600 0 0 0 {name=MCa1n1 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 1620 -30 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l163 lab=a1}
C {lab_pin.sym} 1620 0 0 1 {name=l164 lab=vss}
C {pmos.sym} 1600 200 0 0 {name=MCa1p2 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 1620 230 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1620 170 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l167 lab=a2}
C {lab_pin.sym} 1620 200 0 1 {name=l168 lab=vdd}
C {nmos.sym} 1600 400 0 0 {name=MCa1n3 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 1620 370 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1620 430 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l171 lab=a3}
C {lab_pin.sym} 1620 400 0 1 {name=l172 lab=vss}
C {pmos.sym} 1600 600 0 0 {name=MCa1p4 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 1620 630 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1620 570 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l175 lab=a4}
C {lab_pin.sym} 1620 600 0 1 {name=l176 lab=vdd}
C {nmos.sym} 1600 800 0 0 {name=MCa2n1 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 1620 770 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1620 830 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l179 lab=a1}
C {lab_pin.sym} 1620 800 0 1 {name=l180 lab=vss}
C {pmos.sym} 1600 1000 0 0 {name=MCa2p2 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 1620 1030 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1620 970 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l183 lab=a2}
C {lab_pin.sym} 1620 1000 0 1 {name=l184 lab=vdd}
C {nmos.sym} 1600 1200 0 0 {name=MCa2n3 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 1620 1170 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1620 1230 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l187 lab=a3}
C {lab_pin.sym} 1620 1200 0 1 {name=l188 lab=vss}
C {pmos.sym} 1600 1400 0 0 {name=MCa2p4 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 1620 1430 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1620 1370 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l191 lab=a4}
C {lab_pin.sym} 1620 1400 0 1 {name=l192 lab=vdd}
C {nmos.sym} 1600 1600 0 0 {name=MCa3n1 flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 1620 1570 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1620 1630 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 1580 1600 0 0 {name=l195 lab=a1}
C {lab_pin.sym} 1620 1600 0 1 {name=l196 lab=vss}
C {pmos.sym} 1600 1800 0 0 {name=MCa3p2 flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 1620 1830 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1620 1770 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l199 lab=a2}
C {lab_pin.sym} 1620 1800 0 1 {name=l200 lab=vdd}
C {nmos.sym} 2000 0 0 0 {name=MCa3n3 flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 2020 -30 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l203 lab=a3}
C {lab_pin.sym} 2020 0 0 1 {name=l204 lab=vss}
C {pmos.sym} 2000 200 0 0 {name=MCa3p4 flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 2020 230 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 2020 170 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l207 lab=a4}
C {lab_pin.sym} 2020 200 0 1 {name=l208 lab=vdd}
C {nmos.sym} 2000 400 0 0 {name=MCa4n1 flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 2020 370 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 2020 430 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l211 lab=a1}
C {lab_pin.sym} 2020 400 0 1 {name=l212 lab=vss}
C {pmos.sym} 2000 600 0 0 {name=MCa4p2 flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 2020 630 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 2020 570 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l215 lab=a2}
C {lab_pin.sym} 2020 600 0 1 {name=l216 lab=vdd}
C {nmos.sym} 2000 800 0 0 {name=MCa4n3 flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 2020 770 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2020 830 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l219 lab=a3}
C {lab_pin.sym} 2020 800 0 1 {name=l220 lab=vss}
C {pmos.sym} 2000 1000 0 0 {name=MCa4p4 flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 2020 1030 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 2020 970 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l223 lab=a4}
C {lab_pin.sym} 2020 1000 0 1 {name=l224 lab=vdd}
C {nmos.sym} 2000 1200 0 0 {name=MCa5n1 flavour=rvt l=21n nfin=128 extra=""}
C {lab_pin.sym} 2020 1170 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 2020 1230 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 1980 1200 0 0 {name=l227 lab=a1}
C {lab_pin.sym} 2020 1200 0 1 {name=l228 lab=vss}
C {pmos.sym} 2000 1400 0 0 {name=MCa5p2 flavour=rvt l=21n nfin=128 extra=""}
C {lab_pin.sym} 2020 1430 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 2020 1370 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 1980 1400 0 0 {name=l231 lab=a2}
C {lab_pin.sym} 2020 1400 0 1 {name=l232 lab=vdd}
C {nmos.sym} 2000 1600 0 0 {name=MCa5n3 flavour=rvt l=21n nfin=128 extra=""}
C {lab_pin.sym} 2020 1570 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 2020 1630 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 1980 1600 0 0 {name=l235 lab=a3}
C {lab_pin.sym} 2020 1600 0 1 {name=l236 lab=vss}
C {pmos.sym} 2000 1800 0 0 {name=MCa5p4 flavour=rvt l=21n nfin=128 extra=""}
C {lab_pin.sym} 2020 1830 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 2020 1770 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l239 lab=a4}
C {lab_pin.sym} 2020 1800 0 1 {name=l240 lab=vdd}
C {pmos.sym} 2400 0 0 0 {name=MB1p flavour=slvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 2420 30 0 0 {name=l241 lab=b1}
C {lab_pin.sym} 2420 -30 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l243 lab=ab}
C {lab_pin.sym} 2420 0 0 1 {name=l244 lab=vdd}
T {loaded stage, strong enough for 20 ps edges at ss with all its capacitors} 2480 -10 0 0 0.2 0.2 {}
C {nmos.sym} 2400 200 0 0 {name=MB1n flavour=slvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 2420 170 0 0 {name=l245 lab=b1}
C {lab_pin.sym} 2420 230 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l247 lab=ab}
C {lab_pin.sym} 2420 200 0 1 {name=l248 lab=vss}
C {pmos.sym} 2400 400 0 0 {name=MB2p flavour=slvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 2420 430 0 0 {name=l249 lab=b2}
C {lab_pin.sym} 2420 370 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l251 lab=b1}
C {lab_pin.sym} 2420 400 0 1 {name=l252 lab=vdd}
T {loaded stage, strong enough for 20 ps edges at ss with all its capacitors} 2480 390 0 0 0.2 0.2 {}
C {nmos.sym} 2400 600 0 0 {name=MB2n flavour=slvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 2420 570 0 0 {name=l253 lab=b2}
C {lab_pin.sym} 2420 630 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 2380 600 0 0 {name=l255 lab=b1}
C {lab_pin.sym} 2420 600 0 1 {name=l256 lab=vss}
C {pmos.sym} 2400 800 0 0 {name=MB3p flavour=slvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 2420 830 0 0 {name=l257 lab=b3}
C {lab_pin.sym} 2420 770 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=l259 lab=b2}
C {lab_pin.sym} 2420 800 0 1 {name=l260 lab=vdd}
T {loaded stage, strong enough for 20 ps edges at ss with all its capacitors} 2480 790 0 0 0.2 0.2 {}
C {nmos.sym} 2400 1000 0 0 {name=MB3n flavour=slvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 2420 970 0 0 {name=l261 lab=b3}
C {lab_pin.sym} 2420 1030 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 2380 1000 0 0 {name=l263 lab=b2}
C {lab_pin.sym} 2420 1000 0 1 {name=l264 lab=vss}
C {pmos.sym} 2400 1200 0 0 {name=MB4p flavour=slvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 2420 1230 0 0 {name=l265 lab=b4}
C {lab_pin.sym} 2420 1170 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=l267 lab=b3}
C {lab_pin.sym} 2420 1200 0 1 {name=l268 lab=vdd}
T {loaded stage, strong enough for 20 ps edges at ss with all its capacitors} 2480 1190 0 0 0.2 0.2 {}
C {nmos.sym} 2400 1400 0 0 {name=MB4n flavour=slvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 2420 1370 0 0 {name=l269 lab=b4}
C {lab_pin.sym} 2420 1430 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 2380 1400 0 0 {name=l271 lab=b3}
C {lab_pin.sym} 2420 1400 0 1 {name=l272 lab=vss}
C {pmos.sym} 2400 1600 0 0 {name=MB5p flavour=slvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 2420 1630 0 0 {name=l273 lab=b5}
C {lab_pin.sym} 2420 1570 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 2380 1600 0 0 {name=l275 lab=b4}
C {lab_pin.sym} 2420 1600 0 1 {name=l276 lab=vdd}
T {predriver, a third of the driver, no larger because it loads the last trim node} 2480 1590 0 0 0.2 0.2 {}
C {nmos.sym} 2400 1800 0 0 {name=MB5n flavour=slvt l=21n nfin=20 extra=""}
C {lab_pin.sym} 2420 1770 0 0 {name=l277 lab=b5}
C {lab_pin.sym} 2420 1830 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 2380 1800 0 0 {name=l279 lab=b4}
C {lab_pin.sym} 2420 1800 0 1 {name=l280 lab=vss}
C {pmos.sym} 2800 0 0 0 {name=MB6p flavour=slvt l=21n nfin=70 extra=""}
C {lab_pin.sym} 2820 30 0 0 {name=l281 lab=clkb}
C {lab_pin.sym} 2820 -30 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l283 lab=b5}
C {lab_pin.sym} 2820 0 0 1 {name=l284 lab=vdd}
T {spine driver, 30 ps edges at ss with the spine doubled, so a pulse shortened by a delay code change keeps its full swing} 2880 -10 0 0 0.2 0.2 {}
C {nmos.sym} 2800 200 0 0 {name=MB6n flavour=slvt l=21n nfin=56 extra=""}
C {lab_pin.sym} 2820 170 0 0 {name=l285 lab=clkb}
C {lab_pin.sym} 2820 230 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 2780 200 0 0 {name=l287 lab=b5}
C {lab_pin.sym} 2820 200 0 1 {name=l288 lab=vss}
C {nmos.sym} 2800 400 0 0 {name=MCb0n1 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 2820 370 0 0 {name=l289 lab=e0}
C {lab_pin.sym} 2820 430 0 0 {name=l290 lab=e0}
C {lab_pin.sym} 2780 400 0 0 {name=l291 lab=b1}
C {lab_pin.sym} 2820 400 0 1 {name=l292 lab=vss}
T {nmos capacitor, loads the node when its channel is low} 2880 390 0 0 0.2 0.2 {}
C {pmos.sym} 2800 600 0 0 {name=MCb0p2 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 2820 630 0 0 {name=l293 lab=f0}
C {lab_pin.sym} 2820 570 0 0 {name=l294 lab=f0}
C {lab_pin.sym} 2780 600 0 0 {name=l295 lab=b2}
C {lab_pin.sym} 2820 600 0 1 {name=l296 lab=vdd}
T {pmos capacitor, loads the node when its channel is high} 2880 590 0 0 0.2 0.2 {}
C {nmos.sym} 2800 800 0 0 {name=MCb0n3 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 2820 770 0 0 {name=l297 lab=e0}
C {lab_pin.sym} 2820 830 0 0 {name=l298 lab=e0}
C {lab_pin.sym} 2780 800 0 0 {name=l299 lab=b3}
C {lab_pin.sym} 2820 800 0 1 {name=l300 lab=vss}
C {pmos.sym} 2800 1000 0 0 {name=MCb0p4 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 2820 1030 0 0 {name=l301 lab=f0}
C {lab_pin.sym} 2820 970 0 0 {name=l302 lab=f0}
C {lab_pin.sym} 2780 1000 0 0 {name=l303 lab=b4}
C {lab_pin.sym} 2820 1000 0 1 {name=l304 lab=vdd}
C {nmos.sym} 2800 1200 0 0 {name=MCb1n1 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 2820 1170 0 0 {name=l305 lab=e1}
C {lab_pin.sym} 2820 1230 0 0 {name=l306 lab=e1}
C {lab_pin.sym} 2780 1200 0 0 {name=l307 lab=b1}
C {lab_pin.sym} 2820 1200 0 1 {name=l308 lab=vss}
C {pmos.sym} 2800 1400 0 0 {name=MCb1p2 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 2820 1430 0 0 {name=l309 lab=f1}
C {lab_pin.sym} 2820 1370 0 0 {name=l310 lab=f1}
C {lab_pin.sym} 2780 1400 0 0 {name=l311 lab=b2}
C {lab_pin.sym} 2820 1400 0 1 {name=l312 lab=vdd}
C {nmos.sym} 2800 1600 0 0 {name=MCb1n3 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 2820 1570 0 0 {name=l313 lab=e1}
C {lab_pin.sym} 2820 1630 0 0 {name=l314 lab=e1}
C {lab_pin.sym} 2780 1600 0 0 {name=l315 lab=b3}
C {lab_pin.sym} 2820 1600 0 1 {name=l316 lab=vss}
C {pmos.sym} 2800 1800 0 0 {name=MCb1p4 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 2820 1830 0 0 {name=l317 lab=f1}
C {lab_pin.sym} 2820 1770 0 0 {name=l318 lab=f1}
C {lab_pin.sym} 2780 1800 0 0 {name=l319 lab=b4}
C {lab_pin.sym} 2820 1800 0 1 {name=l320 lab=vdd}
C {nmos.sym} 3200 0 0 0 {name=MCb2n1 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 3220 -30 0 0 {name=l321 lab=e2}
C {lab_pin.sym} 3220 30 0 0 {name=l322 lab=e2}
C {lab_pin.sym} 3180 0 0 0 {name=l323 lab=b1}
C {lab_pin.sym} 3220 0 0 1 {name=l324 lab=vss}
C {pmos.sym} 3200 200 0 0 {name=MCb2p2 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 3220 230 0 0 {name=l325 lab=f2}
C {lab_pin.sym} 3220 170 0 0 {name=l326 lab=f2}
C {lab_pin.sym} 3180 200 0 0 {name=l327 lab=b2}
C {lab_pin.sym} 3220 200 0 1 {name=l328 lab=vdd}
C {nmos.sym} 3200 400 0 0 {name=MCb2n3 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 3220 370 0 0 {name=l329 lab=e2}
C {lab_pin.sym} 3220 430 0 0 {name=l330 lab=e2}
C {lab_pin.sym} 3180 400 0 0 {name=l331 lab=b3}
C {lab_pin.sym} 3220 400 0 1 {name=l332 lab=vss}
C {pmos.sym} 3200 600 0 0 {name=MCb2p4 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 3220 630 0 0 {name=l333 lab=f2}
C {lab_pin.sym} 3220 570 0 0 {name=l334 lab=f2}
C {lab_pin.sym} 3180 600 0 0 {name=l335 lab=b4}
C {lab_pin.sym} 3220 600 0 1 {name=l336 lab=vdd}
C {nmos.sym} 3200 800 0 0 {name=MCb3n1 flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 3220 770 0 0 {name=l337 lab=e3}
C {lab_pin.sym} 3220 830 0 0 {name=l338 lab=e3}
C {lab_pin.sym} 3180 800 0 0 {name=l339 lab=b1}
C {lab_pin.sym} 3220 800 0 1 {name=l340 lab=vss}
C {pmos.sym} 3200 1000 0 0 {name=MCb3p2 flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 3220 1030 0 0 {name=l341 lab=f3}
C {lab_pin.sym} 3220 970 0 0 {name=l342 lab=f3}
C {lab_pin.sym} 3180 1000 0 0 {name=l343 lab=b2}
C {lab_pin.sym} 3220 1000 0 1 {name=l344 lab=vdd}
C {nmos.sym} 3200 1200 0 0 {name=MCb3n3 flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 3220 1170 0 0 {name=l345 lab=e3}
C {lab_pin.sym} 3220 1230 0 0 {name=l346 lab=e3}
C {lab_pin.sym} 3180 1200 0 0 {name=l347 lab=b3}
C {lab_pin.sym} 3220 1200 0 1 {name=l348 lab=vss}
C {pmos.sym} 3200 1400 0 0 {name=MCb3p4 flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 3220 1430 0 0 {name=l349 lab=f3}
C {lab_pin.sym} 3220 1370 0 0 {name=l350 lab=f3}
C {lab_pin.sym} 3180 1400 0 0 {name=l351 lab=b4}
C {lab_pin.sym} 3220 1400 0 1 {name=l352 lab=vdd}
C {nmos.sym} 3200 1600 0 0 {name=MCb4n1 flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 3220 1570 0 0 {name=l353 lab=e4}
C {lab_pin.sym} 3220 1630 0 0 {name=l354 lab=e4}
C {lab_pin.sym} 3180 1600 0 0 {name=l355 lab=b1}
C {lab_pin.sym} 3220 1600 0 1 {name=l356 lab=vss}
C {pmos.sym} 3200 1800 0 0 {name=MCb4p2 flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 3220 1830 0 0 {name=l357 lab=f4}
C {lab_pin.sym} 3220 1770 0 0 {name=l358 lab=f4}
C {lab_pin.sym} 3180 1800 0 0 {name=l359 lab=b2}
C {lab_pin.sym} 3220 1800 0 1 {name=l360 lab=vdd}
C {nmos.sym} 3600 0 0 0 {name=MCb4n3 flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 3620 -30 0 0 {name=l361 lab=e4}
C {lab_pin.sym} 3620 30 0 0 {name=l362 lab=e4}
C {lab_pin.sym} 3580 0 0 0 {name=l363 lab=b3}
C {lab_pin.sym} 3620 0 0 1 {name=l364 lab=vss}
C {pmos.sym} 3600 200 0 0 {name=MCb4p4 flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 3620 230 0 0 {name=l365 lab=f4}
C {lab_pin.sym} 3620 170 0 0 {name=l366 lab=f4}
C {lab_pin.sym} 3580 200 0 0 {name=l367 lab=b4}
C {lab_pin.sym} 3620 200 0 1 {name=l368 lab=vdd}
C {nmos.sym} 3600 400 0 0 {name=MCb5n1 flavour=rvt l=21n nfin=128 extra=""}
C {lab_pin.sym} 3620 370 0 0 {name=l369 lab=e5}
C {lab_pin.sym} 3620 430 0 0 {name=l370 lab=e5}
C {lab_pin.sym} 3580 400 0 0 {name=l371 lab=b1}
C {lab_pin.sym} 3620 400 0 1 {name=l372 lab=vss}
C {pmos.sym} 3600 600 0 0 {name=MCb5p2 flavour=rvt l=21n nfin=128 extra=""}
C {lab_pin.sym} 3620 630 0 0 {name=l373 lab=f5}
C {lab_pin.sym} 3620 570 0 0 {name=l374 lab=f5}
C {lab_pin.sym} 3580 600 0 0 {name=l375 lab=b2}
C {lab_pin.sym} 3620 600 0 1 {name=l376 lab=vdd}
C {nmos.sym} 3600 800 0 0 {name=MCb5n3 flavour=rvt l=21n nfin=128 extra=""}
C {lab_pin.sym} 3620 770 0 0 {name=l377 lab=e5}
C {lab_pin.sym} 3620 830 0 0 {name=l378 lab=e5}
C {lab_pin.sym} 3580 800 0 0 {name=l379 lab=b3}
C {lab_pin.sym} 3620 800 0 1 {name=l380 lab=vss}
C {pmos.sym} 3600 1000 0 0 {name=MCb5p4 flavour=rvt l=21n nfin=128 extra=""}
C {lab_pin.sym} 3620 1030 0 0 {name=l381 lab=f5}
C {lab_pin.sym} 3620 970 0 0 {name=l382 lab=f5}
C {lab_pin.sym} 3580 1000 0 0 {name=l383 lab=b4}
C {lab_pin.sym} 3620 1000 0 1 {name=l384 lab=vdd}
