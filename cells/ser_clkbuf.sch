v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=c6}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=c6b}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=c3}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=c3b}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=c15}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=c15b}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=rst}
C {opin.sym} -600 -120 0 0 {name=p8 lab=l6}
C {opin.sym} -600 -80 0 0 {name=p9 lab=l6b}
C {opin.sym} -600 -40 0 0 {name=p10 lab=l3}
C {opin.sym} -600 0 0 0 {name=p11 lab=l3b}
C {opin.sym} -600 40 0 0 {name=p12 lab=l15}
C {opin.sym} -600 80 0 0 {name=p13 lab=l15b}
C {opin.sym} -600 120 0 0 {name=p14 lab=lrst}
C {iopin.sym} -600 160 0 0 {name=p15 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p16 lab=vss}
C {pmos.sym} 0 0 0 0 {name=MPl6 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=l6}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=c6b}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {one ser_mux2 clock pin, 15 fins of gate, at fanout two} -60 45 0 0 0.2 0.2 {}
C {nmos.sym} 320 0 0 0 {name=MNl6 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=l6}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=c6b}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {one ser_mux2 clock pin, 15 fins of gate, at fanout two} 260 45 0 0 0.2 0.2 {}
C {pmos.sym} 640 0 0 0 {name=MPl6b flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=l6b}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=c6}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {one ser_mux2 clock pin, 15 fins of gate, at fanout two} 580 45 0 0 0.2 0.2 {}
C {nmos.sym} 960 0 0 0 {name=MNl6b flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=l6b}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=c6}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {one ser_mux2 clock pin, 15 fins of gate, at fanout two} 900 45 0 0 0.2 0.2 {}
C {pmos.sym} 1280 0 0 0 {name=MPl6x flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=l6}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=l6b}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {cross-coupled pair aligns the complements} 1220 45 0 0 0.2 0.2 {}
C {nmos.sym} 1600 0 0 0 {name=MNl6x flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=l6}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=l6b}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {cross-coupled pair aligns the complements} 1540 45 0 0 0.2 0.2 {}
C {pmos.sym} 1920 0 0 0 {name=MPl6bx flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=l6b}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=l6}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vdd}
T {cross-coupled pair aligns the complements} 1860 45 0 0 0.2 0.2 {}
C {nmos.sym} 2240 0 0 0 {name=MNl6bx flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=l6b}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=l6}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vss}
T {cross-coupled pair aligns the complements} 2180 45 0 0 0.2 0.2 {}
C {pmos.sym} 0 240 0 0 {name=MPl3 flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=l3}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=c3b}
C {lab_pin.sym} 20 210 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l36 lab=vdd}
T {two ser_mux2 clock pins, 30 fins of gate, at fanout two and a half} -60 285 0 0 0.2 0.2 {}
C {nmos.sym} 320 240 0 0 {name=MNl3 flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 340 210 0 0 {name=l37 lab=l3}
C {lab_pin.sym} 300 240 0 0 {name=l38 lab=c3b}
C {lab_pin.sym} 340 270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 240 0 1 {name=l40 lab=vss}
T {two ser_mux2 clock pins, 30 fins of gate, at fanout two and a half} 260 285 0 0 0.2 0.2 {}
C {pmos.sym} 640 240 0 0 {name=MPl3b flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 660 270 0 0 {name=l41 lab=l3b}
C {lab_pin.sym} 620 240 0 0 {name=l42 lab=c3}
C {lab_pin.sym} 660 210 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 240 0 1 {name=l44 lab=vdd}
T {two ser_mux2 clock pins, 30 fins of gate, at fanout two and a half} 580 285 0 0 0.2 0.2 {}
C {nmos.sym} 960 240 0 0 {name=MNl3b flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 980 210 0 0 {name=l45 lab=l3b}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=c3}
C {lab_pin.sym} 980 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 980 240 0 1 {name=l48 lab=vss}
T {two ser_mux2 clock pins, 30 fins of gate, at fanout two and a half} 900 285 0 0 0.2 0.2 {}
C {pmos.sym} 1280 240 0 0 {name=MPl3x flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1300 270 0 0 {name=l49 lab=l3}
C {lab_pin.sym} 1260 240 0 0 {name=l50 lab=l3b}
C {lab_pin.sym} 1300 210 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1300 240 0 1 {name=l52 lab=vdd}
T {cross-coupled pair aligns the complements} 1220 285 0 0 0.2 0.2 {}
C {nmos.sym} 1600 240 0 0 {name=MNl3x flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1620 210 0 0 {name=l53 lab=l3}
C {lab_pin.sym} 1580 240 0 0 {name=l54 lab=l3b}
C {lab_pin.sym} 1620 270 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 240 0 1 {name=l56 lab=vss}
T {cross-coupled pair aligns the complements} 1540 285 0 0 0.2 0.2 {}
C {pmos.sym} 1920 240 0 0 {name=MPl3bx flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1940 270 0 0 {name=l57 lab=l3b}
C {lab_pin.sym} 1900 240 0 0 {name=l58 lab=l3}
C {lab_pin.sym} 1940 210 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1940 240 0 1 {name=l60 lab=vdd}
T {cross-coupled pair aligns the complements} 1860 285 0 0 0.2 0.2 {}
C {nmos.sym} 2240 240 0 0 {name=MNl3bx flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 2260 210 0 0 {name=l61 lab=l3b}
C {lab_pin.sym} 2220 240 0 0 {name=l62 lab=l3}
C {lab_pin.sym} 2260 270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2260 240 0 1 {name=l64 lab=vss}
T {cross-coupled pair aligns the complements} 2180 285 0 0 0.2 0.2 {}
C {pmos.sym} 0 480 0 0 {name=MPl15 flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 20 510 0 0 {name=l65 lab=l15}
C {lab_pin.sym} -20 480 0 0 {name=l66 lab=c15b}
C {lab_pin.sym} 20 450 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l68 lab=vdd}
T {eight ser_retime and four ser_mux2 pins, 108 fins of gate} -60 525 0 0 0.2 0.2 {}
C {nmos.sym} 320 480 0 0 {name=MNl15 flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 340 450 0 0 {name=l69 lab=l15}
C {lab_pin.sym} 300 480 0 0 {name=l70 lab=c15b}
C {lab_pin.sym} 340 510 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 340 480 0 1 {name=l72 lab=vss}
T {eight ser_retime and four ser_mux2 pins, 108 fins of gate} 260 525 0 0 0.2 0.2 {}
C {pmos.sym} 640 480 0 0 {name=MPl15b flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 660 510 0 0 {name=l73 lab=l15b}
C {lab_pin.sym} 620 480 0 0 {name=l74 lab=c15}
C {lab_pin.sym} 660 450 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 660 480 0 1 {name=l76 lab=vdd}
T {eight ser_retime and four ser_mux2 pins, 108 fins of gate} 580 525 0 0 0.2 0.2 {}
C {nmos.sym} 960 480 0 0 {name=MNl15b flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 980 450 0 0 {name=l77 lab=l15b}
C {lab_pin.sym} 940 480 0 0 {name=l78 lab=c15}
C {lab_pin.sym} 980 510 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 980 480 0 1 {name=l80 lab=vss}
T {eight ser_retime and four ser_mux2 pins, 108 fins of gate} 900 525 0 0 0.2 0.2 {}
C {pmos.sym} 1280 480 0 0 {name=MPl15x flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1300 510 0 0 {name=l81 lab=l15}
C {lab_pin.sym} 1260 480 0 0 {name=l82 lab=l15b}
C {lab_pin.sym} 1300 450 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1300 480 0 1 {name=l84 lab=vdd}
T {cross-coupled pair aligns the complements} 1220 525 0 0 0.2 0.2 {}
C {nmos.sym} 1600 480 0 0 {name=MNl15x flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1620 450 0 0 {name=l85 lab=l15}
C {lab_pin.sym} 1580 480 0 0 {name=l86 lab=l15b}
C {lab_pin.sym} 1620 510 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 480 0 1 {name=l88 lab=vss}
T {cross-coupled pair aligns the complements} 1540 525 0 0 0.2 0.2 {}
C {pmos.sym} 1920 480 0 0 {name=MPl15bx flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1940 510 0 0 {name=l89 lab=l15b}
C {lab_pin.sym} 1900 480 0 0 {name=l90 lab=l15}
C {lab_pin.sym} 1940 450 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1940 480 0 1 {name=l92 lab=vdd}
T {cross-coupled pair aligns the complements} 1860 525 0 0 0.2 0.2 {}
C {nmos.sym} 2240 480 0 0 {name=MNl15bx flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2260 450 0 0 {name=l93 lab=l15b}
C {lab_pin.sym} 2220 480 0 0 {name=l94 lab=l15}
C {lab_pin.sym} 2260 510 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2260 480 0 1 {name=l96 lab=vss}
T {cross-coupled pair aligns the complements} 2180 525 0 0 0.2 0.2 {}
C {pmos.sym} 0 720 0 0 {name=MPrst_n flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 20 750 0 0 {name=l97 lab=rst_n}
C {lab_pin.sym} -20 720 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 20 690 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 720 0 1 {name=l100 lab=vdd}
T {reset is static} -60 765 0 0 0.2 0.2 {}
C {nmos.sym} 320 720 0 0 {name=MNrst_n flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 340 690 0 0 {name=l101 lab=rst_n}
C {lab_pin.sym} 300 720 0 0 {name=l102 lab=rst}
C {lab_pin.sym} 340 750 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 340 720 0 1 {name=l104 lab=vss}
T {reset is static} 260 765 0 0 0.2 0.2 {}
C {pmos.sym} 640 720 0 0 {name=MPlrst flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 660 750 0 0 {name=l105 lab=lrst}
C {lab_pin.sym} 620 720 0 0 {name=l106 lab=rst_n}
C {lab_pin.sym} 660 690 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 660 720 0 1 {name=l108 lab=vdd}
T {reset is static} 580 765 0 0 0.2 0.2 {}
C {nmos.sym} 960 720 0 0 {name=MNlrst flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 980 690 0 0 {name=l109 lab=lrst}
C {lab_pin.sym} 940 720 0 0 {name=l110 lab=rst_n}
C {lab_pin.sym} 980 750 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 980 720 0 1 {name=l112 lab=vss}
T {reset is static} 900 765 0 0 0.2 0.2 {}
