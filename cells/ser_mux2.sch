v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=clkb}
C {opin.sym} -600 -240 0 0 {name=p5 lab=y}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
C {pmos.sym} 0 0 0 0 {name=MPlaia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=lai_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {two fins settle within a 6 ghz half period at ss} -60 45 0 0 0.2 0.2 {}
C {pmos.sym} 320 0 0 0 {name=MPlaie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=la_x}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=lai_p}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {two fins settle within a 6 ghz half period at ss} 260 45 0 0 0.2 0.2 {}
C {nmos.sym} 640 0 0 0 {name=MNlaie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=la_x}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=lai_n}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {two fins settle within a 6 ghz half period at ss} 580 45 0 0 0.2 0.2 {}
C {nmos.sym} 960 0 0 0 {name=MNlaia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=lai_n}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {two fins settle within a 6 ghz half period at ss} 900 45 0 0 0.2 0.2 {}
C {pmos.sym} 1280 0 0 0 {name=MPlao flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=qa}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=la_x}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {drives its own feedback and one next gate} 1220 45 0 0 0.2 0.2 {}
C {nmos.sym} 1600 0 0 0 {name=MNlao flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=qa}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=la_x}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {drives its own feedback and one next gate} 1540 45 0 0 0.2 0.2 {}
C {pmos.sym} 1920 0 0 0 {name=MPlafa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=laf_p}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=qa}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vdd}
T {clocked keeper only holds the node} 1860 45 0 0 0.2 0.2 {}
C {pmos.sym} 2240 0 0 0 {name=MPlafe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 2260 30 0 0 {name=l29 lab=la_x}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 2260 -30 0 0 {name=l31 lab=laf_p}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vdd}
T {clocked keeper only holds the node} 2180 45 0 0 0.2 0.2 {}
C {nmos.sym} 0 200 0 0 {name=MNlafe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=la_x}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=laf_n}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {clocked keeper only holds the node} -60 245 0 0 0.2 0.2 {}
C {nmos.sym} 320 200 0 0 {name=MNlafa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 340 170 0 0 {name=l37 lab=laf_n}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=qa}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=l40 lab=vss}
T {clocked keeper only holds the node} 260 245 0 0 0.2 0.2 {}
C {pmos.sym} 640 200 0 0 {name=MPlbia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 660 230 0 0 {name=l41 lab=lbi_p}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=b}
C {lab_pin.sym} 660 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 200 0 1 {name=l44 lab=vdd}
T {two fins settle within a 6 ghz half period at ss} 580 245 0 0 0.2 0.2 {}
C {pmos.sym} 960 200 0 0 {name=MPlbie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 980 230 0 0 {name=l45 lab=lb_x}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 980 170 0 0 {name=l47 lab=lbi_p}
C {lab_pin.sym} 980 200 0 1 {name=l48 lab=vdd}
T {two fins settle within a 6 ghz half period at ss} 900 245 0 0 0.2 0.2 {}
C {nmos.sym} 1280 200 0 0 {name=MNlbie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1300 170 0 0 {name=l49 lab=lb_x}
C {lab_pin.sym} 1260 200 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=lbi_n}
C {lab_pin.sym} 1300 200 0 1 {name=l52 lab=vss}
T {two fins settle within a 6 ghz half period at ss} 1220 245 0 0 0.2 0.2 {}
C {nmos.sym} 1600 200 0 0 {name=MNlbia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1620 170 0 0 {name=l53 lab=lbi_n}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=b}
C {lab_pin.sym} 1620 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l56 lab=vss}
T {two fins settle within a 6 ghz half period at ss} 1540 245 0 0 0.2 0.2 {}
C {pmos.sym} 1920 200 0 0 {name=MPlbo flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1940 230 0 0 {name=l57 lab=qb1}
C {lab_pin.sym} 1900 200 0 0 {name=l58 lab=lb_x}
C {lab_pin.sym} 1940 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1940 200 0 1 {name=l60 lab=vdd}
T {drives its own feedback and one next gate} 1860 245 0 0 0.2 0.2 {}
C {nmos.sym} 2240 200 0 0 {name=MNlbo flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 2260 170 0 0 {name=l61 lab=qb1}
C {lab_pin.sym} 2220 200 0 0 {name=l62 lab=lb_x}
C {lab_pin.sym} 2260 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2260 200 0 1 {name=l64 lab=vss}
T {drives its own feedback and one next gate} 2180 245 0 0 0.2 0.2 {}
C {pmos.sym} 0 400 0 0 {name=MPlbfa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=lbf_p}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=qb1}
C {lab_pin.sym} 20 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
T {clocked keeper only holds the node} -60 445 0 0 0.2 0.2 {}
C {pmos.sym} 320 400 0 0 {name=MPlbfe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 340 430 0 0 {name=l69 lab=lb_x}
C {lab_pin.sym} 300 400 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} 340 370 0 0 {name=l71 lab=lbf_p}
C {lab_pin.sym} 340 400 0 1 {name=l72 lab=vdd}
T {clocked keeper only holds the node} 260 445 0 0 0.2 0.2 {}
C {nmos.sym} 640 400 0 0 {name=MNlbfe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 660 370 0 0 {name=l73 lab=lb_x}
C {lab_pin.sym} 620 400 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 660 430 0 0 {name=l75 lab=lbf_n}
C {lab_pin.sym} 660 400 0 1 {name=l76 lab=vss}
T {clocked keeper only holds the node} 580 445 0 0 0.2 0.2 {}
C {nmos.sym} 960 400 0 0 {name=MNlbfa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 980 370 0 0 {name=l77 lab=lbf_n}
C {lab_pin.sym} 940 400 0 0 {name=l78 lab=qb1}
C {lab_pin.sym} 980 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 980 400 0 1 {name=l80 lab=vss}
T {clocked keeper only holds the node} 900 445 0 0 0.2 0.2 {}
C {pmos.sym} 1280 400 0 0 {name=MPlcia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1300 430 0 0 {name=l81 lab=lci_p}
C {lab_pin.sym} 1260 400 0 0 {name=l82 lab=qb1}
C {lab_pin.sym} 1300 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1300 400 0 1 {name=l84 lab=vdd}
T {two fins settle within a 6 ghz half period at ss} 1220 445 0 0 0.2 0.2 {}
C {pmos.sym} 1600 400 0 0 {name=MPlcie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1620 430 0 0 {name=l85 lab=lc_x}
C {lab_pin.sym} 1580 400 0 0 {name=l86 lab=clkb}
C {lab_pin.sym} 1620 370 0 0 {name=l87 lab=lci_p}
C {lab_pin.sym} 1620 400 0 1 {name=l88 lab=vdd}
T {two fins settle within a 6 ghz half period at ss} 1540 445 0 0 0.2 0.2 {}
C {nmos.sym} 1920 400 0 0 {name=MNlcie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1940 370 0 0 {name=l89 lab=lc_x}
C {lab_pin.sym} 1900 400 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1940 430 0 0 {name=l91 lab=lci_n}
C {lab_pin.sym} 1940 400 0 1 {name=l92 lab=vss}
T {two fins settle within a 6 ghz half period at ss} 1860 445 0 0 0.2 0.2 {}
C {nmos.sym} 2240 400 0 0 {name=MNlcia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 2260 370 0 0 {name=l93 lab=lci_n}
C {lab_pin.sym} 2220 400 0 0 {name=l94 lab=qb1}
C {lab_pin.sym} 2260 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2260 400 0 1 {name=l96 lab=vss}
T {two fins settle within a 6 ghz half period at ss} 2180 445 0 0 0.2 0.2 {}
C {pmos.sym} 0 600 0 0 {name=MPlco flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=qb}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=lc_x}
C {lab_pin.sym} 20 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
T {drives its own feedback and one next gate} -60 645 0 0 0.2 0.2 {}
C {nmos.sym} 320 600 0 0 {name=MNlco flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 340 570 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 300 600 0 0 {name=l102 lab=lc_x}
C {lab_pin.sym} 340 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 340 600 0 1 {name=l104 lab=vss}
T {drives its own feedback and one next gate} 260 645 0 0 0.2 0.2 {}
C {pmos.sym} 640 600 0 0 {name=MPlcfa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 660 630 0 0 {name=l105 lab=lcf_p}
C {lab_pin.sym} 620 600 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 660 570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 660 600 0 1 {name=l108 lab=vdd}
T {clocked keeper only holds the node} 580 645 0 0 0.2 0.2 {}
C {pmos.sym} 960 600 0 0 {name=MPlcfe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 980 630 0 0 {name=l109 lab=lc_x}
C {lab_pin.sym} 940 600 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 980 570 0 0 {name=l111 lab=lcf_p}
C {lab_pin.sym} 980 600 0 1 {name=l112 lab=vdd}
T {clocked keeper only holds the node} 900 645 0 0 0.2 0.2 {}
C {nmos.sym} 1280 600 0 0 {name=MNlcfe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1300 570 0 0 {name=l113 lab=lc_x}
C {lab_pin.sym} 1260 600 0 0 {name=l114 lab=clkb}
C {lab_pin.sym} 1300 630 0 0 {name=l115 lab=lcf_n}
C {lab_pin.sym} 1300 600 0 1 {name=l116 lab=vss}
T {clocked keeper only holds the node} 1220 645 0 0 0.2 0.2 {}
C {nmos.sym} 1600 600 0 0 {name=MNlcfa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1620 570 0 0 {name=l117 lab=lcf_n}
C {lab_pin.sym} 1580 600 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 1620 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l120 lab=vss}
T {clocked keeper only holds the node} 1540 645 0 0 0.2 0.2 {}
C {pmos.sym} 1920 600 0 0 {name=MPsaa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1940 630 0 0 {name=l121 lab=sa_p}
C {lab_pin.sym} 1900 600 0 0 {name=l122 lab=qa}
C {lab_pin.sym} 1940 570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1940 600 0 1 {name=l124 lab=vdd}
T {three fins for a sharp hand-over at 12 gb/s} 1860 645 0 0 0.2 0.2 {}
C {pmos.sym} 2240 600 0 0 {name=MPsae flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2260 630 0 0 {name=l125 lab=ys}
C {lab_pin.sym} 2220 600 0 0 {name=l126 lab=clkb}
C {lab_pin.sym} 2260 570 0 0 {name=l127 lab=sa_p}
C {lab_pin.sym} 2260 600 0 1 {name=l128 lab=vdd}
T {three fins for a sharp hand-over at 12 gb/s} 2180 645 0 0 0.2 0.2 {}
C {nmos.sym} 0 800 0 0 {name=MNsae flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=ys}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=sa_n}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vss}
T {three fins for a sharp hand-over at 12 gb/s} -60 845 0 0 0.2 0.2 {}
C {nmos.sym} 320 800 0 0 {name=MNsaa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 340 770 0 0 {name=l133 lab=sa_n}
C {lab_pin.sym} 300 800 0 0 {name=l134 lab=qa}
C {lab_pin.sym} 340 830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 340 800 0 1 {name=l136 lab=vss}
T {three fins for a sharp hand-over at 12 gb/s} 260 845 0 0 0.2 0.2 {}
C {pmos.sym} 640 800 0 0 {name=MPsba flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 660 830 0 0 {name=l137 lab=sb_p}
C {lab_pin.sym} 620 800 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 660 770 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 660 800 0 1 {name=l140 lab=vdd}
T {three fins for a sharp hand-over at 12 gb/s} 580 845 0 0 0.2 0.2 {}
C {pmos.sym} 960 800 0 0 {name=MPsbe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 980 830 0 0 {name=l141 lab=ys}
C {lab_pin.sym} 940 800 0 0 {name=l142 lab=clk}
C {lab_pin.sym} 980 770 0 0 {name=l143 lab=sb_p}
C {lab_pin.sym} 980 800 0 1 {name=l144 lab=vdd}
T {three fins for a sharp hand-over at 12 gb/s} 900 845 0 0 0.2 0.2 {}
C {nmos.sym} 1280 800 0 0 {name=MNsbe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 770 0 0 {name=l145 lab=ys}
C {lab_pin.sym} 1260 800 0 0 {name=l146 lab=clkb}
C {lab_pin.sym} 1300 830 0 0 {name=l147 lab=sb_n}
C {lab_pin.sym} 1300 800 0 1 {name=l148 lab=vss}
T {three fins for a sharp hand-over at 12 gb/s} 1220 845 0 0 0.2 0.2 {}
C {nmos.sym} 1600 800 0 0 {name=MNsba flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 770 0 0 {name=l149 lab=sb_n}
C {lab_pin.sym} 1580 800 0 0 {name=l150 lab=qb}
C {lab_pin.sym} 1620 830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l152 lab=vss}
T {three fins for a sharp hand-over at 12 gb/s} 1540 845 0 0 0.2 0.2 {}
C {pmos.sym} 1920 800 0 0 {name=MPy flavour=rvt l=21n nfin=5 extra=""}
C {lab_pin.sym} 1940 830 0 0 {name=l153 lab=y}
C {lab_pin.sym} 1900 800 0 0 {name=l154 lab=ys}
C {lab_pin.sym} 1940 770 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1940 800 0 1 {name=l156 lab=vdd}
T {drives the predriver input or the next mux} 1860 845 0 0 0.2 0.2 {}
C {nmos.sym} 2240 800 0 0 {name=MNy flavour=rvt l=21n nfin=5 extra=""}
C {lab_pin.sym} 2260 770 0 0 {name=l157 lab=y}
C {lab_pin.sym} 2220 800 0 0 {name=l158 lab=ys}
C {lab_pin.sym} 2260 830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2260 800 0 1 {name=l160 lab=vss}
T {drives the predriver input or the next mux} 2180 845 0 0 0.2 0.2 {}
