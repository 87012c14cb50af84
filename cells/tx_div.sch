v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=rst}
C {opin.sym} -600 -320 0 0 {name=p3 lab=c6}
C {opin.sym} -600 -280 0 0 {name=p4 lab=c6b}
C {opin.sym} -600 -240 0 0 {name=p5 lab=c3}
C {opin.sym} -600 -200 0 0 {name=p6 lab=c3b}
C {opin.sym} -600 -160 0 0 {name=p7 lab=c15}
C {opin.sym} -600 -120 0 0 {name=p8 lab=c15b}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vss}
C {pmos.sym} 0 0 0 0 {name=MPr1 flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=rst_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {reset is static} -60 45 0 0 0.2 0.2 {}
C {nmos.sym} 320 0 0 0 {name=MNr1 flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=rst_n}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {reset is static} 260 45 0 0 0.2 0.2 {}
C {pmos.sym} 640 0 0 0 {name=MPr2 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=rst_i}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=rst_n}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {drives the four nor gates} 580 45 0 0 0.2 0.2 {}
C {nmos.sym} 960 0 0 0 {name=MNr2 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=rst_i}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=rst_n}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {drives the four nor gates} 900 45 0 0 0.2 0.2 {}
C {pmos.sym} 1280 0 0 0 {name=MPk1 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=k1}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {light load on the 50 ohm clock source} 1220 45 0 0 0.2 0.2 {}
C {nmos.sym} 1600 0 0 0 {name=MNk1 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=k1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {light load on the 50 ohm clock source} 1540 45 0 0 0.2 0.2 {}
C {pmos.sym} 1920 0 0 0 {name=MPk2 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=k2}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=k1}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vdd}
T {taper toward the c6 driver} 1860 45 0 0 0.2 0.2 {}
C {nmos.sym} 2240 0 0 0 {name=MNk2 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=k2}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=k1}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vss}
T {taper toward the c6 driver} 2180 45 0 0 0.2 0.2 {}
C {pmos.sym} 0 200 0 0 {name=MPk3 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=k3}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=k2}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
T {taper toward the c6 driver} -60 245 0 0 0.2 0.2 {}
C {nmos.sym} 320 200 0 0 {name=MNk3 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 340 170 0 0 {name=l37 lab=k3}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=k2}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=l40 lab=vss}
T {taper toward the c6 driver} 260 245 0 0 0.2 0.2 {}
C {pmos.sym} 640 200 0 0 {name=MPk4 flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 660 230 0 0 {name=l41 lab=k4}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=k1}
C {lab_pin.sym} 660 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 200 0 1 {name=l44 lab=vdd}
T {one stage less, so sized up to meet k3} 580 245 0 0 0.2 0.2 {}
C {nmos.sym} 960 200 0 0 {name=MNk4 flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 980 170 0 0 {name=l45 lab=k4}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=k1}
C {lab_pin.sym} 980 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 980 200 0 1 {name=l48 lab=vss}
T {one stage less, so sized up to meet k3} 900 245 0 0 0.2 0.2 {}
C {pmos.sym} 1280 200 0 0 {name=MPx1 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1300 230 0 0 {name=l49 lab=k4}
C {lab_pin.sym} 1260 200 0 0 {name=l50 lab=k3}
C {lab_pin.sym} 1300 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1300 200 0 1 {name=l52 lab=vdd}
T {cross-coupled pair aligns k3 and k4} 1220 245 0 0 0.2 0.2 {}
C {nmos.sym} 1600 200 0 0 {name=MNx1 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1620 170 0 0 {name=l53 lab=k4}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=k3}
C {lab_pin.sym} 1620 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l56 lab=vss}
T {cross-coupled pair aligns k3 and k4} 1540 245 0 0 0.2 0.2 {}
C {pmos.sym} 1920 200 0 0 {name=MPx2 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1940 230 0 0 {name=l57 lab=k3}
C {lab_pin.sym} 1900 200 0 0 {name=l58 lab=k4}
C {lab_pin.sym} 1940 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1940 200 0 1 {name=l60 lab=vdd}
T {cross-coupled pair aligns k3 and k4} 1860 245 0 0 0.2 0.2 {}
C {nmos.sym} 2240 200 0 0 {name=MNx2 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 2260 170 0 0 {name=l61 lab=k3}
C {lab_pin.sym} 2220 200 0 0 {name=l62 lab=k4}
C {lab_pin.sym} 2260 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2260 200 0 1 {name=l64 lab=vss}
T {cross-coupled pair aligns k3 and k4} 2180 245 0 0 0.2 0.2 {}
C {pmos.sym} 0 400 0 0 {name=MPc6 flavour=rvt l=21n nfin=40 extra=""}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=c6}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=k3}
C {lab_pin.sym} 20 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
T {nine serialisers and the first divider} -60 445 0 0 0.2 0.2 {}
C {nmos.sym} 320 400 0 0 {name=MNc6 flavour=rvt l=21n nfin=40 extra=""}
C {lab_pin.sym} 340 370 0 0 {name=l69 lab=c6}
C {lab_pin.sym} 300 400 0 0 {name=l70 lab=k3}
C {lab_pin.sym} 340 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 340 400 0 1 {name=l72 lab=vss}
T {nine serialisers and the first divider} 260 445 0 0 0.2 0.2 {}
C {pmos.sym} 640 400 0 0 {name=MPc6b flavour=rvt l=21n nfin=40 extra=""}
C {lab_pin.sym} 660 430 0 0 {name=l73 lab=c6b}
C {lab_pin.sym} 620 400 0 0 {name=l74 lab=k4}
C {lab_pin.sym} 660 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 660 400 0 1 {name=l76 lab=vdd}
T {nine serialisers and the first divider} 580 445 0 0 0.2 0.2 {}
C {nmos.sym} 960 400 0 0 {name=MNc6b flavour=rvt l=21n nfin=40 extra=""}
C {lab_pin.sym} 980 370 0 0 {name=l77 lab=c6b}
C {lab_pin.sym} 940 400 0 0 {name=l78 lab=k4}
C {lab_pin.sym} 980 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 980 400 0 1 {name=l80 lab=vss}
T {nine serialisers and the first divider} 900 445 0 0 0.2 0.2 {}
C {pmos.sym} 1280 400 0 0 {name=MPx3 flavour=rvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 1300 430 0 0 {name=l81 lab=c6b}
C {lab_pin.sym} 1260 400 0 0 {name=l82 lab=c6}
C {lab_pin.sym} 1300 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1300 400 0 1 {name=l84 lab=vdd}
T {cross-coupled pair aligns c6 and c6b} 1220 445 0 0 0.2 0.2 {}
C {nmos.sym} 1600 400 0 0 {name=MNx3 flavour=rvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 1620 370 0 0 {name=l85 lab=c6b}
C {lab_pin.sym} 1580 400 0 0 {name=l86 lab=c6}
C {lab_pin.sym} 1620 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l88 lab=vss}
T {cross-coupled pair aligns c6 and c6b} 1540 445 0 0 0.2 0.2 {}
C {pmos.sym} 1920 400 0 0 {name=MPx4 flavour=rvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 1940 430 0 0 {name=l89 lab=c6}
C {lab_pin.sym} 1900 400 0 0 {name=l90 lab=c6b}
C {lab_pin.sym} 1940 370 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1940 400 0 1 {name=l92 lab=vdd}
T {cross-coupled pair aligns c6 and c6b} 1860 445 0 0 0.2 0.2 {}
C {nmos.sym} 2240 400 0 0 {name=MNx4 flavour=rvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 2260 370 0 0 {name=l93 lab=c6}
C {lab_pin.sym} 2220 400 0 0 {name=l94 lab=c6b}
C {lab_pin.sym} 2260 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2260 400 0 1 {name=l96 lab=vss}
T {cross-coupled pair aligns c6 and c6b} 2180 445 0 0 0.2 0.2 {}
C {pmos.sym} 0 600 0 0 {name=MPd0mia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=d0mi_p}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=d0s_x}
C {lab_pin.sym} 20 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
T {toggles at 6 ghz with margin at ss} -60 645 0 0 0.2 0.2 {}
C {pmos.sym} 320 600 0 0 {name=MPd0mie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 340 630 0 0 {name=l101 lab=d0m_x}
C {lab_pin.sym} 300 600 0 0 {name=l102 lab=c6}
C {lab_pin.sym} 340 570 0 0 {name=l103 lab=d0mi_p}
C {lab_pin.sym} 340 600 0 1 {name=l104 lab=vdd}
T {toggles at 6 ghz with margin at ss} 260 645 0 0 0.2 0.2 {}
C {nmos.sym} 640 600 0 0 {name=MNd0mie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 660 570 0 0 {name=l105 lab=d0m_x}
C {lab_pin.sym} 620 600 0 0 {name=l106 lab=c6b}
C {lab_pin.sym} 660 630 0 0 {name=l107 lab=d0mi_n}
C {lab_pin.sym} 660 600 0 1 {name=l108 lab=vss}
T {toggles at 6 ghz with margin at ss} 580 645 0 0 0.2 0.2 {}
C {nmos.sym} 960 600 0 0 {name=MNd0mia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 980 570 0 0 {name=l109 lab=d0mi_n}
C {lab_pin.sym} 940 600 0 0 {name=l110 lab=d0s_x}
C {lab_pin.sym} 980 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 980 600 0 1 {name=l112 lab=vss}
T {toggles at 6 ghz with margin at ss} 900 645 0 0 0.2 0.2 {}
C {pmos.sym} 1280 600 0 0 {name=MPd0moa flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1300 630 0 0 {name=l113 lab=d0mo_p}
C {lab_pin.sym} 1260 600 0 0 {name=l114 lab=d0m_x}
C {lab_pin.sym} 1300 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1300 600 0 1 {name=l116 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 1220 645 0 0 0.2 0.2 {}
C {pmos.sym} 1600 600 0 0 {name=MPd0mob flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1620 630 0 0 {name=l117 lab=d0m_q}
C {lab_pin.sym} 1580 600 0 0 {name=l118 lab=rst_i}
C {lab_pin.sym} 1620 570 0 0 {name=l119 lab=d0mo_p}
C {lab_pin.sym} 1620 600 0 1 {name=l120 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 1540 645 0 0 0.2 0.2 {}
C {nmos.sym} 1920 600 0 0 {name=MNd0moa flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1940 570 0 0 {name=l121 lab=d0m_q}
C {lab_pin.sym} 1900 600 0 0 {name=l122 lab=d0m_x}
C {lab_pin.sym} 1940 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1940 600 0 1 {name=l124 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 1860 645 0 0 0.2 0.2 {}
C {nmos.sym} 2240 600 0 0 {name=MNd0mob flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 2260 570 0 0 {name=l125 lab=d0m_q}
C {lab_pin.sym} 2220 600 0 0 {name=l126 lab=rst_i}
C {lab_pin.sym} 2260 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2260 600 0 1 {name=l128 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 2180 645 0 0 0.2 0.2 {}
C {pmos.sym} 0 800 0 0 {name=MPd0mfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 830 0 0 {name=l129 lab=d0mf_p}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=d0m_q}
C {lab_pin.sym} 20 770 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
T {toggles at 6 ghz with margin at ss} -60 845 0 0 0.2 0.2 {}
C {pmos.sym} 320 800 0 0 {name=MPd0mfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 340 830 0 0 {name=l133 lab=d0m_x}
C {lab_pin.sym} 300 800 0 0 {name=l134 lab=c6b}
C {lab_pin.sym} 340 770 0 0 {name=l135 lab=d0mf_p}
C {lab_pin.sym} 340 800 0 1 {name=l136 lab=vdd}
T {toggles at 6 ghz with margin at ss} 260 845 0 0 0.2 0.2 {}
C {nmos.sym} 640 800 0 0 {name=MNd0mfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 660 770 0 0 {name=l137 lab=d0m_x}
C {lab_pin.sym} 620 800 0 0 {name=l138 lab=c6}
C {lab_pin.sym} 660 830 0 0 {name=l139 lab=d0mf_n}
C {lab_pin.sym} 660 800 0 1 {name=l140 lab=vss}
T {toggles at 6 ghz with margin at ss} 580 845 0 0 0.2 0.2 {}
C {nmos.sym} 960 800 0 0 {name=MNd0mfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 980 770 0 0 {name=l141 lab=d0mf_n}
C {lab_pin.sym} 940 800 0 0 {name=l142 lab=d0m_q}
C {lab_pin.sym} 980 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 980 800 0 1 {name=l144 lab=vss}
T {toggles at 6 ghz with margin at ss} 900 845 0 0 0.2 0.2 {}
C {pmos.sym} 1280 800 0 0 {name=MPd0sia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 830 0 0 {name=l145 lab=d0si_p}
C {lab_pin.sym} 1260 800 0 0 {name=l146 lab=d0m_q}
C {lab_pin.sym} 1300 770 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1300 800 0 1 {name=l148 lab=vdd}
T {toggles at 6 ghz with margin at ss} 1220 845 0 0 0.2 0.2 {}
C {pmos.sym} 1600 800 0 0 {name=MPd0sie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 830 0 0 {name=l149 lab=d0s_x}
C {lab_pin.sym} 1580 800 0 0 {name=l150 lab=c6b}
C {lab_pin.sym} 1620 770 0 0 {name=l151 lab=d0si_p}
C {lab_pin.sym} 1620 800 0 1 {name=l152 lab=vdd}
T {toggles at 6 ghz with margin at ss} 1540 845 0 0 0.2 0.2 {}
C {nmos.sym} 1920 800 0 0 {name=MNd0sie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1940 770 0 0 {name=l153 lab=d0s_x}
C {lab_pin.sym} 1900 800 0 0 {name=l154 lab=c6}
C {lab_pin.sym} 1940 830 0 0 {name=l155 lab=d0si_n}
C {lab_pin.sym} 1940 800 0 1 {name=l156 lab=vss}
T {toggles at 6 ghz with margin at ss} 1860 845 0 0 0.2 0.2 {}
C {nmos.sym} 2240 800 0 0 {name=MNd0sia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2260 770 0 0 {name=l157 lab=d0si_n}
C {lab_pin.sym} 2220 800 0 0 {name=l158 lab=d0m_q}
C {lab_pin.sym} 2260 830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2260 800 0 1 {name=l160 lab=vss}
T {toggles at 6 ghz with margin at ss} 2180 845 0 0 0.2 0.2 {}
C {pmos.sym} 0 1000 0 0 {name=MPd0soa flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 20 1030 0 0 {name=l161 lab=d0so_p}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=d0s_x}
C {lab_pin.sym} 20 970 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} -60 1045 0 0 0.2 0.2 {}
C {pmos.sym} 320 1000 0 0 {name=MPd0sob flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 340 1030 0 0 {name=l165 lab=d0s_q}
C {lab_pin.sym} 300 1000 0 0 {name=l166 lab=rst_i}
C {lab_pin.sym} 340 970 0 0 {name=l167 lab=d0so_p}
C {lab_pin.sym} 340 1000 0 1 {name=l168 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 260 1045 0 0 0.2 0.2 {}
C {nmos.sym} 640 1000 0 0 {name=MNd0soa flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 660 970 0 0 {name=l169 lab=d0s_q}
C {lab_pin.sym} 620 1000 0 0 {name=l170 lab=d0s_x}
C {lab_pin.sym} 660 1030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 660 1000 0 1 {name=l172 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 580 1045 0 0 0.2 0.2 {}
C {nmos.sym} 960 1000 0 0 {name=MNd0sob flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 980 970 0 0 {name=l173 lab=d0s_q}
C {lab_pin.sym} 940 1000 0 0 {name=l174 lab=rst_i}
C {lab_pin.sym} 980 1030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 980 1000 0 1 {name=l176 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 900 1045 0 0 0.2 0.2 {}
C {pmos.sym} 1280 1000 0 0 {name=MPd0sfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 1030 0 0 {name=l177 lab=d0sf_p}
C {lab_pin.sym} 1260 1000 0 0 {name=l178 lab=d0s_q}
C {lab_pin.sym} 1300 970 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1300 1000 0 1 {name=l180 lab=vdd}
T {toggles at 6 ghz with margin at ss} 1220 1045 0 0 0.2 0.2 {}
C {pmos.sym} 1600 1000 0 0 {name=MPd0sfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 1030 0 0 {name=l181 lab=d0s_x}
C {lab_pin.sym} 1580 1000 0 0 {name=l182 lab=c6}
C {lab_pin.sym} 1620 970 0 0 {name=l183 lab=d0sf_p}
C {lab_pin.sym} 1620 1000 0 1 {name=l184 lab=vdd}
T {toggles at 6 ghz with margin at ss} 1540 1045 0 0 0.2 0.2 {}
C {nmos.sym} 1920 1000 0 0 {name=MNd0sfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1940 970 0 0 {name=l185 lab=d0s_x}
C {lab_pin.sym} 1900 1000 0 0 {name=l186 lab=c6b}
C {lab_pin.sym} 1940 1030 0 0 {name=l187 lab=d0sf_n}
C {lab_pin.sym} 1940 1000 0 1 {name=l188 lab=vss}
T {toggles at 6 ghz with margin at ss} 1860 1045 0 0 0.2 0.2 {}
C {nmos.sym} 2240 1000 0 0 {name=MNd0sfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2260 970 0 0 {name=l189 lab=d0sf_n}
C {lab_pin.sym} 2220 1000 0 0 {name=l190 lab=d0s_q}
C {lab_pin.sym} 2260 1030 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2260 1000 0 1 {name=l192 lab=vss}
T {toggles at 6 ghz with margin at ss} 2180 1045 0 0 0.2 0.2 {}
C {pmos.sym} 0 1200 0 0 {name=MPc3p flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 20 1230 0 0 {name=l193 lab=c3_n}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=d0s_q}
C {lab_pin.sym} 20 1170 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=vdd}
T {taper toward the output driver} -60 1245 0 0 0.2 0.2 {}
C {nmos.sym} 320 1200 0 0 {name=MNc3p flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 340 1170 0 0 {name=l197 lab=c3_n}
C {lab_pin.sym} 300 1200 0 0 {name=l198 lab=d0s_q}
C {lab_pin.sym} 340 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 340 1200 0 1 {name=l200 lab=vss}
T {taper toward the output driver} 260 1245 0 0 0.2 0.2 {}
C {pmos.sym} 640 1200 0 0 {name=MPc3bp flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 660 1230 0 0 {name=l201 lab=c3b_n}
C {lab_pin.sym} 620 1200 0 0 {name=l202 lab=d0s_x}
C {lab_pin.sym} 660 1170 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 660 1200 0 1 {name=l204 lab=vdd}
T {taper toward the output driver} 580 1245 0 0 0.2 0.2 {}
C {nmos.sym} 960 1200 0 0 {name=MNc3bp flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 980 1170 0 0 {name=l205 lab=c3b_n}
C {lab_pin.sym} 940 1200 0 0 {name=l206 lab=d0s_x}
C {lab_pin.sym} 980 1230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 980 1200 0 1 {name=l208 lab=vss}
T {taper toward the output driver} 900 1245 0 0 0.2 0.2 {}
C {pmos.sym} 1280 1200 0 0 {name=MPc3x flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 1230 0 0 {name=l209 lab=c3b_n}
C {lab_pin.sym} 1260 1200 0 0 {name=l210 lab=c3_n}
C {lab_pin.sym} 1300 1170 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1300 1200 0 1 {name=l212 lab=vdd}
T {cross-coupled pair removes the nor delay} 1220 1245 0 0 0.2 0.2 {}
C {nmos.sym} 1600 1200 0 0 {name=MNc3x flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 1170 0 0 {name=l213 lab=c3b_n}
C {lab_pin.sym} 1580 1200 0 0 {name=l214 lab=c3_n}
C {lab_pin.sym} 1620 1230 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l216 lab=vss}
T {cross-coupled pair removes the nor delay} 1540 1245 0 0 0.2 0.2 {}
C {pmos.sym} 1920 1200 0 0 {name=MPc3bx flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1940 1230 0 0 {name=l217 lab=c3_n}
C {lab_pin.sym} 1900 1200 0 0 {name=l218 lab=c3b_n}
C {lab_pin.sym} 1940 1170 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1940 1200 0 1 {name=l220 lab=vdd}
T {cross-coupled pair removes the nor delay} 1860 1245 0 0 0.2 0.2 {}
C {nmos.sym} 2240 1200 0 0 {name=MNc3bx flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2260 1170 0 0 {name=l221 lab=c3_n}
C {lab_pin.sym} 2220 1200 0 0 {name=l222 lab=c3b_n}
C {lab_pin.sym} 2260 1230 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2260 1200 0 1 {name=l224 lab=vss}
T {cross-coupled pair removes the nor delay} 2180 1245 0 0 0.2 0.2 {}
C {pmos.sym} 0 1400 0 0 {name=MPc3 flavour=rvt l=21n nfin=48 extra=""}
C {lab_pin.sym} 20 1430 0 0 {name=l225 lab=c3}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=c3_n}
C {lab_pin.sym} 20 1370 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l228 lab=vdd}
T {nine serialisers and the second divider} -60 1445 0 0 0.2 0.2 {}
C {nmos.sym} 320 1400 0 0 {name=MNc3 flavour=rvt l=21n nfin=48 extra=""}
C {lab_pin.sym} 340 1370 0 0 {name=l229 lab=c3}
C {lab_pin.sym} 300 1400 0 0 {name=l230 lab=c3_n}
C {lab_pin.sym} 340 1430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 340 1400 0 1 {name=l232 lab=vss}
T {nine serialisers and the second divider} 260 1445 0 0 0.2 0.2 {}
C {pmos.sym} 640 1400 0 0 {name=MPc3b flavour=rvt l=21n nfin=48 extra=""}
C {lab_pin.sym} 660 1430 0 0 {name=l233 lab=c3b}
C {lab_pin.sym} 620 1400 0 0 {name=l234 lab=c3b_n}
C {lab_pin.sym} 660 1370 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 660 1400 0 1 {name=l236 lab=vdd}
T {nine serialisers and the second divider} 580 1445 0 0 0.2 0.2 {}
C {nmos.sym} 960 1400 0 0 {name=MNc3b flavour=rvt l=21n nfin=48 extra=""}
C {lab_pin.sym} 980 1370 0 0 {name=l237 lab=c3b}
C {lab_pin.sym} 940 1400 0 0 {name=l238 lab=c3b_n}
C {lab_pin.sym} 980 1430 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 980 1400 0 1 {name=l240 lab=vss}
T {nine serialisers and the second divider} 900 1445 0 0 0.2 0.2 {}
C {pmos.sym} 1280 1400 0 0 {name=MPc3y flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 1300 1430 0 0 {name=l241 lab=c3b}
C {lab_pin.sym} 1260 1400 0 0 {name=l242 lab=c3}
C {lab_pin.sym} 1300 1370 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1300 1400 0 1 {name=l244 lab=vdd}
T {cross-coupled pair aligns the outputs} 1220 1445 0 0 0.2 0.2 {}
C {nmos.sym} 1600 1400 0 0 {name=MNc3y flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 1620 1370 0 0 {name=l245 lab=c3b}
C {lab_pin.sym} 1580 1400 0 0 {name=l246 lab=c3}
C {lab_pin.sym} 1620 1430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l248 lab=vss}
T {cross-coupled pair aligns the outputs} 1540 1445 0 0 0.2 0.2 {}
C {pmos.sym} 1920 1400 0 0 {name=MPc3by flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 1940 1430 0 0 {name=l249 lab=c3}
C {lab_pin.sym} 1900 1400 0 0 {name=l250 lab=c3b}
C {lab_pin.sym} 1940 1370 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1940 1400 0 1 {name=l252 lab=vdd}
T {cross-coupled pair aligns the outputs} 1860 1445 0 0 0.2 0.2 {}
C {nmos.sym} 2240 1400 0 0 {name=MNc3by flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 2260 1370 0 0 {name=l253 lab=c3}
C {lab_pin.sym} 2220 1400 0 0 {name=l254 lab=c3b}
C {lab_pin.sym} 2260 1430 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2260 1400 0 1 {name=l256 lab=vss}
T {cross-coupled pair aligns the outputs} 2180 1445 0 0 0.2 0.2 {}
C {pmos.sym} 0 1600 0 0 {name=MPd1mia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 1630 0 0 {name=l257 lab=d1mi_p}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=d1s_x}
C {lab_pin.sym} 20 1570 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l260 lab=vdd}
T {toggles at 3 ghz with margin at ss} -60 1645 0 0 0.2 0.2 {}
C {pmos.sym} 320 1600 0 0 {name=MPd1mie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 340 1630 0 0 {name=l261 lab=d1m_x}
C {lab_pin.sym} 300 1600 0 0 {name=l262 lab=c3}
C {lab_pin.sym} 340 1570 0 0 {name=l263 lab=d1mi_p}
C {lab_pin.sym} 340 1600 0 1 {name=l264 lab=vdd}
T {toggles at 3 ghz with margin at ss} 260 1645 0 0 0.2 0.2 {}
C {nmos.sym} 640 1600 0 0 {name=MNd1mie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 660 1570 0 0 {name=l265 lab=d1m_x}
C {lab_pin.sym} 620 1600 0 0 {name=l266 lab=c3b}
C {lab_pin.sym} 660 1630 0 0 {name=l267 lab=d1mi_n}
C {lab_pin.sym} 660 1600 0 1 {name=l268 lab=vss}
T {toggles at 3 ghz with margin at ss} 580 1645 0 0 0.2 0.2 {}
C {nmos.sym} 960 1600 0 0 {name=MNd1mia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 980 1570 0 0 {name=l269 lab=d1mi_n}
C {lab_pin.sym} 940 1600 0 0 {name=l270 lab=d1s_x}
C {lab_pin.sym} 980 1630 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 980 1600 0 1 {name=l272 lab=vss}
T {toggles at 3 ghz with margin at ss} 900 1645 0 0 0.2 0.2 {}
C {pmos.sym} 1280 1600 0 0 {name=MPd1moa flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1300 1630 0 0 {name=l273 lab=d1mo_p}
C {lab_pin.sym} 1260 1600 0 0 {name=l274 lab=d1m_x}
C {lab_pin.sym} 1300 1570 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1300 1600 0 1 {name=l276 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 1220 1645 0 0 0.2 0.2 {}
C {pmos.sym} 1600 1600 0 0 {name=MPd1mob flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1620 1630 0 0 {name=l277 lab=d1m_q}
C {lab_pin.sym} 1580 1600 0 0 {name=l278 lab=rst_i}
C {lab_pin.sym} 1620 1570 0 0 {name=l279 lab=d1mo_p}
C {lab_pin.sym} 1620 1600 0 1 {name=l280 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 1540 1645 0 0 0.2 0.2 {}
C {nmos.sym} 1920 1600 0 0 {name=MNd1moa flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1940 1570 0 0 {name=l281 lab=d1m_q}
C {lab_pin.sym} 1900 1600 0 0 {name=l282 lab=d1m_x}
C {lab_pin.sym} 1940 1630 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1940 1600 0 1 {name=l284 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 1860 1645 0 0 0.2 0.2 {}
C {nmos.sym} 2240 1600 0 0 {name=MNd1mob flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 2260 1570 0 0 {name=l285 lab=d1m_q}
C {lab_pin.sym} 2220 1600 0 0 {name=l286 lab=rst_i}
C {lab_pin.sym} 2260 1630 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 2260 1600 0 1 {name=l288 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 2180 1645 0 0 0.2 0.2 {}
C {pmos.sym} 0 1800 0 0 {name=MPd1mfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 1830 0 0 {name=l289 lab=d1mf_p}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=d1m_q}
C {lab_pin.sym} 20 1770 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l292 lab=vdd}
T {toggles at 3 ghz with margin at ss} -60 1845 0 0 0.2 0.2 {}
C {pmos.sym} 320 1800 0 0 {name=MPd1mfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 340 1830 0 0 {name=l293 lab=d1m_x}
C {lab_pin.sym} 300 1800 0 0 {name=l294 lab=c3b}
C {lab_pin.sym} 340 1770 0 0 {name=l295 lab=d1mf_p}
C {lab_pin.sym} 340 1800 0 1 {name=l296 lab=vdd}
T {toggles at 3 ghz with margin at ss} 260 1845 0 0 0.2 0.2 {}
C {nmos.sym} 640 1800 0 0 {name=MNd1mfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 660 1770 0 0 {name=l297 lab=d1m_x}
C {lab_pin.sym} 620 1800 0 0 {name=l298 lab=c3}
C {lab_pin.sym} 660 1830 0 0 {name=l299 lab=d1mf_n}
C {lab_pin.sym} 660 1800 0 1 {name=l300 lab=vss}
T {toggles at 3 ghz with margin at ss} 580 1845 0 0 0.2 0.2 {}
C {nmos.sym} 960 1800 0 0 {name=MNd1mfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 980 1770 0 0 {name=l301 lab=d1mf_n}
C {lab_pin.sym} 940 1800 0 0 {name=l302 lab=d1m_q}
C {lab_pin.sym} 980 1830 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 980 1800 0 1 {name=l304 lab=vss}
T {toggles at 3 ghz with margin at ss} 900 1845 0 0 0.2 0.2 {}
C {pmos.sym} 1280 1800 0 0 {name=MPd1sia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 1830 0 0 {name=l305 lab=d1si_p}
C {lab_pin.sym} 1260 1800 0 0 {name=l306 lab=d1m_q}
C {lab_pin.sym} 1300 1770 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1300 1800 0 1 {name=l308 lab=vdd}
T {toggles at 3 ghz with margin at ss} 1220 1845 0 0 0.2 0.2 {}
C {pmos.sym} 1600 1800 0 0 {name=MPd1sie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 1830 0 0 {name=l309 lab=d1s_x}
C {lab_pin.sym} 1580 1800 0 0 {name=l310 lab=c3b}
C {lab_pin.sym} 1620 1770 0 0 {name=l311 lab=d1si_p}
C {lab_pin.sym} 1620 1800 0 1 {name=l312 lab=vdd}
T {toggles at 3 ghz with margin at ss} 1540 1845 0 0 0.2 0.2 {}
C {nmos.sym} 1920 1800 0 0 {name=MNd1sie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1940 1770 0 0 {name=l313 lab=d1s_x}
C {lab_pin.sym} 1900 1800 0 0 {name=l314 lab=c3}
C {lab_pin.sym} 1940 1830 0 0 {name=l315 lab=d1si_n}
C {lab_pin.sym} 1940 1800 0 1 {name=l316 lab=vss}
T {toggles at 3 ghz with margin at ss} 1860 1845 0 0 0.2 0.2 {}
C {nmos.sym} 2240 1800 0 0 {name=MNd1sia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2260 1770 0 0 {name=l317 lab=d1si_n}
C {lab_pin.sym} 2220 1800 0 0 {name=l318 lab=d1m_q}
C {lab_pin.sym} 2260 1830 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2260 1800 0 1 {name=l320 lab=vss}
T {toggles at 3 ghz with margin at ss} 2180 1845 0 0 0.2 0.2 {}
C {pmos.sym} 0 2000 0 0 {name=MPd1soa flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 20 2030 0 0 {name=l321 lab=d1so_p}
C {lab_pin.sym} -20 2000 0 0 {name=l322 lab=d1s_x}
C {lab_pin.sym} 20 1970 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l324 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} -60 2045 0 0 0.2 0.2 {}
C {pmos.sym} 320 2000 0 0 {name=MPd1sob flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 340 2030 0 0 {name=l325 lab=d1s_q}
C {lab_pin.sym} 300 2000 0 0 {name=l326 lab=rst_i}
C {lab_pin.sym} 340 1970 0 0 {name=l327 lab=d1so_p}
C {lab_pin.sym} 340 2000 0 1 {name=l328 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 260 2045 0 0 0.2 0.2 {}
C {nmos.sym} 640 2000 0 0 {name=MNd1soa flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 660 1970 0 0 {name=l329 lab=d1s_q}
C {lab_pin.sym} 620 2000 0 0 {name=l330 lab=d1s_x}
C {lab_pin.sym} 660 2030 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 660 2000 0 1 {name=l332 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 580 2045 0 0 0.2 0.2 {}
C {nmos.sym} 960 2000 0 0 {name=MNd1sob flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 980 1970 0 0 {name=l333 lab=d1s_q}
C {lab_pin.sym} 940 2000 0 0 {name=l334 lab=rst_i}
C {lab_pin.sym} 980 2030 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 980 2000 0 1 {name=l336 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 900 2045 0 0 0.2 0.2 {}
C {pmos.sym} 1280 2000 0 0 {name=MPd1sfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 2030 0 0 {name=l337 lab=d1sf_p}
C {lab_pin.sym} 1260 2000 0 0 {name=l338 lab=d1s_q}
C {lab_pin.sym} 1300 1970 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 1300 2000 0 1 {name=l340 lab=vdd}
T {toggles at 3 ghz with margin at ss} 1220 2045 0 0 0.2 0.2 {}
C {pmos.sym} 1600 2000 0 0 {name=MPd1sfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 2030 0 0 {name=l341 lab=d1s_x}
C {lab_pin.sym} 1580 2000 0 0 {name=l342 lab=c3}
C {lab_pin.sym} 1620 1970 0 0 {name=l343 lab=d1sf_p}
C {lab_pin.sym} 1620 2000 0 1 {name=l344 lab=vdd}
T {toggles at 3 ghz with margin at ss} 1540 2045 0 0 0.2 0.2 {}
C {nmos.sym} 1920 2000 0 0 {name=MNd1sfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1940 1970 0 0 {name=l345 lab=d1s_x}
C {lab_pin.sym} 1900 2000 0 0 {name=l346 lab=c3b}
C {lab_pin.sym} 1940 2030 0 0 {name=l347 lab=d1sf_n}
C {lab_pin.sym} 1940 2000 0 1 {name=l348 lab=vss}
T {toggles at 3 ghz with margin at ss} 1860 2045 0 0 0.2 0.2 {}
C {nmos.sym} 2240 2000 0 0 {name=MNd1sfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2260 1970 0 0 {name=l349 lab=d1sf_n}
C {lab_pin.sym} 2220 2000 0 0 {name=l350 lab=d1s_q}
C {lab_pin.sym} 2260 2030 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 2260 2000 0 1 {name=l352 lab=vss}
T {toggles at 3 ghz with margin at ss} 2180 2045 0 0 0.2 0.2 {}
C {pmos.sym} 0 2200 0 0 {name=MPc15p flavour=rvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 20 2230 0 0 {name=l353 lab=c15_n}
C {lab_pin.sym} -20 2200 0 0 {name=l354 lab=d1s_q}
C {lab_pin.sym} 20 2170 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l356 lab=vdd}
T {taper toward the output driver} -60 2245 0 0 0.2 0.2 {}
C {nmos.sym} 320 2200 0 0 {name=MNc15p flavour=rvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 340 2170 0 0 {name=l357 lab=c15_n}
C {lab_pin.sym} 300 2200 0 0 {name=l358 lab=d1s_q}
C {lab_pin.sym} 340 2230 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 340 2200 0 1 {name=l360 lab=vss}
T {taper toward the output driver} 260 2245 0 0 0.2 0.2 {}
C {pmos.sym} 640 2200 0 0 {name=MPc15bp flavour=rvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 660 2230 0 0 {name=l361 lab=c15b_n}
C {lab_pin.sym} 620 2200 0 0 {name=l362 lab=d1s_x}
C {lab_pin.sym} 660 2170 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 660 2200 0 1 {name=l364 lab=vdd}
T {taper toward the output driver} 580 2245 0 0 0.2 0.2 {}
C {nmos.sym} 960 2200 0 0 {name=MNc15bp flavour=rvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 980 2170 0 0 {name=l365 lab=c15b_n}
C {lab_pin.sym} 940 2200 0 0 {name=l366 lab=d1s_x}
C {lab_pin.sym} 980 2230 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 980 2200 0 1 {name=l368 lab=vss}
T {taper toward the output driver} 900 2245 0 0 0.2 0.2 {}
C {pmos.sym} 1280 2200 0 0 {name=MPc15x flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 1300 2230 0 0 {name=l369 lab=c15b_n}
C {lab_pin.sym} 1260 2200 0 0 {name=l370 lab=c15_n}
C {lab_pin.sym} 1300 2170 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 1300 2200 0 1 {name=l372 lab=vdd}
T {cross-coupled pair removes the nor delay} 1220 2245 0 0 0.2 0.2 {}
C {nmos.sym} 1600 2200 0 0 {name=MNc15x flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 1620 2170 0 0 {name=l373 lab=c15b_n}
C {lab_pin.sym} 1580 2200 0 0 {name=l374 lab=c15_n}
C {lab_pin.sym} 1620 2230 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 1620 2200 0 1 {name=l376 lab=vss}
T {cross-coupled pair removes the nor delay} 1540 2245 0 0 0.2 0.2 {}
C {pmos.sym} 1920 2200 0 0 {name=MPc15bx flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 1940 2230 0 0 {name=l377 lab=c15_n}
C {lab_pin.sym} 1900 2200 0 0 {name=l378 lab=c15b_n}
C {lab_pin.sym} 1940 2170 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 1940 2200 0 1 {name=l380 lab=vdd}
T {cross-coupled pair removes the nor delay} 1860 2245 0 0 0.2 0.2 {}
C {nmos.sym} 2240 2200 0 0 {name=MNc15bx flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 2260 2170 0 0 {name=l381 lab=c15_n}
C {lab_pin.sym} 2220 2200 0 0 {name=l382 lab=c15b_n}
C {lab_pin.sym} 2260 2230 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 2260 2200 0 1 {name=l384 lab=vss}
T {cross-coupled pair removes the nor delay} 2180 2245 0 0 0.2 0.2 {}
C {pmos.sym} 0 2400 0 0 {name=MPc15 flavour=rvt l=21n nfin=96 extra=""}
C {lab_pin.sym} 20 2430 0 0 {name=l385 lab=c15}
C {lab_pin.sym} -20 2400 0 0 {name=l386 lab=c15_n}
C {lab_pin.sym} 20 2370 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l388 lab=vdd}
T {nine serialisers} -60 2445 0 0 0.2 0.2 {}
C {nmos.sym} 320 2400 0 0 {name=MNc15 flavour=rvt l=21n nfin=96 extra=""}
C {lab_pin.sym} 340 2370 0 0 {name=l389 lab=c15}
C {lab_pin.sym} 300 2400 0 0 {name=l390 lab=c15_n}
C {lab_pin.sym} 340 2430 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 340 2400 0 1 {name=l392 lab=vss}
T {nine serialisers} 260 2445 0 0 0.2 0.2 {}
C {pmos.sym} 640 2400 0 0 {name=MPc15b flavour=rvt l=21n nfin=96 extra=""}
C {lab_pin.sym} 660 2430 0 0 {name=l393 lab=c15b}
C {lab_pin.sym} 620 2400 0 0 {name=l394 lab=c15b_n}
C {lab_pin.sym} 660 2370 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 660 2400 0 1 {name=l396 lab=vdd}
T {nine serialisers} 580 2445 0 0 0.2 0.2 {}
C {nmos.sym} 960 2400 0 0 {name=MNc15b flavour=rvt l=21n nfin=96 extra=""}
C {lab_pin.sym} 980 2370 0 0 {name=l397 lab=c15b}
C {lab_pin.sym} 940 2400 0 0 {name=l398 lab=c15b_n}
C {lab_pin.sym} 980 2430 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 980 2400 0 1 {name=l400 lab=vss}
T {nine serialisers} 900 2445 0 0 0.2 0.2 {}
C {pmos.sym} 1280 2400 0 0 {name=MPc15y flavour=rvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 1300 2430 0 0 {name=l401 lab=c15b}
C {lab_pin.sym} 1260 2400 0 0 {name=l402 lab=c15}
C {lab_pin.sym} 1300 2370 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 1300 2400 0 1 {name=l404 lab=vdd}
T {cross-coupled pair aligns the outputs} 1220 2445 0 0 0.2 0.2 {}
C {nmos.sym} 1600 2400 0 0 {name=MNc15y flavour=rvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 1620 2370 0 0 {name=l405 lab=c15b}
C {lab_pin.sym} 1580 2400 0 0 {name=l406 lab=c15}
C {lab_pin.sym} 1620 2430 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 1620 2400 0 1 {name=l408 lab=vss}
T {cross-coupled pair aligns the outputs} 1540 2445 0 0 0.2 0.2 {}
C {pmos.sym} 1920 2400 0 0 {name=MPc15by flavour=rvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 1940 2430 0 0 {name=l409 lab=c15}
C {lab_pin.sym} 1900 2400 0 0 {name=l410 lab=c15b}
C {lab_pin.sym} 1940 2370 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 1940 2400 0 1 {name=l412 lab=vdd}
T {cross-coupled pair aligns the outputs} 1860 2445 0 0 0.2 0.2 {}
C {nmos.sym} 2240 2400 0 0 {name=MNc15by flavour=rvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 2260 2370 0 0 {name=l413 lab=c15}
C {lab_pin.sym} 2220 2400 0 0 {name=l414 lab=c15b}
C {lab_pin.sym} 2260 2430 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 2260 2400 0 1 {name=l416 lab=vss}
T {cross-coupled pair aligns the outputs} 2180 2445 0 0 0.2 0.2 {}
