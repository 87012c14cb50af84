v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=sclk}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=sclkb}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=chop}
C {opin.sym} -300 -160 0 0 {name=p4 lab=up}
C {opin.sym} -300 -120 0 0 {name=p5 lab=dn}
C {iopin.sym} -300 -80 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p7 lab=vss}
C {pmos.sym} 0 0 0 0 {name=MCHp flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=chopb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=chop}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {chop complement for the input swap} 80 -10 0 0 0.2 0.2 {}
C {nmos.sym} 0 200 0 0 {name=MCHn flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=chopb}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=chop}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {pmos.sym} 0 400 0 0 {name=MT1ip flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=t1p}
C {lab_pin.sym} 20 370 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=sclk}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {input on the rail side, so either chop state loads the clock alike} 80 390 0 0 0.2 0.2 {}
C {pmos.sym} 0 600 0 0 {name=MT1ep flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 630 0 0 {name=l13 lab=x1n}
C {lab_pin.sym} 20 570 0 0 {name=l14 lab=t1p}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=chop}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vdd}
T {enable} 80 590 0 0 0.2 0.2 {}
C {nmos.sym} 0 800 0 0 {name=MT1en flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=x1n}
C {lab_pin.sym} 20 830 0 0 {name=l18 lab=t1n}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=chopb}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vss}
T {enable} 80 790 0 0 0.2 0.2 {}
C {nmos.sym} 0 1000 0 0 {name=MT1in flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=t1n}
C {lab_pin.sym} 20 1030 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l23 lab=sclk}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
T {input on the rail side} 80 990 0 0 0.2 0.2 {}
C {pmos.sym} 0 1200 0 0 {name=MT2ip flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 1230 0 0 {name=l25 lab=t2p}
C {lab_pin.sym} 20 1170 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l27 lab=sclkb}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=vdd}
T {input on the rail side, so either chop state loads the clock alike} 80 1190 0 0 0.2 0.2 {}
C {pmos.sym} 0 1400 0 0 {name=MT2ep flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 1430 0 0 {name=l29 lab=x1n}
C {lab_pin.sym} 20 1370 0 0 {name=l30 lab=t2p}
C {lab_pin.sym} -20 1400 0 0 {name=l31 lab=chopb}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=vdd}
T {enable} 80 1390 0 0 0.2 0.2 {}
C {nmos.sym} 0 1600 0 0 {name=MT2en flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 1570 0 0 {name=l33 lab=x1n}
C {lab_pin.sym} 20 1630 0 0 {name=l34 lab=t2n}
C {lab_pin.sym} -20 1600 0 0 {name=l35 lab=chop}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=vss}
T {enable} 80 1590 0 0 0.2 0.2 {}
C {nmos.sym} 0 1800 0 0 {name=MT2in flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 1770 0 0 {name=l37 lab=t2n}
C {lab_pin.sym} 20 1830 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l39 lab=sclkb}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=vss}
T {input on the rail side} 80 1790 0 0 0.2 0.2 {}
C {pmos.sym} 400 0 0 0 {name=MT3ip flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 420 30 0 0 {name=l41 lab=t3p}
C {lab_pin.sym} 420 -30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l43 lab=sclkb}
C {lab_pin.sym} 420 0 0 1 {name=l44 lab=vdd}
T {input on the rail side, so either chop state loads the clock alike} 480 -10 0 0 0.2 0.2 {}
C {pmos.sym} 400 200 0 0 {name=MT3ep flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 420 230 0 0 {name=l45 lab=x2n}
C {lab_pin.sym} 420 170 0 0 {name=l46 lab=t3p}
C {lab_pin.sym} 380 200 0 0 {name=l47 lab=chop}
C {lab_pin.sym} 420 200 0 1 {name=l48 lab=vdd}
T {enable} 480 190 0 0 0.2 0.2 {}
C {nmos.sym} 400 400 0 0 {name=MT3en flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 420 370 0 0 {name=l49 lab=x2n}
C {lab_pin.sym} 420 430 0 0 {name=l50 lab=t3n}
C {lab_pin.sym} 380 400 0 0 {name=l51 lab=chopb}
C {lab_pin.sym} 420 400 0 1 {name=l52 lab=vss}
T {enable} 480 390 0 0 0.2 0.2 {}
C {nmos.sym} 400 600 0 0 {name=MT3in flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=t3n}
C {lab_pin.sym} 420 630 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=sclkb}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vss}
T {input on the rail side} 480 590 0 0 0.2 0.2 {}
C {pmos.sym} 400 800 0 0 {name=MT4ip flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 420 830 0 0 {name=l57 lab=t4p}
C {lab_pin.sym} 420 770 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l59 lab=sclk}
C {lab_pin.sym} 420 800 0 1 {name=l60 lab=vdd}
T {input on the rail side, so either chop state loads the clock alike} 480 790 0 0 0.2 0.2 {}
C {pmos.sym} 400 1000 0 0 {name=MT4ep flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 420 1030 0 0 {name=l61 lab=x2n}
C {lab_pin.sym} 420 970 0 0 {name=l62 lab=t4p}
C {lab_pin.sym} 380 1000 0 0 {name=l63 lab=chopb}
C {lab_pin.sym} 420 1000 0 1 {name=l64 lab=vdd}
T {enable} 480 990 0 0 0.2 0.2 {}
C {nmos.sym} 400 1200 0 0 {name=MT4en flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 420 1170 0 0 {name=l65 lab=x2n}
C {lab_pin.sym} 420 1230 0 0 {name=l66 lab=t4n}
C {lab_pin.sym} 380 1200 0 0 {name=l67 lab=chop}
C {lab_pin.sym} 420 1200 0 1 {name=l68 lab=vss}
T {enable} 480 1190 0 0 0.2 0.2 {}
C {nmos.sym} 400 1400 0 0 {name=MT4in flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 420 1370 0 0 {name=l69 lab=t4n}
C {lab_pin.sym} 420 1430 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l71 lab=sclk}
C {lab_pin.sym} 420 1400 0 1 {name=l72 lab=vss}
T {input on the rail side} 480 1390 0 0 0.2 0.2 {}
C {pmos.sym} 400 1600 0 0 {name=MSXp flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 420 1630 0 0 {name=l73 lab=sx}
C {lab_pin.sym} 420 1570 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l75 lab=x1n}
C {lab_pin.sym} 420 1600 0 1 {name=l76 lab=vdd}
T {rising edge of the selected clock} 480 1590 0 0 0.2 0.2 {}
C {nmos.sym} 400 1800 0 0 {name=MSXn flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 420 1770 0 0 {name=l77 lab=sx}
C {lab_pin.sym} 420 1830 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 380 1800 0 0 {name=l79 lab=x1n}
C {lab_pin.sym} 420 1800 0 1 {name=l80 lab=vss}
C {pmos.sym} 800 0 0 0 {name=MSD1p flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 820 30 0 0 {name=l81 lab=sd1}
C {lab_pin.sym} 820 -30 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l83 lab=sx}
C {lab_pin.sym} 820 0 0 1 {name=l84 lab=vdd}
T {pulse width only} 880 -10 0 0 0.2 0.2 {}
C {nmos.sym} 800 200 0 0 {name=MSD1n flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 820 170 0 0 {name=l85 lab=sd1}
C {lab_pin.sym} 820 230 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l87 lab=sx}
C {lab_pin.sym} 820 200 0 1 {name=l88 lab=vss}
C {pmos.sym} 800 400 0 0 {name=MSD2p flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 820 430 0 0 {name=l89 lab=sd2}
C {lab_pin.sym} 820 370 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l91 lab=sd1}
C {lab_pin.sym} 820 400 0 1 {name=l92 lab=vdd}
C {nmos.sym} 800 600 0 0 {name=MSD2n flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 820 570 0 0 {name=l93 lab=sd2}
C {lab_pin.sym} 820 630 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l95 lab=sd1}
C {lab_pin.sym} 820 600 0 1 {name=l96 lab=vss}
C {pmos.sym} 800 800 0 0 {name=MSD3p flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 820 830 0 0 {name=l97 lab=sd3}
C {lab_pin.sym} 820 770 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l99 lab=sd2}
C {lab_pin.sym} 820 800 0 1 {name=l100 lab=vdd}
C {nmos.sym} 800 1000 0 0 {name=MSD3n flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 820 970 0 0 {name=l101 lab=sd3}
C {lab_pin.sym} 820 1030 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l103 lab=sd2}
C {lab_pin.sym} 820 1000 0 1 {name=l104 lab=vss}
C {pmos.sym} 800 1200 0 0 {name=MSAp flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 820 1230 0 0 {name=l105 lab=spn}
C {lab_pin.sym} 820 1170 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l107 lab=sx}
C {lab_pin.sym} 820 1200 0 1 {name=l108 lab=vdd}
T {nand, active-low pulse on the edge} 880 1190 0 0 0.2 0.2 {}
C {pmos.sym} 800 1400 0 0 {name=MSBp flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 820 1430 0 0 {name=l109 lab=spn}
C {lab_pin.sym} 820 1370 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l111 lab=sd3}
C {lab_pin.sym} 820 1400 0 1 {name=l112 lab=vdd}
C {nmos.sym} 800 1600 0 0 {name=MSAn flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 820 1570 0 0 {name=l113 lab=spn}
C {lab_pin.sym} 820 1630 0 0 {name=l114 lab=sm}
C {lab_pin.sym} 780 1600 0 0 {name=l115 lab=sx}
C {lab_pin.sym} 820 1600 0 1 {name=l116 lab=vss}
T {leading edge passes the device nearest the output} 880 1590 0 0 0.2 0.2 {}
C {nmos.sym} 800 1800 0 0 {name=MSBn flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 820 1770 0 0 {name=l117 lab=sm}
C {lab_pin.sym} 820 1830 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 780 1800 0 0 {name=l119 lab=sd3}
C {lab_pin.sym} 820 1800 0 1 {name=l120 lab=vss}
C {pmos.sym} 1200 0 0 0 {name=MSIp flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1220 30 0 0 {name=l121 lab=sp}
C {lab_pin.sym} 1220 -30 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l123 lab=spn}
C {lab_pin.sym} 1220 0 0 1 {name=l124 lab=vdd}
T {active-high pulse} 1280 -10 0 0 0.2 0.2 {}
C {nmos.sym} 1200 200 0 0 {name=MSIn flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1220 170 0 0 {name=l125 lab=sp}
C {lab_pin.sym} 1220 230 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l127 lab=spn}
C {lab_pin.sym} 1220 200 0 1 {name=l128 lab=vss}
C {pmos.sym} 1200 400 0 0 {name=MRXp flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1220 430 0 0 {name=l129 lab=rx}
C {lab_pin.sym} 1220 370 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l131 lab=x2n}
C {lab_pin.sym} 1220 400 0 1 {name=l132 lab=vdd}
T {rising edge of the selected clock} 1280 390 0 0 0.2 0.2 {}
C {nmos.sym} 1200 600 0 0 {name=MRXn flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1220 570 0 0 {name=l133 lab=rx}
C {lab_pin.sym} 1220 630 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l135 lab=x2n}
C {lab_pin.sym} 1220 600 0 1 {name=l136 lab=vss}
C {pmos.sym} 1200 800 0 0 {name=MRD1p flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1220 830 0 0 {name=l137 lab=rd1}
C {lab_pin.sym} 1220 770 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l139 lab=rx}
C {lab_pin.sym} 1220 800 0 1 {name=l140 lab=vdd}
T {pulse width only} 1280 790 0 0 0.2 0.2 {}
C {nmos.sym} 1200 1000 0 0 {name=MRD1n flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1220 970 0 0 {name=l141 lab=rd1}
C {lab_pin.sym} 1220 1030 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l143 lab=rx}
C {lab_pin.sym} 1220 1000 0 1 {name=l144 lab=vss}
C {pmos.sym} 1200 1200 0 0 {name=MRD2p flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1220 1230 0 0 {name=l145 lab=rd2}
C {lab_pin.sym} 1220 1170 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l147 lab=rd1}
C {lab_pin.sym} 1220 1200 0 1 {name=l148 lab=vdd}
C {nmos.sym} 1200 1400 0 0 {name=MRD2n flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1220 1370 0 0 {name=l149 lab=rd2}
C {lab_pin.sym} 1220 1430 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l151 lab=rd1}
C {lab_pin.sym} 1220 1400 0 1 {name=l152 lab=vss}
C {pmos.sym} 1200 1600 0 0 {name=MRD3p flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1220 1630 0 0 {name=l153 lab=rd3}
C {lab_pin.sym} 1220 1570 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l155 lab=rd2}
C {lab_pin.sym} 1220 1600 0 1 {name=l156 lab=vdd}
C {nmos.sym} 1200 1800 0 0 {name=MRD3n flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1220 1770 0 0 {name=l157 lab=rd3}
C {lab_pin.sym} 1220 1830 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l159 lab=rd2}
C {lab_pin.sym} 1220 1800 0 1 {name=l160 lab=vss}
C {pmos.sym} 1600 0 0 0 {name=MRAp flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1620 30 0 0 {name=l161 lab=rpn}
C {lab_pin.sym} 1620 -30 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l163 lab=rx}
C {lab_pin.sym} 1620 0 0 1 {name=l164 lab=vdd}
T {nand, active-low pulse on the edge} 1680 -10 0 0 0.2 0.2 {}
C {pmos.sym} 1600 200 0 0 {name=MRBp flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1620 230 0 0 {name=l165 lab=rpn}
C {lab_pin.sym} 1620 170 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l167 lab=rd3}
C {lab_pin.sym} 1620 200 0 1 {name=l168 lab=vdd}
C {nmos.sym} 1600 400 0 0 {name=MRAn flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1620 370 0 0 {name=l169 lab=rpn}
C {lab_pin.sym} 1620 430 0 0 {name=l170 lab=rm}
C {lab_pin.sym} 1580 400 0 0 {name=l171 lab=rx}
C {lab_pin.sym} 1620 400 0 1 {name=l172 lab=vss}
T {leading edge passes the device nearest the output} 1680 390 0 0 0.2 0.2 {}
C {nmos.sym} 1600 600 0 0 {name=MRBn flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1620 570 0 0 {name=l173 lab=rm}
C {lab_pin.sym} 1620 630 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l175 lab=rd3}
C {lab_pin.sym} 1620 600 0 1 {name=l176 lab=vss}
C {pmos.sym} 1600 800 0 0 {name=MRIp flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1620 830 0 0 {name=l177 lab=rp}
C {lab_pin.sym} 1620 770 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l179 lab=rpn}
C {lab_pin.sym} 1620 800 0 1 {name=l180 lab=vdd}
T {active-high pulse} 1680 790 0 0 0.2 0.2 {}
C {nmos.sym} 1600 1000 0 0 {name=MRIn flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1620 970 0 0 {name=l181 lab=rp}
C {lab_pin.sym} 1620 1030 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l183 lab=rpn}
C {lab_pin.sym} 1620 1000 0 1 {name=l184 lab=vss}
C {pmos.sym} 1600 1200 0 0 {name=MQSp flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 1620 1230 0 0 {name=l185 lab=q}
C {lab_pin.sym} 1620 1170 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l187 lab=spn}
C {lab_pin.sym} 1620 1200 0 1 {name=l188 lab=vdd}
T {set pulls q up and qb down at once} 1680 1190 0 0 0.2 0.2 {}
C {nmos.sym} 1600 1400 0 0 {name=MQSn flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 1620 1370 0 0 {name=l189 lab=qb}
C {lab_pin.sym} 1620 1430 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l191 lab=sp}
C {lab_pin.sym} 1620 1400 0 1 {name=l192 lab=vss}
C {pmos.sym} 1600 1600 0 0 {name=MQRp flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 1620 1630 0 0 {name=l193 lab=qb}
C {lab_pin.sym} 1620 1570 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 1580 1600 0 0 {name=l195 lab=rpn}
C {lab_pin.sym} 1620 1600 0 1 {name=l196 lab=vdd}
T {reset pulls qb up and q down at once} 1680 1590 0 0 0.2 0.2 {}
C {nmos.sym} 1600 1800 0 0 {name=MQRn flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 1620 1770 0 0 {name=l197 lab=q}
C {lab_pin.sym} 1620 1830 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l199 lab=rp}
C {lab_pin.sym} 1620 1800 0 1 {name=l200 lab=vss}
C {pmos.sym} 2000 0 0 0 {name=MK1p flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 2020 30 0 0 {name=l201 lab=q}
C {lab_pin.sym} 2020 -30 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l203 lab=qb}
C {lab_pin.sym} 2020 0 0 1 {name=l204 lab=vdd}
T {weak keeper between pulses} 2080 -10 0 0 0.2 0.2 {}
C {nmos.sym} 2000 200 0 0 {name=MK1n flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 2020 170 0 0 {name=l205 lab=q}
C {lab_pin.sym} 2020 230 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l207 lab=qb}
C {lab_pin.sym} 2020 200 0 1 {name=l208 lab=vss}
C {pmos.sym} 2000 400 0 0 {name=MK2p flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 2020 430 0 0 {name=l209 lab=qb}
C {lab_pin.sym} 2020 370 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l211 lab=q}
C {lab_pin.sym} 2020 400 0 1 {name=l212 lab=vdd}
C {nmos.sym} 2000 600 0 0 {name=MK2n flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 2020 570 0 0 {name=l213 lab=qb}
C {lab_pin.sym} 2020 630 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l215 lab=q}
C {lab_pin.sym} 2020 600 0 1 {name=l216 lab=vss}
C {pmos.sym} 2000 800 0 0 {name=MUp flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 2020 830 0 0 {name=l217 lab=up}
C {lab_pin.sym} 2020 770 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l219 lab=qb}
C {lab_pin.sym} 2020 800 0 1 {name=l220 lab=vdd}
T {drives the filter, high while q is} 2080 790 0 0 0.2 0.2 {}
C {nmos.sym} 2000 1000 0 0 {name=MUn flavour=rvt l=21n nfin=5 extra=""}
C {lab_pin.sym} 2020 970 0 0 {name=l221 lab=up}
C {lab_pin.sym} 2020 1030 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l223 lab=qb}
C {lab_pin.sym} 2020 1000 0 1 {name=l224 lab=vss}
C {pmos.sym} 2000 1200 0 0 {name=MDp flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 2020 1230 0 0 {name=l225 lab=dn}
C {lab_pin.sym} 2020 1170 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l227 lab=q}
C {lab_pin.sym} 2020 1200 0 1 {name=l228 lab=vdd}
T {drives the filter of the complement} 2080 1190 0 0 0.2 0.2 {}
C {nmos.sym} 2000 1400 0 0 {name=MDn flavour=rvt l=21n nfin=5 extra=""}
C {lab_pin.sym} 2020 1370 0 0 {name=l229 lab=dn}
C {lab_pin.sym} 2020 1430 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 1980 1400 0 0 {name=l231 lab=q}
C {lab_pin.sym} 2020 1400 0 1 {name=l232 lab=vss}
