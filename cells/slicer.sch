v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -1170 0 0 {name=p2 lab=ref}
C {ipin.sym} -600 -1140 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -1110 0 0 {name=p4 lab=cal}
C {ipin.sym} -600 -1080 0 0 {name=p5 lab=t0}
C {ipin.sym} -600 -1050 0 0 {name=p6 lab=t1}
C {ipin.sym} -600 -1020 0 0 {name=p7 lab=t2}
C {ipin.sym} -600 -990 0 0 {name=p8 lab=t3}
C {ipin.sym} -600 -960 0 0 {name=p9 lab=t4}
C {ipin.sym} -600 -930 0 0 {name=p10 lab=t5}
C {opin.sym} 2200 -900 0 0 {name=p11 lab=q}
C {opin.sym} 2200 -870 0 0 {name=p12 lab=qb}
C {iopin.sym} 2200 -840 0 0 {name=p13 lab=vdd}
C {iopin.sym} 2200 -810 0 0 {name=p14 lab=vss}
C {pmos.sym} 0 -800 0 0 {name=MPclk flavour=lvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 20 -770 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -830 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=vdd}
T {drives the tail and four resets in one edge} -60 -760 0 0 0.2 0.2 {}
C {nmos.sym} 0 -580 0 0 {name=MNclk flavour=lvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 20 -610 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} -20 -580 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -550 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -580 0 1 {name=l8 lab=vss}
T {drives the tail and four resets in one edge} -60 -540 0 0 0.2 0.2 {}
C {pmos.sym} 300 -800 0 0 {name=MPcal flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 320 -770 0 0 {name=l9 lab=calb}
C {lab_pin.sym} 280 -800 0 0 {name=l10 lab=cal}
C {lab_pin.sym} 320 -830 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -800 0 1 {name=l12 lab=vdd}
T {static, minimum size} 240 -760 0 0 0.2 0.2 {}
C {nmos.sym} 300 -580 0 0 {name=MNcal flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 320 -610 0 0 {name=l13 lab=calb}
C {lab_pin.sym} 280 -580 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 320 -550 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -580 0 1 {name=l16 lab=vss}
T {static, minimum size} 240 -540 0 0 0.2 0.2 {}
C {nmos.sym} 600 -800 0 0 {name=MSin flavour=lvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 620 -830 0 0 {name=l17 lab=in}
C {lab_pin.sym} 580 -800 0 0 {name=l18 lab=calb}
C {lab_pin.sym} 620 -770 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 620 -800 0 1 {name=l20 lab=vss}
T {low resistance at the input common mode} 540 -760 0 0 0.2 0.2 {}
C {nmos.sym} 600 -580 0 0 {name=MScal flavour=lvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 620 -610 0 0 {name=l21 lab=ref}
C {lab_pin.sym} 580 -580 0 0 {name=l22 lab=cal}
C {lab_pin.sym} 620 -550 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 620 -580 0 1 {name=l24 lab=vss}
T {matches the input switch} 540 -540 0 0 0.2 0.2 {}
C {nmos.sym} 900 -800 0 0 {name=MSref flavour=lvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 920 -830 0 0 {name=l25 lab=ref}
C {lab_pin.sym} 880 -800 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 920 -770 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 920 -800 0 1 {name=l28 lab=vss}
T {always on, balances the input switch} 840 -760 0 0 0.2 0.2 {}
C {nmos.sym} 900 -580 0 0 {name=MSdum flavour=lvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 920 -610 0 0 {name=l29 lab=ref}
C {lab_pin.sym} 880 -580 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 920 -550 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 920 -580 0 1 {name=l32 lab=vss}
T {always off, balances the cal switch} 840 -540 0 0 0.2 0.2 {}
C {pmos.sym} 0 -200 0 0 {name=MPtail flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 20 -170 0 0 {name=l33 lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 20 -230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l36 lab=vdd}
T {integration speed at the slow corner} -60 -160 0 0 0.2 0.2 {}
C {pmos.sym} -150 50 0 0 {name=MPin flavour=rvt l=21n nfin=10 extra=""}
C {lab_pin.sym} -130 80 0 0 {name=l37 lab=xa}
C {lab_pin.sym} -170 50 0 0 {name=l38 lab=inp}
C {lab_pin.sym} -130 20 0 0 {name=l39 lab=tail}
C {lab_pin.sym} -130 50 0 1 {name=l40 lab=vdd}
T {integration speed at the slow corner} -210 90 0 0 0.2 0.2 {}
C {pmos.sym} 150 50 0 0 {name=MPref flavour=rvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 170 80 0 0 {name=l41 lab=xb}
C {lab_pin.sym} 130 50 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 170 20 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 170 50 0 1 {name=l44 lab=vdd}
T {integration speed at the slow corner} 90 90 0 0 0.2 0.2 {}
C {pmos.sym} -150 300 0 0 {name=MPa flavour=slvt l=21n nfin=8 extra=""}
C {lab_pin.sym} -130 330 0 0 {name=l45 lab=oa}
C {lab_pin.sym} -170 300 0 0 {name=l46 lab=ob}
C {lab_pin.sym} -130 270 0 0 {name=l47 lab=xa}
C {lab_pin.sym} -130 300 0 1 {name=l48 lab=vdd}
T {regeneration with the nmos pair} -210 340 0 0 0.2 0.2 {}
C {pmos.sym} 150 300 0 0 {name=MPb flavour=slvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 170 330 0 0 {name=l49 lab=ob}
C {lab_pin.sym} 130 300 0 0 {name=l50 lab=oa}
C {lab_pin.sym} 170 270 0 0 {name=l51 lab=xb}
C {lab_pin.sym} 170 300 0 1 {name=l52 lab=vdd}
T {regeneration with the nmos pair} 90 340 0 0 0.2 0.2 {}
C {nmos.sym} -150 550 0 0 {name=MNa flavour=slvt l=21n nfin=6 extra=""}
C {lab_pin.sym} -130 520 0 0 {name=l53 lab=oa}
C {lab_pin.sym} -170 550 0 0 {name=l54 lab=ob}
C {lab_pin.sym} -130 580 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -130 550 0 1 {name=l56 lab=vss}
T {regeneration with the pmos pair} -210 590 0 0 0.2 0.2 {}
C {nmos.sym} 150 550 0 0 {name=MNb flavour=slvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 170 520 0 0 {name=l57 lab=ob}
C {lab_pin.sym} 130 550 0 0 {name=l58 lab=oa}
C {lab_pin.sym} 170 580 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 170 550 0 1 {name=l60 lab=vss}
T {regeneration with the pmos pair} 90 590 0 0 0.2 0.2 {}
C {nmos.sym} -450 550 0 0 {name=MRoa flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} -430 520 0 0 {name=l61 lab=oa}
C {lab_pin.sym} -470 550 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} -430 580 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -430 550 0 1 {name=l64 lab=vss}
T {clears the output within the reset half} -510 590 0 0 0.2 0.2 {}
C {nmos.sym} 450 550 0 0 {name=MRob flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 470 520 0 0 {name=l65 lab=ob}
C {lab_pin.sym} 430 550 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 470 580 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 470 550 0 1 {name=l68 lab=vss}
T {clears the output within the reset half} 390 590 0 0 0.2 0.2 {}
C {nmos.sym} -450 300 0 0 {name=MRxa flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} -430 270 0 0 {name=l69 lab=xa}
C {lab_pin.sym} -470 300 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} -430 330 0 0 {name=l71 lab=vss}
C {lab_pin.sym} -430 300 0 1 {name=l72 lab=vss}
T {clears the integrating node} -510 340 0 0 0.2 0.2 {}
C {nmos.sym} 450 300 0 0 {name=MRxb flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 470 270 0 0 {name=l73 lab=xb}
C {lab_pin.sym} 430 300 0 0 {name=l74 lab=clkb}
C {lab_pin.sym} 470 330 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 470 300 0 1 {name=l76 lab=vss}
T {clears the integrating node} 390 340 0 0 0.2 0.2 {}
C {pmos.sym} 800 0 0 0 {name=MCb0 flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 820 30 0 0 {name=l77 lab=t0}
C {lab_pin.sym} 780 0 0 0 {name=l78 lab=xb}
C {lab_pin.sym} 820 -30 0 0 {name=l79 lab=t0}
C {lab_pin.sym} 820 0 0 1 {name=l80 lab=vdd}
T {weight 1} 740 40 0 0 0.2 0.2 {}
C {pmos.sym} 800 300 0 0 {name=MCa0 flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 820 330 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l82 lab=xa}
C {lab_pin.sym} 820 270 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l84 lab=vdd}
T {matches weight 1} 740 340 0 0 0.2 0.2 {}
C {pmos.sym} 1100 0 0 0 {name=MCb1 flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1120 30 0 0 {name=l85 lab=t1}
C {lab_pin.sym} 1080 0 0 0 {name=l86 lab=xb}
C {lab_pin.sym} 1120 -30 0 0 {name=l87 lab=t1}
C {lab_pin.sym} 1120 0 0 1 {name=l88 lab=vdd}
T {weight 2} 1040 40 0 0 0.2 0.2 {}
C {pmos.sym} 1100 300 0 0 {name=MCa1 flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1120 330 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1080 300 0 0 {name=l90 lab=xa}
C {lab_pin.sym} 1120 270 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l92 lab=vdd}
T {matches weight 2} 1040 340 0 0 0.2 0.2 {}
C {pmos.sym} 1400 0 0 0 {name=MCb2 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1420 30 0 0 {name=l93 lab=t2}
C {lab_pin.sym} 1380 0 0 0 {name=l94 lab=xb}
C {lab_pin.sym} 1420 -30 0 0 {name=l95 lab=t2}
C {lab_pin.sym} 1420 0 0 1 {name=l96 lab=vdd}
T {weight 4} 1340 40 0 0 0.2 0.2 {}
C {pmos.sym} 1400 300 0 0 {name=MCa2 flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1420 330 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l98 lab=xa}
C {lab_pin.sym} 1420 270 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l100 lab=vdd}
T {matches weight 4} 1340 340 0 0 0.2 0.2 {}
C {pmos.sym} 1700 0 0 0 {name=MCb3 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 1720 30 0 0 {name=l101 lab=t3}
C {lab_pin.sym} 1680 0 0 0 {name=l102 lab=xb}
C {lab_pin.sym} 1720 -30 0 0 {name=l103 lab=t3}
C {lab_pin.sym} 1720 0 0 1 {name=l104 lab=vdd}
T {weight 8} 1640 40 0 0 0.2 0.2 {}
C {pmos.sym} 1700 300 0 0 {name=MCa3 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 1720 330 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1680 300 0 0 {name=l106 lab=xa}
C {lab_pin.sym} 1720 270 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l108 lab=vdd}
T {matches weight 8} 1640 340 0 0 0.2 0.2 {}
C {pmos.sym} 2000 0 0 0 {name=MCb4 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 2020 30 0 0 {name=l109 lab=t4}
C {lab_pin.sym} 1980 0 0 0 {name=l110 lab=xb}
C {lab_pin.sym} 2020 -30 0 0 {name=l111 lab=t4}
C {lab_pin.sym} 2020 0 0 1 {name=l112 lab=vdd}
T {weight 16} 1940 40 0 0 0.2 0.2 {}
C {pmos.sym} 2000 300 0 0 {name=MCa4 flavour=rvt l=21n nfin=16 extra=""}
C {lab_pin.sym} 2020 330 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=l114 lab=xa}
C {lab_pin.sym} 2020 270 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l116 lab=vdd}
T {matches weight 16} 1940 340 0 0 0.2 0.2 {}
C {pmos.sym} 2300 0 0 0 {name=MCb5 flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 2320 30 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2280 0 0 0 {name=l118 lab=xb}
C {lab_pin.sym} 2320 -30 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l120 lab=vdd}
T {matches the sign bit} 2240 40 0 0 0.2 0.2 {}
C {pmos.sym} 2300 300 0 0 {name=MCa5 flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 2320 330 0 0 {name=l121 lab=t5}
C {lab_pin.sym} 2280 300 0 0 {name=l122 lab=xa}
C {lab_pin.sym} 2320 270 0 0 {name=l123 lab=t5}
C {lab_pin.sym} 2320 300 0 1 {name=l124 lab=vdd}
T {sign bit, weight 32} 2240 340 0 0 0.2 0.2 {}
C {pmos.sym} 0 900 0 0 {name=MPsb flavour=lvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 20 930 0 0 {name=l125 lab=sn}
C {lab_pin.sym} -20 900 0 0 {name=l126 lab=ob}
C {lab_pin.sym} 20 870 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l128 lab=vdd}
T {small load on the strongarm output} -60 940 0 0 0.2 0.2 {}
C {nmos.sym} 0 1120 0 0 {name=MNsb flavour=lvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 20 1090 0 0 {name=l129 lab=sn}
C {lab_pin.sym} -20 1120 0 0 {name=l130 lab=ob}
C {lab_pin.sym} 20 1150 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l132 lab=vss}
T {small load on the strongarm output} -60 1160 0 0 0.2 0.2 {}
C {pmos.sym} 300 900 0 0 {name=MPra flavour=lvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 320 930 0 0 {name=l133 lab=rn}
C {lab_pin.sym} 280 900 0 0 {name=l134 lab=oa}
C {lab_pin.sym} 320 870 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 320 900 0 1 {name=l136 lab=vdd}
T {small load on the strongarm output} 240 940 0 0 0.2 0.2 {}
C {nmos.sym} 300 1120 0 0 {name=MNra flavour=lvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 320 1090 0 0 {name=l137 lab=rn}
C {lab_pin.sym} 280 1120 0 0 {name=l138 lab=oa}
C {lab_pin.sym} 320 1150 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 320 1120 0 1 {name=l140 lab=vss}
T {small load on the strongarm output} 240 1160 0 0 0.2 0.2 {}
C {pmos.sym} 700 900 0 0 {name=MPqs flavour=lvt l=21n nfin=5 extra=""}
C {lab_pin.sym} 720 930 0 0 {name=l141 lab=q}
C {lab_pin.sym} 680 900 0 0 {name=l142 lab=sn}
C {lab_pin.sym} 720 870 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 720 900 0 1 {name=l144 lab=vdd}
T {drives the demux input} 640 940 0 0 0.2 0.2 {}
C {nmos.sym} 700 1120 0 0 {name=MNqr flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 720 1090 0 0 {name=l145 lab=q}
C {lab_pin.sym} 680 1120 0 0 {name=l146 lab=oa}
C {lab_pin.sym} 720 1150 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 720 1120 0 1 {name=l148 lab=vss}
T {drives the demux input, off below mid-swing} 640 1160 0 0 0.2 0.2 {}
C {pmos.sym} 1000 900 0 0 {name=MPqbr flavour=lvt l=21n nfin=5 extra=""}
C {lab_pin.sym} 1020 930 0 0 {name=l149 lab=qb}
C {lab_pin.sym} 980 900 0 0 {name=l150 lab=rn}
C {lab_pin.sym} 1020 870 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1020 900 0 1 {name=l152 lab=vdd}
T {drives the demux input} 940 940 0 0 0.2 0.2 {}
C {nmos.sym} 1000 1120 0 0 {name=MNqbs flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 1020 1090 0 0 {name=l153 lab=qb}
C {lab_pin.sym} 980 1120 0 0 {name=l154 lab=ob}
C {lab_pin.sym} 1020 1150 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1020 1120 0 1 {name=l156 lab=vss}
T {drives the demux input, off below mid-swing} 940 1160 0 0 0.2 0.2 {}
C {pmos.sym} 1400 900 0 0 {name=MPkq flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1420 930 0 0 {name=l157 lab=q}
C {lab_pin.sym} 1380 900 0 0 {name=l158 lab=qb}
C {lab_pin.sym} 1420 870 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1420 900 0 1 {name=l160 lab=vdd}
T {keeper, overdriven by the drivers} 1340 940 0 0 0.2 0.2 {}
C {nmos.sym} 1400 1120 0 0 {name=MNkq flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1420 1090 0 0 {name=l161 lab=q}
C {lab_pin.sym} 1380 1120 0 0 {name=l162 lab=qb}
C {lab_pin.sym} 1420 1150 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1420 1120 0 1 {name=l164 lab=vss}
T {keeper, overdriven by the drivers} 1340 1160 0 0 0.2 0.2 {}
C {pmos.sym} 1700 900 0 0 {name=MPkqb flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1720 930 0 0 {name=l165 lab=qb}
C {lab_pin.sym} 1680 900 0 0 {name=l166 lab=q}
C {lab_pin.sym} 1720 870 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1720 900 0 1 {name=l168 lab=vdd}
T {keeper, overdriven by the drivers} 1640 940 0 0 0.2 0.2 {}
C {nmos.sym} 1700 1120 0 0 {name=MNkqb flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1720 1090 0 0 {name=l169 lab=qb}
C {lab_pin.sym} 1680 1120 0 0 {name=l170 lab=q}
C {lab_pin.sym} 1720 1150 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1720 1120 0 1 {name=l172 lab=vss}
T {keeper, overdriven by the drivers} 1640 1160 0 0 0.2 0.2 {}
