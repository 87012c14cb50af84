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
C {ipin.sym} -600 -240 0 0 {name=p5 lab=rst}
C {opin.sym} -600 -200 0 0 {name=p6 lab=y}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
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
C {pmos.sym} 1280 0 0 0 {name=MPlar flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=lar_p}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {nor clears the latch under reset, stack of three fins} 1220 45 0 0 0.2 0.2 {}
C {pmos.sym} 1600 0 0 0 {name=MPlao flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=qa}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=la_x}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=lar_p}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
T {stacked three fins keep the rise of two} 1540 45 0 0 0.2 0.2 {}
C {nmos.sym} 1920 0 0 0 {name=MNlao flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=qa}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=la_x}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
T {drives its own feedback and one next gate} 1860 45 0 0 0.2 0.2 {}
C {nmos.sym} 2240 0 0 0 {name=MNlar flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=qa}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vss}
T {reset is static} 2180 45 0 0 0.2 0.2 {}
C {pmos.sym} 0 240 0 0 {name=MPlafa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=laf_p}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=qa}
C {lab_pin.sym} 20 210 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l36 lab=vdd}
T {clocked keeper only holds the node} -60 285 0 0 0.2 0.2 {}
C {pmos.sym} 320 240 0 0 {name=MPlafe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 340 270 0 0 {name=l37 lab=la_x}
C {lab_pin.sym} 300 240 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 340 210 0 0 {name=l39 lab=laf_p}
C {lab_pin.sym} 340 240 0 1 {name=l40 lab=vdd}
T {clocked keeper only holds the node} 260 285 0 0 0.2 0.2 {}
C {nmos.sym} 640 240 0 0 {name=MNlafe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 660 210 0 0 {name=l41 lab=la_x}
C {lab_pin.sym} 620 240 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 660 270 0 0 {name=l43 lab=laf_n}
C {lab_pin.sym} 660 240 0 1 {name=l44 lab=vss}
T {clocked keeper only holds the node} 580 285 0 0 0.2 0.2 {}
C {nmos.sym} 960 240 0 0 {name=MNlafa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 980 210 0 0 {name=l45 lab=laf_n}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=qa}
C {lab_pin.sym} 980 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 980 240 0 1 {name=l48 lab=vss}
T {clocked keeper only holds the node} 900 285 0 0 0.2 0.2 {}
C {pmos.sym} 1280 240 0 0 {name=MPlbia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1300 270 0 0 {name=l49 lab=lbi_p}
C {lab_pin.sym} 1260 240 0 0 {name=l50 lab=b}
C {lab_pin.sym} 1300 210 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1300 240 0 1 {name=l52 lab=vdd}
T {two fins settle within a 6 ghz half period at ss} 1220 285 0 0 0.2 0.2 {}
C {pmos.sym} 1600 240 0 0 {name=MPlbie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1620 270 0 0 {name=l53 lab=lb_x}
C {lab_pin.sym} 1580 240 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 1620 210 0 0 {name=l55 lab=lbi_p}
C {lab_pin.sym} 1620 240 0 1 {name=l56 lab=vdd}
T {two fins settle within a 6 ghz half period at ss} 1540 285 0 0 0.2 0.2 {}
C {nmos.sym} 1920 240 0 0 {name=MNlbie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1940 210 0 0 {name=l57 lab=lb_x}
C {lab_pin.sym} 1900 240 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 1940 270 0 0 {name=l59 lab=lbi_n}
C {lab_pin.sym} 1940 240 0 1 {name=l60 lab=vss}
T {two fins settle within a 6 ghz half period at ss} 1860 285 0 0 0.2 0.2 {}
C {nmos.sym} 2240 240 0 0 {name=MNlbia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 2260 210 0 0 {name=l61 lab=lbi_n}
C {lab_pin.sym} 2220 240 0 0 {name=l62 lab=b}
C {lab_pin.sym} 2260 270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2260 240 0 1 {name=l64 lab=vss}
T {two fins settle within a 6 ghz half period at ss} 2180 285 0 0 0.2 0.2 {}
C {pmos.sym} 0 480 0 0 {name=MPlbr flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 510 0 0 {name=l65 lab=lbr_p}
C {lab_pin.sym} -20 480 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 20 450 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l68 lab=vdd}
T {nor clears the latch under reset, stack of three fins} -60 525 0 0 0.2 0.2 {}
C {pmos.sym} 320 480 0 0 {name=MPlbo flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 340 510 0 0 {name=l69 lab=qb1}
C {lab_pin.sym} 300 480 0 0 {name=l70 lab=lb_x}
C {lab_pin.sym} 340 450 0 0 {name=l71 lab=lbr_p}
C {lab_pin.sym} 340 480 0 1 {name=l72 lab=vdd}
T {stacked three fins keep the rise of two} 260 525 0 0 0.2 0.2 {}
C {nmos.sym} 640 480 0 0 {name=MNlbo flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 660 450 0 0 {name=l73 lab=qb1}
C {lab_pin.sym} 620 480 0 0 {name=l74 lab=lb_x}
C {lab_pin.sym} 660 510 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 660 480 0 1 {name=l76 lab=vss}
T {drives its own feedback and one next gate} 580 525 0 0 0.2 0.2 {}
C {nmos.sym} 960 480 0 0 {name=MNlbr flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 980 450 0 0 {name=l77 lab=qb1}
C {lab_pin.sym} 940 480 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 980 510 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 980 480 0 1 {name=l80 lab=vss}
T {reset is static} 900 525 0 0 0.2 0.2 {}
C {pmos.sym} 1280 480 0 0 {name=MPlbfa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1300 510 0 0 {name=l81 lab=lbf_p}
C {lab_pin.sym} 1260 480 0 0 {name=l82 lab=qb1}
C {lab_pin.sym} 1300 450 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1300 480 0 1 {name=l84 lab=vdd}
T {clocked keeper only holds the node} 1220 525 0 0 0.2 0.2 {}
C {pmos.sym} 1600 480 0 0 {name=MPlbfe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1620 510 0 0 {name=l85 lab=lb_x}
C {lab_pin.sym} 1580 480 0 0 {name=l86 lab=clkb}
C {lab_pin.sym} 1620 450 0 0 {name=l87 lab=lbf_p}
C {lab_pin.sym} 1620 480 0 1 {name=l88 lab=vdd}
T {clocked keeper only holds the node} 1540 525 0 0 0.2 0.2 {}
C {nmos.sym} 1920 480 0 0 {name=MNlbfe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1940 450 0 0 {name=l89 lab=lb_x}
C {lab_pin.sym} 1900 480 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1940 510 0 0 {name=l91 lab=lbf_n}
C {lab_pin.sym} 1940 480 0 1 {name=l92 lab=vss}
T {clocked keeper only holds the node} 1860 525 0 0 0.2 0.2 {}
C {nmos.sym} 2240 480 0 0 {name=MNlbfa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 2260 450 0 0 {name=l93 lab=lbf_n}
C {lab_pin.sym} 2220 480 0 0 {name=l94 lab=qb1}
C {lab_pin.sym} 2260 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2260 480 0 1 {name=l96 lab=vss}
T {clocked keeper only holds the node} 2180 525 0 0 0.2 0.2 {}
C {pmos.sym} 0 720 0 0 {name=MPlcia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 20 750 0 0 {name=l97 lab=lci_p}
C {lab_pin.sym} -20 720 0 0 {name=l98 lab=qb1}
C {lab_pin.sym} 20 690 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 720 0 1 {name=l100 lab=vdd}
T {two fins settle within a 6 ghz half period at ss} -60 765 0 0 0.2 0.2 {}
C {pmos.sym} 320 720 0 0 {name=MPlcie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 340 750 0 0 {name=l101 lab=lc_x}
C {lab_pin.sym} 300 720 0 0 {name=l102 lab=clkb}
C {lab_pin.sym} 340 690 0 0 {name=l103 lab=lci_p}
C {lab_pin.sym} 340 720 0 1 {name=l104 lab=vdd}
T {two fins settle within a 6 ghz half period at ss} 260 765 0 0 0.2 0.2 {}
C {nmos.sym} 640 720 0 0 {name=MNlcie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 660 690 0 0 {name=l105 lab=lc_x}
C {lab_pin.sym} 620 720 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 660 750 0 0 {name=l107 lab=lci_n}
C {lab_pin.sym} 660 720 0 1 {name=l108 lab=vss}
T {two fins settle within a 6 ghz half period at ss} 580 765 0 0 0.2 0.2 {}
C {nmos.sym} 960 720 0 0 {name=MNlcia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 980 690 0 0 {name=l109 lab=lci_n}
C {lab_pin.sym} 940 720 0 0 {name=l110 lab=qb1}
C {lab_pin.sym} 980 750 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 980 720 0 1 {name=l112 lab=vss}
T {two fins settle within a 6 ghz half period at ss} 900 765 0 0 0.2 0.2 {}
C {pmos.sym} 1280 720 0 0 {name=MPlcr flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 750 0 0 {name=l113 lab=lcr_p}
C {lab_pin.sym} 1260 720 0 0 {name=l114 lab=rst}
C {lab_pin.sym} 1300 690 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1300 720 0 1 {name=l116 lab=vdd}
T {nor clears the latch under reset, stack of three fins} 1220 765 0 0 0.2 0.2 {}
C {pmos.sym} 1600 720 0 0 {name=MPlco flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 750 0 0 {name=l117 lab=qb}
C {lab_pin.sym} 1580 720 0 0 {name=l118 lab=lc_x}
C {lab_pin.sym} 1620 690 0 0 {name=l119 lab=lcr_p}
C {lab_pin.sym} 1620 720 0 1 {name=l120 lab=vdd}
T {stacked three fins keep the rise of two} 1540 765 0 0 0.2 0.2 {}
C {nmos.sym} 1920 720 0 0 {name=MNlco flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1940 690 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 1900 720 0 0 {name=l122 lab=lc_x}
C {lab_pin.sym} 1940 750 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1940 720 0 1 {name=l124 lab=vss}
T {drives its own feedback and one next gate} 1860 765 0 0 0.2 0.2 {}
C {nmos.sym} 2240 720 0 0 {name=MNlcr flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 2260 690 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 2220 720 0 0 {name=l126 lab=rst}
C {lab_pin.sym} 2260 750 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2260 720 0 1 {name=l128 lab=vss}
T {reset is static} 2180 765 0 0 0.2 0.2 {}
C {pmos.sym} 0 960 0 0 {name=MPlcfa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 20 990 0 0 {name=l129 lab=lcf_p}
C {lab_pin.sym} -20 960 0 0 {name=l130 lab=qb}
C {lab_pin.sym} 20 930 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l132 lab=vdd}
T {clocked keeper only holds the node} -60 1005 0 0 0.2 0.2 {}
C {pmos.sym} 320 960 0 0 {name=MPlcfe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 340 990 0 0 {name=l133 lab=lc_x}
C {lab_pin.sym} 300 960 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 340 930 0 0 {name=l135 lab=lcf_p}
C {lab_pin.sym} 340 960 0 1 {name=l136 lab=vdd}
T {clocked keeper only holds the node} 260 1005 0 0 0.2 0.2 {}
C {nmos.sym} 640 960 0 0 {name=MNlcfe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 660 930 0 0 {name=l137 lab=lc_x}
C {lab_pin.sym} 620 960 0 0 {name=l138 lab=clkb}
C {lab_pin.sym} 660 990 0 0 {name=l139 lab=lcf_n}
C {lab_pin.sym} 660 960 0 1 {name=l140 lab=vss}
T {clocked keeper only holds the node} 580 1005 0 0 0.2 0.2 {}
C {nmos.sym} 960 960 0 0 {name=MNlcfa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 980 930 0 0 {name=l141 lab=lcf_n}
C {lab_pin.sym} 940 960 0 0 {name=l142 lab=qb}
C {lab_pin.sym} 980 990 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 980 960 0 1 {name=l144 lab=vss}
T {clocked keeper only holds the node} 900 1005 0 0 0.2 0.2 {}
C {pmos.sym} 1280 960 0 0 {name=MPsaa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 990 0 0 {name=l145 lab=sa_p}
C {lab_pin.sym} 1260 960 0 0 {name=l146 lab=qa}
C {lab_pin.sym} 1300 930 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1300 960 0 1 {name=l148 lab=vdd}
T {three fins for a sharp hand-over at 12 gb/s} 1220 1005 0 0 0.2 0.2 {}
C {pmos.sym} 1600 960 0 0 {name=MPsae flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 990 0 0 {name=l149 lab=ys}
C {lab_pin.sym} 1580 960 0 0 {name=l150 lab=clkb}
C {lab_pin.sym} 1620 930 0 0 {name=l151 lab=sa_p}
C {lab_pin.sym} 1620 960 0 1 {name=l152 lab=vdd}
T {three fins for a sharp hand-over at 12 gb/s} 1540 1005 0 0 0.2 0.2 {}
C {nmos.sym} 1920 960 0 0 {name=MNsae flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1940 930 0 0 {name=l153 lab=ys}
C {lab_pin.sym} 1900 960 0 0 {name=l154 lab=clk}
C {lab_pin.sym} 1940 990 0 0 {name=l155 lab=sa_n}
C {lab_pin.sym} 1940 960 0 1 {name=l156 lab=vss}
T {three fins for a sharp hand-over at 12 gb/s} 1860 1005 0 0 0.2 0.2 {}
C {nmos.sym} 2240 960 0 0 {name=MNsaa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2260 930 0 0 {name=l157 lab=sa_n}
C {lab_pin.sym} 2220 960 0 0 {name=l158 lab=qa}
C {lab_pin.sym} 2260 990 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2260 960 0 1 {name=l160 lab=vss}
T {three fins for a sharp hand-over at 12 gb/s} 2180 1005 0 0 0.2 0.2 {}
C {pmos.sym} 0 1200 0 0 {name=MPsba flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 1230 0 0 {name=l161 lab=sb_p}
C {lab_pin.sym} -20 1200 0 0 {name=l162 lab=qb}
C {lab_pin.sym} 20 1170 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l164 lab=vdd}
T {three fins for a sharp hand-over at 12 gb/s} -60 1245 0 0 0.2 0.2 {}
C {pmos.sym} 320 1200 0 0 {name=MPsbe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 340 1230 0 0 {name=l165 lab=ys}
C {lab_pin.sym} 300 1200 0 0 {name=l166 lab=clk}
C {lab_pin.sym} 340 1170 0 0 {name=l167 lab=sb_p}
C {lab_pin.sym} 340 1200 0 1 {name=l168 lab=vdd}
T {three fins for a sharp hand-over at 12 gb/s} 260 1245 0 0 0.2 0.2 {}
C {nmos.sym} 640 1200 0 0 {name=MNsbe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 660 1170 0 0 {name=l169 lab=ys}
C {lab_pin.sym} 620 1200 0 0 {name=l170 lab=clkb}
C {lab_pin.sym} 660 1230 0 0 {name=l171 lab=sb_n}
C {lab_pin.sym} 660 1200 0 1 {name=l172 lab=vss}
T {three fins for a sharp hand-over at 12 gb/s} 580 1245 0 0 0.2 0.2 {}
C {nmos.sym} 960 1200 0 0 {name=MNsba flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 980 1170 0 0 {name=l173 lab=sb_n}
C {lab_pin.sym} 940 1200 0 0 {name=l174 lab=qb}
C {lab_pin.sym} 980 1230 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 980 1200 0 1 {name=l176 lab=vss}
T {three fins for a sharp hand-over at 12 gb/s} 900 1245 0 0 0.2 0.2 {}
C {pmos.sym} 1280 1200 0 0 {name=MPy flavour=rvt l=21n nfin=5 extra=""}
C {lab_pin.sym} 1300 1230 0 0 {name=l177 lab=y}
C {lab_pin.sym} 1260 1200 0 0 {name=l178 lab=ys}
C {lab_pin.sym} 1300 1170 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1300 1200 0 1 {name=l180 lab=vdd}
T {drives the predriver input or the next mux} 1220 1245 0 0 0.2 0.2 {}
C {nmos.sym} 1600 1200 0 0 {name=MNy flavour=rvt l=21n nfin=5 extra=""}
C {lab_pin.sym} 1620 1170 0 0 {name=l181 lab=y}
C {lab_pin.sym} 1580 1200 0 0 {name=l182 lab=ys}
C {lab_pin.sym} 1620 1230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l184 lab=vss}
T {drives the predriver input or the next mux} 1540 1245 0 0 0.2 0.2 {}
