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
C {pmos.sym} 2560 0 0 0 {name=MPk3 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 2580 30 0 0 {name=l33 lab=k3}
C {lab_pin.sym} 2540 0 0 0 {name=l34 lab=k2}
C {lab_pin.sym} 2580 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2580 0 0 1 {name=l36 lab=vdd}
T {taper toward the c6 driver} 2500 45 0 0 0.2 0.2 {}
C {nmos.sym} 2880 0 0 0 {name=MNk3 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 2900 -30 0 0 {name=l37 lab=k3}
C {lab_pin.sym} 2860 0 0 0 {name=l38 lab=k2}
C {lab_pin.sym} 2900 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2900 0 0 1 {name=l40 lab=vss}
T {taper toward the c6 driver} 2820 45 0 0 0.2 0.2 {}
C {pmos.sym} 3200 0 0 0 {name=MPk4 flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 3220 30 0 0 {name=l41 lab=k4}
C {lab_pin.sym} 3180 0 0 0 {name=l42 lab=k1}
C {lab_pin.sym} 3220 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 3220 0 0 1 {name=l44 lab=vdd}
T {one stage less, so sized up to meet k3} 3140 45 0 0 0.2 0.2 {}
C {nmos.sym} 3520 0 0 0 {name=MNk4 flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 3540 -30 0 0 {name=l45 lab=k4}
C {lab_pin.sym} 3500 0 0 0 {name=l46 lab=k1}
C {lab_pin.sym} 3540 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 3540 0 0 1 {name=l48 lab=vss}
T {one stage less, so sized up to meet k3} 3460 45 0 0 0.2 0.2 {}
C {pmos.sym} 0 240 0 0 {name=MPx1 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 20 270 0 0 {name=l49 lab=k4}
C {lab_pin.sym} -20 240 0 0 {name=l50 lab=k3}
C {lab_pin.sym} 20 210 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l52 lab=vdd}
T {cross-coupled pair aligns k3 and k4} -60 285 0 0 0.2 0.2 {}
C {nmos.sym} 320 240 0 0 {name=MNx1 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 340 210 0 0 {name=l53 lab=k4}
C {lab_pin.sym} 300 240 0 0 {name=l54 lab=k3}
C {lab_pin.sym} 340 270 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 340 240 0 1 {name=l56 lab=vss}
T {cross-coupled pair aligns k3 and k4} 260 285 0 0 0.2 0.2 {}
C {pmos.sym} 640 240 0 0 {name=MPx2 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 660 270 0 0 {name=l57 lab=k3}
C {lab_pin.sym} 620 240 0 0 {name=l58 lab=k4}
C {lab_pin.sym} 660 210 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 660 240 0 1 {name=l60 lab=vdd}
T {cross-coupled pair aligns k3 and k4} 580 285 0 0 0.2 0.2 {}
C {nmos.sym} 960 240 0 0 {name=MNx2 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 980 210 0 0 {name=l61 lab=k3}
C {lab_pin.sym} 940 240 0 0 {name=l62 lab=k4}
C {lab_pin.sym} 980 270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 980 240 0 1 {name=l64 lab=vss}
T {cross-coupled pair aligns k3 and k4} 900 285 0 0 0.2 0.2 {}
C {pmos.sym} 1280 240 0 0 {name=MPc6 flavour=rvt l=21n nfin=40 extra=""}
C {lab_pin.sym} 1300 270 0 0 {name=l65 lab=c6}
C {lab_pin.sym} 1260 240 0 0 {name=l66 lab=k3}
C {lab_pin.sym} 1300 210 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1300 240 0 1 {name=l68 lab=vdd}
T {spine wire of 16 ff and nine phase buffers (8 fins each), and the first divider} 1220 285 0 0 0.2 0.2 {}
C {nmos.sym} 1600 240 0 0 {name=MNc6 flavour=rvt l=21n nfin=40 extra=""}
C {lab_pin.sym} 1620 210 0 0 {name=l69 lab=c6}
C {lab_pin.sym} 1580 240 0 0 {name=l70 lab=k3}
C {lab_pin.sym} 1620 270 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1620 240 0 1 {name=l72 lab=vss}
T {spine wire of 16 ff and nine phase buffers (8 fins each), and the first divider} 1540 285 0 0 0.2 0.2 {}
C {pmos.sym} 1920 240 0 0 {name=MPc6b flavour=rvt l=21n nfin=40 extra=""}
C {lab_pin.sym} 1940 270 0 0 {name=l73 lab=c6b}
C {lab_pin.sym} 1900 240 0 0 {name=l74 lab=k4}
C {lab_pin.sym} 1940 210 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1940 240 0 1 {name=l76 lab=vdd}
T {spine wire of 16 ff and nine phase buffers (8 fins each), and the first divider} 1860 285 0 0 0.2 0.2 {}
C {nmos.sym} 2240 240 0 0 {name=MNc6b flavour=rvt l=21n nfin=40 extra=""}
C {lab_pin.sym} 2260 210 0 0 {name=l77 lab=c6b}
C {lab_pin.sym} 2220 240 0 0 {name=l78 lab=k4}
C {lab_pin.sym} 2260 270 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2260 240 0 1 {name=l80 lab=vss}
T {spine wire of 16 ff and nine phase buffers (8 fins each), and the first divider} 2180 285 0 0 0.2 0.2 {}
C {pmos.sym} 2560 240 0 0 {name=MPx3 flavour=rvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 2580 270 0 0 {name=l81 lab=c6b}
C {lab_pin.sym} 2540 240 0 0 {name=l82 lab=c6}
C {lab_pin.sym} 2580 210 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2580 240 0 1 {name=l84 lab=vdd}
T {cross-coupled pair aligns c6 and c6b} 2500 285 0 0 0.2 0.2 {}
C {nmos.sym} 2880 240 0 0 {name=MNx3 flavour=rvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 2900 210 0 0 {name=l85 lab=c6b}
C {lab_pin.sym} 2860 240 0 0 {name=l86 lab=c6}
C {lab_pin.sym} 2900 270 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2900 240 0 1 {name=l88 lab=vss}
T {cross-coupled pair aligns c6 and c6b} 2820 285 0 0 0.2 0.2 {}
C {pmos.sym} 3200 240 0 0 {name=MPx4 flavour=rvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 3220 270 0 0 {name=l89 lab=c6}
C {lab_pin.sym} 3180 240 0 0 {name=l90 lab=c6b}
C {lab_pin.sym} 3220 210 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 3220 240 0 1 {name=l92 lab=vdd}
T {cross-coupled pair aligns c6 and c6b} 3140 285 0 0 0.2 0.2 {}
C {nmos.sym} 3520 240 0 0 {name=MNx4 flavour=rvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 3540 210 0 0 {name=l93 lab=c6}
C {lab_pin.sym} 3500 240 0 0 {name=l94 lab=c6b}
C {lab_pin.sym} 3540 270 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 3540 240 0 1 {name=l96 lab=vss}
T {cross-coupled pair aligns c6 and c6b} 3460 285 0 0 0.2 0.2 {}
C {pmos.sym} 0 480 0 0 {name=MPd0mia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 510 0 0 {name=l97 lab=d0mi_p}
C {lab_pin.sym} -20 480 0 0 {name=l98 lab=d0s_x}
C {lab_pin.sym} 20 450 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l100 lab=vdd}
T {toggles at 6 ghz with margin at ss} -60 525 0 0 0.2 0.2 {}
C {pmos.sym} 320 480 0 0 {name=MPd0mie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 340 510 0 0 {name=l101 lab=d0m_x}
C {lab_pin.sym} 300 480 0 0 {name=l102 lab=c6}
C {lab_pin.sym} 340 450 0 0 {name=l103 lab=d0mi_p}
C {lab_pin.sym} 340 480 0 1 {name=l104 lab=vdd}
T {toggles at 6 ghz with margin at ss} 260 525 0 0 0.2 0.2 {}
C {nmos.sym} 640 480 0 0 {name=MNd0mie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 660 450 0 0 {name=l105 lab=d0m_x}
C {lab_pin.sym} 620 480 0 0 {name=l106 lab=c6b}
C {lab_pin.sym} 660 510 0 0 {name=l107 lab=d0mi_n}
C {lab_pin.sym} 660 480 0 1 {name=l108 lab=vss}
T {toggles at 6 ghz with margin at ss} 580 525 0 0 0.2 0.2 {}
C {nmos.sym} 960 480 0 0 {name=MNd0mia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 980 450 0 0 {name=l109 lab=d0mi_n}
C {lab_pin.sym} 940 480 0 0 {name=l110 lab=d0s_x}
C {lab_pin.sym} 980 510 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 980 480 0 1 {name=l112 lab=vss}
T {toggles at 6 ghz with margin at ss} 900 525 0 0 0.2 0.2 {}
C {pmos.sym} 1280 480 0 0 {name=MPd0moa flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1300 510 0 0 {name=l113 lab=d0mo_p}
C {lab_pin.sym} 1260 480 0 0 {name=l114 lab=d0m_x}
C {lab_pin.sym} 1300 450 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1300 480 0 1 {name=l116 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 1220 525 0 0 0.2 0.2 {}
C {pmos.sym} 1600 480 0 0 {name=MPd0mob flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1620 510 0 0 {name=l117 lab=d0m_q}
C {lab_pin.sym} 1580 480 0 0 {name=l118 lab=rst_i}
C {lab_pin.sym} 1620 450 0 0 {name=l119 lab=d0mo_p}
C {lab_pin.sym} 1620 480 0 1 {name=l120 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 1540 525 0 0 0.2 0.2 {}
C {nmos.sym} 1920 480 0 0 {name=MNd0moa flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1940 450 0 0 {name=l121 lab=d0m_q}
C {lab_pin.sym} 1900 480 0 0 {name=l122 lab=d0m_x}
C {lab_pin.sym} 1940 510 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1940 480 0 1 {name=l124 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 1860 525 0 0 0.2 0.2 {}
C {nmos.sym} 2240 480 0 0 {name=MNd0mob flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 2260 450 0 0 {name=l125 lab=d0m_q}
C {lab_pin.sym} 2220 480 0 0 {name=l126 lab=rst_i}
C {lab_pin.sym} 2260 510 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2260 480 0 1 {name=l128 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 2180 525 0 0 0.2 0.2 {}
C {pmos.sym} 2560 480 0 0 {name=MPd0mfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2580 510 0 0 {name=l129 lab=d0mf_p}
C {lab_pin.sym} 2540 480 0 0 {name=l130 lab=d0m_q}
C {lab_pin.sym} 2580 450 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2580 480 0 1 {name=l132 lab=vdd}
T {toggles at 6 ghz with margin at ss} 2500 525 0 0 0.2 0.2 {}
C {pmos.sym} 2880 480 0 0 {name=MPd0mfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2900 510 0 0 {name=l133 lab=d0m_x}
C {lab_pin.sym} 2860 480 0 0 {name=l134 lab=c6b}
C {lab_pin.sym} 2900 450 0 0 {name=l135 lab=d0mf_p}
C {lab_pin.sym} 2900 480 0 1 {name=l136 lab=vdd}
T {toggles at 6 ghz with margin at ss} 2820 525 0 0 0.2 0.2 {}
C {nmos.sym} 3200 480 0 0 {name=MNd0mfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 3220 450 0 0 {name=l137 lab=d0m_x}
C {lab_pin.sym} 3180 480 0 0 {name=l138 lab=c6}
C {lab_pin.sym} 3220 510 0 0 {name=l139 lab=d0mf_n}
C {lab_pin.sym} 3220 480 0 1 {name=l140 lab=vss}
T {toggles at 6 ghz with margin at ss} 3140 525 0 0 0.2 0.2 {}
C {nmos.sym} 3520 480 0 0 {name=MNd0mfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 3540 450 0 0 {name=l141 lab=d0mf_n}
C {lab_pin.sym} 3500 480 0 0 {name=l142 lab=d0m_q}
C {lab_pin.sym} 3540 510 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3540 480 0 1 {name=l144 lab=vss}
T {toggles at 6 ghz with margin at ss} 3460 525 0 0 0.2 0.2 {}
C {pmos.sym} 0 720 0 0 {name=MPd0sia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 750 0 0 {name=l145 lab=d0si_p}
C {lab_pin.sym} -20 720 0 0 {name=l146 lab=d0m_q}
C {lab_pin.sym} 20 690 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 720 0 1 {name=l148 lab=vdd}
T {toggles at 6 ghz with margin at ss} -60 765 0 0 0.2 0.2 {}
C {pmos.sym} 320 720 0 0 {name=MPd0sie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 340 750 0 0 {name=l149 lab=d0s_x}
C {lab_pin.sym} 300 720 0 0 {name=l150 lab=c6b}
C {lab_pin.sym} 340 690 0 0 {name=l151 lab=d0si_p}
C {lab_pin.sym} 340 720 0 1 {name=l152 lab=vdd}
T {toggles at 6 ghz with margin at ss} 260 765 0 0 0.2 0.2 {}
C {nmos.sym} 640 720 0 0 {name=MNd0sie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 660 690 0 0 {name=l153 lab=d0s_x}
C {lab_pin.sym} 620 720 0 0 {name=l154 lab=c6}
C {lab_pin.sym} 660 750 0 0 {name=l155 lab=d0si_n}
C {lab_pin.sym} 660 720 0 1 {name=l156 lab=vss}
T {toggles at 6 ghz with margin at ss} 580 765 0 0 0.2 0.2 {}
C {nmos.sym} 960 720 0 0 {name=MNd0sia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 980 690 0 0 {name=l157 lab=d0si_n}
C {lab_pin.sym} 940 720 0 0 {name=l158 lab=d0m_q}
C {lab_pin.sym} 980 750 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 980 720 0 1 {name=l160 lab=vss}
T {toggles at 6 ghz with margin at ss} 900 765 0 0 0.2 0.2 {}
C {pmos.sym} 1280 720 0 0 {name=MPd0soa flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1300 750 0 0 {name=l161 lab=d0so_p}
C {lab_pin.sym} 1260 720 0 0 {name=l162 lab=d0s_x}
C {lab_pin.sym} 1300 690 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1300 720 0 1 {name=l164 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 1220 765 0 0 0.2 0.2 {}
C {pmos.sym} 1600 720 0 0 {name=MPd0sob flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1620 750 0 0 {name=l165 lab=d0s_q}
C {lab_pin.sym} 1580 720 0 0 {name=l166 lab=rst_i}
C {lab_pin.sym} 1620 690 0 0 {name=l167 lab=d0so_p}
C {lab_pin.sym} 1620 720 0 1 {name=l168 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 1540 765 0 0 0.2 0.2 {}
C {nmos.sym} 1920 720 0 0 {name=MNd0soa flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1940 690 0 0 {name=l169 lab=d0s_q}
C {lab_pin.sym} 1900 720 0 0 {name=l170 lab=d0s_x}
C {lab_pin.sym} 1940 750 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1940 720 0 1 {name=l172 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 1860 765 0 0 0.2 0.2 {}
C {nmos.sym} 2240 720 0 0 {name=MNd0sob flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 2260 690 0 0 {name=l173 lab=d0s_q}
C {lab_pin.sym} 2220 720 0 0 {name=l174 lab=rst_i}
C {lab_pin.sym} 2260 750 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2260 720 0 1 {name=l176 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 2180 765 0 0 0.2 0.2 {}
C {pmos.sym} 2560 720 0 0 {name=MPd0sfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2580 750 0 0 {name=l177 lab=d0sf_p}
C {lab_pin.sym} 2540 720 0 0 {name=l178 lab=d0s_q}
C {lab_pin.sym} 2580 690 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 2580 720 0 1 {name=l180 lab=vdd}
T {toggles at 6 ghz with margin at ss} 2500 765 0 0 0.2 0.2 {}
C {pmos.sym} 2880 720 0 0 {name=MPd0sfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2900 750 0 0 {name=l181 lab=d0s_x}
C {lab_pin.sym} 2860 720 0 0 {name=l182 lab=c6}
C {lab_pin.sym} 2900 690 0 0 {name=l183 lab=d0sf_p}
C {lab_pin.sym} 2900 720 0 1 {name=l184 lab=vdd}
T {toggles at 6 ghz with margin at ss} 2820 765 0 0 0.2 0.2 {}
C {nmos.sym} 3200 720 0 0 {name=MNd0sfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 3220 690 0 0 {name=l185 lab=d0s_x}
C {lab_pin.sym} 3180 720 0 0 {name=l186 lab=c6b}
C {lab_pin.sym} 3220 750 0 0 {name=l187 lab=d0sf_n}
C {lab_pin.sym} 3220 720 0 1 {name=l188 lab=vss}
T {toggles at 6 ghz with margin at ss} 3140 765 0 0 0.2 0.2 {}
C {nmos.sym} 3520 720 0 0 {name=MNd0sfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 3540 690 0 0 {name=l189 lab=d0sf_n}
C {lab_pin.sym} 3500 720 0 0 {name=l190 lab=d0s_q}
C {lab_pin.sym} 3540 750 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 3540 720 0 1 {name=l192 lab=vss}
T {toggles at 6 ghz with margin at ss} 3460 765 0 0 0.2 0.2 {}
C {pmos.sym} 0 960 0 0 {name=MPc3p flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 20 990 0 0 {name=l193 lab=c3_n}
C {lab_pin.sym} -20 960 0 0 {name=l194 lab=d0s_q}
C {lab_pin.sym} 20 930 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l196 lab=vdd}
T {taper toward the output driver} -60 1005 0 0 0.2 0.2 {}
C {nmos.sym} 320 960 0 0 {name=MNc3p flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 340 930 0 0 {name=l197 lab=c3_n}
C {lab_pin.sym} 300 960 0 0 {name=l198 lab=d0s_q}
C {lab_pin.sym} 340 990 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 340 960 0 1 {name=l200 lab=vss}
T {taper toward the output driver} 260 1005 0 0 0.2 0.2 {}
C {pmos.sym} 640 960 0 0 {name=MPc3bp flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 660 990 0 0 {name=l201 lab=c3b_n}
C {lab_pin.sym} 620 960 0 0 {name=l202 lab=d0s_x}
C {lab_pin.sym} 660 930 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 660 960 0 1 {name=l204 lab=vdd}
T {taper toward the output driver} 580 1005 0 0 0.2 0.2 {}
C {nmos.sym} 960 960 0 0 {name=MNc3bp flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 980 930 0 0 {name=l205 lab=c3b_n}
C {lab_pin.sym} 940 960 0 0 {name=l206 lab=d0s_x}
C {lab_pin.sym} 980 990 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 980 960 0 1 {name=l208 lab=vss}
T {taper toward the output driver} 900 1005 0 0 0.2 0.2 {}
C {pmos.sym} 1280 960 0 0 {name=MPc3x flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 990 0 0 {name=l209 lab=c3b_n}
C {lab_pin.sym} 1260 960 0 0 {name=l210 lab=c3_n}
C {lab_pin.sym} 1300 930 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1300 960 0 1 {name=l212 lab=vdd}
T {cross-coupled pair removes the nor delay} 1220 1005 0 0 0.2 0.2 {}
C {nmos.sym} 1600 960 0 0 {name=MNc3x flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 930 0 0 {name=l213 lab=c3b_n}
C {lab_pin.sym} 1580 960 0 0 {name=l214 lab=c3_n}
C {lab_pin.sym} 1620 990 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1620 960 0 1 {name=l216 lab=vss}
T {cross-coupled pair removes the nor delay} 1540 1005 0 0 0.2 0.2 {}
C {pmos.sym} 1920 960 0 0 {name=MPc3bx flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1940 990 0 0 {name=l217 lab=c3_n}
C {lab_pin.sym} 1900 960 0 0 {name=l218 lab=c3b_n}
C {lab_pin.sym} 1940 930 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1940 960 0 1 {name=l220 lab=vdd}
T {cross-coupled pair removes the nor delay} 1860 1005 0 0 0.2 0.2 {}
C {nmos.sym} 2240 960 0 0 {name=MNc3bx flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2260 930 0 0 {name=l221 lab=c3_n}
C {lab_pin.sym} 2220 960 0 0 {name=l222 lab=c3b_n}
C {lab_pin.sym} 2260 990 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2260 960 0 1 {name=l224 lab=vss}
T {cross-coupled pair removes the nor delay} 2180 1005 0 0 0.2 0.2 {}
C {pmos.sym} 2560 960 0 0 {name=MPc3 flavour=rvt l=21n nfin=48 extra=""}
C {lab_pin.sym} 2580 990 0 0 {name=l225 lab=c3}
C {lab_pin.sym} 2540 960 0 0 {name=l226 lab=c3_n}
C {lab_pin.sym} 2580 930 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 2580 960 0 1 {name=l228 lab=vdd}
T {spine wire of 16 ff and nine phase buffers (12 fins each), and the second divider} 2500 1005 0 0 0.2 0.2 {}
C {nmos.sym} 2880 960 0 0 {name=MNc3 flavour=rvt l=21n nfin=48 extra=""}
C {lab_pin.sym} 2900 930 0 0 {name=l229 lab=c3}
C {lab_pin.sym} 2860 960 0 0 {name=l230 lab=c3_n}
C {lab_pin.sym} 2900 990 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2900 960 0 1 {name=l232 lab=vss}
T {spine wire of 16 ff and nine phase buffers (12 fins each), and the second divider} 2820 1005 0 0 0.2 0.2 {}
C {pmos.sym} 3200 960 0 0 {name=MPc3b flavour=rvt l=21n nfin=48 extra=""}
C {lab_pin.sym} 3220 990 0 0 {name=l233 lab=c3b}
C {lab_pin.sym} 3180 960 0 0 {name=l234 lab=c3b_n}
C {lab_pin.sym} 3220 930 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 3220 960 0 1 {name=l236 lab=vdd}
T {spine wire of 16 ff and nine phase buffers (12 fins each), and the second divider} 3140 1005 0 0 0.2 0.2 {}
C {nmos.sym} 3520 960 0 0 {name=MNc3b flavour=rvt l=21n nfin=48 extra=""}
C {lab_pin.sym} 3540 930 0 0 {name=l237 lab=c3b}
C {lab_pin.sym} 3500 960 0 0 {name=l238 lab=c3b_n}
C {lab_pin.sym} 3540 990 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 3540 960 0 1 {name=l240 lab=vss}
T {spine wire of 16 ff and nine phase buffers (12 fins each), and the second divider} 3460 1005 0 0 0.2 0.2 {}
C {pmos.sym} 0 1200 0 0 {name=MPc3y flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 20 1230 0 0 {name=l241 lab=c3b}
C {lab_pin.sym} -20 1200 0 0 {name=l242 lab=c3}
C {lab_pin.sym} 20 1170 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l244 lab=vdd}
T {cross-coupled pair aligns the outputs} -60 1245 0 0 0.2 0.2 {}
C {nmos.sym} 320 1200 0 0 {name=MNc3y flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 340 1170 0 0 {name=l245 lab=c3b}
C {lab_pin.sym} 300 1200 0 0 {name=l246 lab=c3}
C {lab_pin.sym} 340 1230 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 340 1200 0 1 {name=l248 lab=vss}
T {cross-coupled pair aligns the outputs} 260 1245 0 0 0.2 0.2 {}
C {pmos.sym} 640 1200 0 0 {name=MPc3by flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 660 1230 0 0 {name=l249 lab=c3}
C {lab_pin.sym} 620 1200 0 0 {name=l250 lab=c3b}
C {lab_pin.sym} 660 1170 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 660 1200 0 1 {name=l252 lab=vdd}
T {cross-coupled pair aligns the outputs} 580 1245 0 0 0.2 0.2 {}
C {nmos.sym} 960 1200 0 0 {name=MNc3by flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 980 1170 0 0 {name=l253 lab=c3}
C {lab_pin.sym} 940 1200 0 0 {name=l254 lab=c3b}
C {lab_pin.sym} 980 1230 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 980 1200 0 1 {name=l256 lab=vss}
T {cross-coupled pair aligns the outputs} 900 1245 0 0 0.2 0.2 {}
C {pmos.sym} 1280 1200 0 0 {name=MPd1mia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 1230 0 0 {name=l257 lab=d1mi_p}
C {lab_pin.sym} 1260 1200 0 0 {name=l258 lab=d1s_x}
C {lab_pin.sym} 1300 1170 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1300 1200 0 1 {name=l260 lab=vdd}
T {toggles at 3 ghz with margin at ss} 1220 1245 0 0 0.2 0.2 {}
C {pmos.sym} 1600 1200 0 0 {name=MPd1mie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 1230 0 0 {name=l261 lab=d1m_x}
C {lab_pin.sym} 1580 1200 0 0 {name=l262 lab=c3}
C {lab_pin.sym} 1620 1170 0 0 {name=l263 lab=d1mi_p}
C {lab_pin.sym} 1620 1200 0 1 {name=l264 lab=vdd}
T {toggles at 3 ghz with margin at ss} 1540 1245 0 0 0.2 0.2 {}
C {nmos.sym} 1920 1200 0 0 {name=MNd1mie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1940 1170 0 0 {name=l265 lab=d1m_x}
C {lab_pin.sym} 1900 1200 0 0 {name=l266 lab=c3b}
C {lab_pin.sym} 1940 1230 0 0 {name=l267 lab=d1mi_n}
C {lab_pin.sym} 1940 1200 0 1 {name=l268 lab=vss}
T {toggles at 3 ghz with margin at ss} 1860 1245 0 0 0.2 0.2 {}
C {nmos.sym} 2240 1200 0 0 {name=MNd1mia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2260 1170 0 0 {name=l269 lab=d1mi_n}
C {lab_pin.sym} 2220 1200 0 0 {name=l270 lab=d1s_x}
C {lab_pin.sym} 2260 1230 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 2260 1200 0 1 {name=l272 lab=vss}
T {toggles at 3 ghz with margin at ss} 2180 1245 0 0 0.2 0.2 {}
C {pmos.sym} 2560 1200 0 0 {name=MPd1moa flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 2580 1230 0 0 {name=l273 lab=d1mo_p}
C {lab_pin.sym} 2540 1200 0 0 {name=l274 lab=d1m_x}
C {lab_pin.sym} 2580 1170 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 2580 1200 0 1 {name=l276 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 2500 1245 0 0 0.2 0.2 {}
C {pmos.sym} 2880 1200 0 0 {name=MPd1mob flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 2900 1230 0 0 {name=l277 lab=d1m_q}
C {lab_pin.sym} 2860 1200 0 0 {name=l278 lab=rst_i}
C {lab_pin.sym} 2900 1170 0 0 {name=l279 lab=d1mo_p}
C {lab_pin.sym} 2900 1200 0 1 {name=l280 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 2820 1245 0 0 0.2 0.2 {}
C {nmos.sym} 3200 1200 0 0 {name=MNd1moa flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 3220 1170 0 0 {name=l281 lab=d1m_q}
C {lab_pin.sym} 3180 1200 0 0 {name=l282 lab=d1m_x}
C {lab_pin.sym} 3220 1230 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 3220 1200 0 1 {name=l284 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 3140 1245 0 0 0.2 0.2 {}
C {nmos.sym} 3520 1200 0 0 {name=MNd1mob flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 3540 1170 0 0 {name=l285 lab=d1m_q}
C {lab_pin.sym} 3500 1200 0 0 {name=l286 lab=rst_i}
C {lab_pin.sym} 3540 1230 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 3540 1200 0 1 {name=l288 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 3460 1245 0 0 0.2 0.2 {}
C {pmos.sym} 0 1440 0 0 {name=MPd1mfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 1470 0 0 {name=l289 lab=d1mf_p}
C {lab_pin.sym} -20 1440 0 0 {name=l290 lab=d1m_q}
C {lab_pin.sym} 20 1410 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l292 lab=vdd}
T {toggles at 3 ghz with margin at ss} -60 1485 0 0 0.2 0.2 {}
C {pmos.sym} 320 1440 0 0 {name=MPd1mfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 340 1470 0 0 {name=l293 lab=d1m_x}
C {lab_pin.sym} 300 1440 0 0 {name=l294 lab=c3b}
C {lab_pin.sym} 340 1410 0 0 {name=l295 lab=d1mf_p}
C {lab_pin.sym} 340 1440 0 1 {name=l296 lab=vdd}
T {toggles at 3 ghz with margin at ss} 260 1485 0 0 0.2 0.2 {}
C {nmos.sym} 640 1440 0 0 {name=MNd1mfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 660 1410 0 0 {name=l297 lab=d1m_x}
C {lab_pin.sym} 620 1440 0 0 {name=l298 lab=c3}
C {lab_pin.sym} 660 1470 0 0 {name=l299 lab=d1mf_n}
C {lab_pin.sym} 660 1440 0 1 {name=l300 lab=vss}
T {toggles at 3 ghz with margin at ss} 580 1485 0 0 0.2 0.2 {}
C {nmos.sym} 960 1440 0 0 {name=MNd1mfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 980 1410 0 0 {name=l301 lab=d1mf_n}
C {lab_pin.sym} 940 1440 0 0 {name=l302 lab=d1m_q}
C {lab_pin.sym} 980 1470 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 980 1440 0 1 {name=l304 lab=vss}
T {toggles at 3 ghz with margin at ss} 900 1485 0 0 0.2 0.2 {}
C {pmos.sym} 1280 1440 0 0 {name=MPd1sia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 1470 0 0 {name=l305 lab=d1si_p}
C {lab_pin.sym} 1260 1440 0 0 {name=l306 lab=d1m_q}
C {lab_pin.sym} 1300 1410 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1300 1440 0 1 {name=l308 lab=vdd}
T {toggles at 3 ghz with margin at ss} 1220 1485 0 0 0.2 0.2 {}
C {pmos.sym} 1600 1440 0 0 {name=MPd1sie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 1470 0 0 {name=l309 lab=d1s_x}
C {lab_pin.sym} 1580 1440 0 0 {name=l310 lab=c3b}
C {lab_pin.sym} 1620 1410 0 0 {name=l311 lab=d1si_p}
C {lab_pin.sym} 1620 1440 0 1 {name=l312 lab=vdd}
T {toggles at 3 ghz with margin at ss} 1540 1485 0 0 0.2 0.2 {}
C {nmos.sym} 1920 1440 0 0 {name=MNd1sie flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1940 1410 0 0 {name=l313 lab=d1s_x}
C {lab_pin.sym} 1900 1440 0 0 {name=l314 lab=c3}
C {lab_pin.sym} 1940 1470 0 0 {name=l315 lab=d1si_n}
C {lab_pin.sym} 1940 1440 0 1 {name=l316 lab=vss}
T {toggles at 3 ghz with margin at ss} 1860 1485 0 0 0.2 0.2 {}
C {nmos.sym} 2240 1440 0 0 {name=MNd1sia flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2260 1410 0 0 {name=l317 lab=d1si_n}
C {lab_pin.sym} 2220 1440 0 0 {name=l318 lab=d1m_q}
C {lab_pin.sym} 2260 1470 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2260 1440 0 1 {name=l320 lab=vss}
T {toggles at 3 ghz with margin at ss} 2180 1485 0 0 0.2 0.2 {}
C {pmos.sym} 2560 1440 0 0 {name=MPd1soa flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 2580 1470 0 0 {name=l321 lab=d1so_p}
C {lab_pin.sym} 2540 1440 0 0 {name=l322 lab=d1s_x}
C {lab_pin.sym} 2580 1410 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 2580 1440 0 1 {name=l324 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 2500 1485 0 0 0.2 0.2 {}
C {pmos.sym} 2880 1440 0 0 {name=MPd1sob flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 2900 1470 0 0 {name=l325 lab=d1s_q}
C {lab_pin.sym} 2860 1440 0 0 {name=l326 lab=rst_i}
C {lab_pin.sym} 2900 1410 0 0 {name=l327 lab=d1so_p}
C {lab_pin.sym} 2900 1440 0 1 {name=l328 lab=vdd}
T {nor keeps reset in the loop, stacked pmos doubled} 2820 1485 0 0 0.2 0.2 {}
C {nmos.sym} 3200 1440 0 0 {name=MNd1soa flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 3220 1410 0 0 {name=l329 lab=d1s_q}
C {lab_pin.sym} 3180 1440 0 0 {name=l330 lab=d1s_x}
C {lab_pin.sym} 3220 1470 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 3220 1440 0 1 {name=l332 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 3140 1485 0 0 0.2 0.2 {}
C {nmos.sym} 3520 1440 0 0 {name=MNd1sob flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 3540 1410 0 0 {name=l333 lab=d1s_q}
C {lab_pin.sym} 3500 1440 0 0 {name=l334 lab=rst_i}
C {lab_pin.sym} 3540 1470 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 3540 1440 0 1 {name=l336 lab=vss}
T {nor keeps reset in the loop, stacked pmos doubled} 3460 1485 0 0 0.2 0.2 {}
C {pmos.sym} 0 1680 0 0 {name=MPd1sfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 1710 0 0 {name=l337 lab=d1sf_p}
C {lab_pin.sym} -20 1680 0 0 {name=l338 lab=d1s_q}
C {lab_pin.sym} 20 1650 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 20 1680 0 1 {name=l340 lab=vdd}
T {toggles at 3 ghz with margin at ss} -60 1725 0 0 0.2 0.2 {}
C {pmos.sym} 320 1680 0 0 {name=MPd1sfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 340 1710 0 0 {name=l341 lab=d1s_x}
C {lab_pin.sym} 300 1680 0 0 {name=l342 lab=c3}
C {lab_pin.sym} 340 1650 0 0 {name=l343 lab=d1sf_p}
C {lab_pin.sym} 340 1680 0 1 {name=l344 lab=vdd}
T {toggles at 3 ghz with margin at ss} 260 1725 0 0 0.2 0.2 {}
C {nmos.sym} 640 1680 0 0 {name=MNd1sfe flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 660 1650 0 0 {name=l345 lab=d1s_x}
C {lab_pin.sym} 620 1680 0 0 {name=l346 lab=c3b}
C {lab_pin.sym} 660 1710 0 0 {name=l347 lab=d1sf_n}
C {lab_pin.sym} 660 1680 0 1 {name=l348 lab=vss}
T {toggles at 3 ghz with margin at ss} 580 1725 0 0 0.2 0.2 {}
C {nmos.sym} 960 1680 0 0 {name=MNd1sfa flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 980 1650 0 0 {name=l349 lab=d1sf_n}
C {lab_pin.sym} 940 1680 0 0 {name=l350 lab=d1s_q}
C {lab_pin.sym} 980 1710 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 980 1680 0 1 {name=l352 lab=vss}
T {toggles at 3 ghz with margin at ss} 900 1725 0 0 0.2 0.2 {}
C {pmos.sym} 1280 1680 0 0 {name=MPc15p flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 1300 1710 0 0 {name=l353 lab=c15_n}
C {lab_pin.sym} 1260 1680 0 0 {name=l354 lab=d1s_q}
C {lab_pin.sym} 1300 1650 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 1300 1680 0 1 {name=l356 lab=vdd}
T {taper of four toward the output driver} 1220 1725 0 0 0.2 0.2 {}
C {nmos.sym} 1600 1680 0 0 {name=MNc15p flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 1620 1650 0 0 {name=l357 lab=c15_n}
C {lab_pin.sym} 1580 1680 0 0 {name=l358 lab=d1s_q}
C {lab_pin.sym} 1620 1710 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 1620 1680 0 1 {name=l360 lab=vss}
T {taper of four toward the output driver} 1540 1725 0 0 0.2 0.2 {}
C {pmos.sym} 1920 1680 0 0 {name=MPc15bp flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 1940 1710 0 0 {name=l361 lab=c15b_n}
C {lab_pin.sym} 1900 1680 0 0 {name=l362 lab=d1s_x}
C {lab_pin.sym} 1940 1650 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 1940 1680 0 1 {name=l364 lab=vdd}
T {taper of four toward the output driver} 1860 1725 0 0 0.2 0.2 {}
C {nmos.sym} 2240 1680 0 0 {name=MNc15bp flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 2260 1650 0 0 {name=l365 lab=c15b_n}
C {lab_pin.sym} 2220 1680 0 0 {name=l366 lab=d1s_x}
C {lab_pin.sym} 2260 1710 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 2260 1680 0 1 {name=l368 lab=vss}
T {taper of four toward the output driver} 2180 1725 0 0 0.2 0.2 {}
C {pmos.sym} 2560 1680 0 0 {name=MPc15x flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 2580 1710 0 0 {name=l369 lab=c15b_n}
C {lab_pin.sym} 2540 1680 0 0 {name=l370 lab=c15_n}
C {lab_pin.sym} 2580 1650 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 2580 1680 0 1 {name=l372 lab=vdd}
T {cross-coupled pair removes the nor delay} 2500 1725 0 0 0.2 0.2 {}
C {nmos.sym} 2880 1680 0 0 {name=MNc15x flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 2900 1650 0 0 {name=l373 lab=c15b_n}
C {lab_pin.sym} 2860 1680 0 0 {name=l374 lab=c15_n}
C {lab_pin.sym} 2900 1710 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 2900 1680 0 1 {name=l376 lab=vss}
T {cross-coupled pair removes the nor delay} 2820 1725 0 0 0.2 0.2 {}
C {pmos.sym} 3200 1680 0 0 {name=MPc15bx flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 3220 1710 0 0 {name=l377 lab=c15_n}
C {lab_pin.sym} 3180 1680 0 0 {name=l378 lab=c15b_n}
C {lab_pin.sym} 3220 1650 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 3220 1680 0 1 {name=l380 lab=vdd}
T {cross-coupled pair removes the nor delay} 3140 1725 0 0 0.2 0.2 {}
C {nmos.sym} 3520 1680 0 0 {name=MNc15bx flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 3540 1650 0 0 {name=l381 lab=c15_n}
C {lab_pin.sym} 3500 1680 0 0 {name=l382 lab=c15b_n}
C {lab_pin.sym} 3540 1710 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 3540 1680 0 1 {name=l384 lab=vss}
T {cross-coupled pair removes the nor delay} 3460 1725 0 0 0.2 0.2 {}
C {pmos.sym} 0 1920 0 0 {name=MPc15 flavour=rvt l=21n nfin=48 extra=""}
C {lab_pin.sym} 20 1950 0 0 {name=l385 lab=c15}
C {lab_pin.sym} -20 1920 0 0 {name=l386 lab=c15_n}
C {lab_pin.sym} 20 1890 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l388 lab=vdd}
T {spine wire of 16 ff, nine phase buffers (24 fins each) and the logic clock} -60 1965 0 0 0.2 0.2 {}
C {nmos.sym} 320 1920 0 0 {name=MNc15 flavour=rvt l=21n nfin=48 extra=""}
C {lab_pin.sym} 340 1890 0 0 {name=l389 lab=c15}
C {lab_pin.sym} 300 1920 0 0 {name=l390 lab=c15_n}
C {lab_pin.sym} 340 1950 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 340 1920 0 1 {name=l392 lab=vss}
T {spine wire of 16 ff, nine phase buffers (24 fins each) and the logic clock} 260 1965 0 0 0.2 0.2 {}
C {pmos.sym} 640 1920 0 0 {name=MPc15b flavour=rvt l=21n nfin=48 extra=""}
C {lab_pin.sym} 660 1950 0 0 {name=l393 lab=c15b}
C {lab_pin.sym} 620 1920 0 0 {name=l394 lab=c15b_n}
C {lab_pin.sym} 660 1890 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 660 1920 0 1 {name=l396 lab=vdd}
T {spine wire of 16 ff, nine phase buffers (24 fins each) and the logic clock} 580 1965 0 0 0.2 0.2 {}
C {nmos.sym} 960 1920 0 0 {name=MNc15b flavour=rvt l=21n nfin=48 extra=""}
C {lab_pin.sym} 980 1890 0 0 {name=l397 lab=c15b}
C {lab_pin.sym} 940 1920 0 0 {name=l398 lab=c15b_n}
C {lab_pin.sym} 980 1950 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 980 1920 0 1 {name=l400 lab=vss}
T {spine wire of 16 ff, nine phase buffers (24 fins each) and the logic clock} 900 1965 0 0 0.2 0.2 {}
C {pmos.sym} 1280 1920 0 0 {name=MPc15y flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 1300 1950 0 0 {name=l401 lab=c15b}
C {lab_pin.sym} 1260 1920 0 0 {name=l402 lab=c15}
C {lab_pin.sym} 1300 1890 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 1300 1920 0 1 {name=l404 lab=vdd}
T {cross-coupled pair aligns the outputs} 1220 1965 0 0 0.2 0.2 {}
C {nmos.sym} 1600 1920 0 0 {name=MNc15y flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 1620 1890 0 0 {name=l405 lab=c15b}
C {lab_pin.sym} 1580 1920 0 0 {name=l406 lab=c15}
C {lab_pin.sym} 1620 1950 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 1620 1920 0 1 {name=l408 lab=vss}
T {cross-coupled pair aligns the outputs} 1540 1965 0 0 0.2 0.2 {}
C {pmos.sym} 1920 1920 0 0 {name=MPc15by flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 1940 1950 0 0 {name=l409 lab=c15}
C {lab_pin.sym} 1900 1920 0 0 {name=l410 lab=c15b}
C {lab_pin.sym} 1940 1890 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 1940 1920 0 1 {name=l412 lab=vdd}
T {cross-coupled pair aligns the outputs} 1860 1965 0 0 0.2 0.2 {}
C {nmos.sym} 2240 1920 0 0 {name=MNc15by flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 2260 1890 0 0 {name=l413 lab=c15}
C {lab_pin.sym} 2220 1920 0 0 {name=l414 lab=c15b}
C {lab_pin.sym} 2260 1950 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 2260 1920 0 1 {name=l416 lab=vss}
T {cross-coupled pair aligns the outputs} 2180 1965 0 0 0.2 0.2 {}
