v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=clk}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=clkb}
C {opin.sym} -600 -280 0 0 {name=p4 lab=q}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {pmos.sym} 0 0 0 0 {name=MPmia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=mi_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {two fins, one gate load at 1.5 ghz} -60 45 0 0 0.2 0.2 {}
C {pmos.sym} 320 0 0 0 {name=MPmie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=m_x}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=mi_p}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {two fins, one gate load at 1.5 ghz} 260 45 0 0 0.2 0.2 {}
C {nmos.sym} 640 0 0 0 {name=MNmie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=m_x}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=mi_n}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {two fins, one gate load at 1.5 ghz} 580 45 0 0 0.2 0.2 {}
C {nmos.sym} 960 0 0 0 {name=MNmia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=mi_n}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=d}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {two fins, one gate load at 1.5 ghz} 900 45 0 0 0.2 0.2 {}
C {pmos.sym} 1280 0 0 0 {name=MPmo flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=mq}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=m_x}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {drives its own feedback and one next gate} 1220 45 0 0 0.2 0.2 {}
C {nmos.sym} 1600 0 0 0 {name=MNmo flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=mq}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=m_x}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {drives its own feedback and one next gate} 1540 45 0 0 0.2 0.2 {}
C {pmos.sym} 1920 0 0 0 {name=MPmfa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=mf_p}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=mq}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vdd}
T {clocked keeper only holds the node} 1860 45 0 0 0.2 0.2 {}
C {pmos.sym} 2240 0 0 0 {name=MPmfe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 2260 30 0 0 {name=l29 lab=m_x}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 2260 -30 0 0 {name=l31 lab=mf_p}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vdd}
T {clocked keeper only holds the node} 2180 45 0 0 0.2 0.2 {}
C {nmos.sym} 0 200 0 0 {name=MNmfe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=m_x}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=mf_n}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {clocked keeper only holds the node} -60 245 0 0 0.2 0.2 {}
C {nmos.sym} 320 200 0 0 {name=MNmfa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 340 170 0 0 {name=l37 lab=mf_n}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=mq}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=l40 lab=vss}
T {clocked keeper only holds the node} 260 245 0 0 0.2 0.2 {}
C {pmos.sym} 640 200 0 0 {name=MPsia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 660 230 0 0 {name=l41 lab=si_p}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=mq}
C {lab_pin.sym} 660 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 200 0 1 {name=l44 lab=vdd}
T {two fins, drives one mux input} 580 245 0 0 0.2 0.2 {}
C {pmos.sym} 960 200 0 0 {name=MPsie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 980 230 0 0 {name=l45 lab=s_x}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 980 170 0 0 {name=l47 lab=si_p}
C {lab_pin.sym} 980 200 0 1 {name=l48 lab=vdd}
T {two fins, drives one mux input} 900 245 0 0 0.2 0.2 {}
C {nmos.sym} 1280 200 0 0 {name=MNsie flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1300 170 0 0 {name=l49 lab=s_x}
C {lab_pin.sym} 1260 200 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=si_n}
C {lab_pin.sym} 1300 200 0 1 {name=l52 lab=vss}
T {two fins, drives one mux input} 1220 245 0 0 0.2 0.2 {}
C {nmos.sym} 1600 200 0 0 {name=MNsia flavour=rvt l=21n nfin=2 extra=""}
C {lab_pin.sym} 1620 170 0 0 {name=l53 lab=si_n}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=mq}
C {lab_pin.sym} 1620 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l56 lab=vss}
T {two fins, drives one mux input} 1540 245 0 0 0.2 0.2 {}
C {pmos.sym} 1920 200 0 0 {name=MPso flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 1940 230 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1900 200 0 0 {name=l58 lab=s_x}
C {lab_pin.sym} 1940 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1940 200 0 1 {name=l60 lab=vdd}
T {drives its own feedback and one next gate} 1860 245 0 0 0.2 0.2 {}
C {nmos.sym} 2240 200 0 0 {name=MNso flavour=rvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 2260 170 0 0 {name=l61 lab=q}
C {lab_pin.sym} 2220 200 0 0 {name=l62 lab=s_x}
C {lab_pin.sym} 2260 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2260 200 0 1 {name=l64 lab=vss}
T {drives its own feedback and one next gate} 2180 245 0 0 0.2 0.2 {}
C {pmos.sym} 0 400 0 0 {name=MPsfa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=sf_p}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=q}
C {lab_pin.sym} 20 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
T {clocked keeper only holds the node} -60 445 0 0 0.2 0.2 {}
C {pmos.sym} 320 400 0 0 {name=MPsfe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 340 430 0 0 {name=l69 lab=s_x}
C {lab_pin.sym} 300 400 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 340 370 0 0 {name=l71 lab=sf_p}
C {lab_pin.sym} 340 400 0 1 {name=l72 lab=vdd}
T {clocked keeper only holds the node} 260 445 0 0 0.2 0.2 {}
C {nmos.sym} 640 400 0 0 {name=MNsfe flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 660 370 0 0 {name=l73 lab=s_x}
C {lab_pin.sym} 620 400 0 0 {name=l74 lab=clkb}
C {lab_pin.sym} 660 430 0 0 {name=l75 lab=sf_n}
C {lab_pin.sym} 660 400 0 1 {name=l76 lab=vss}
T {clocked keeper only holds the node} 580 445 0 0 0.2 0.2 {}
C {nmos.sym} 960 400 0 0 {name=MNsfa flavour=rvt l=21n nfin=1 extra=""}
C {lab_pin.sym} 980 370 0 0 {name=l77 lab=sf_n}
C {lab_pin.sym} 940 400 0 0 {name=l78 lab=q}
C {lab_pin.sym} 980 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 980 400 0 1 {name=l80 lab=vss}
T {clocked keeper only holds the node} 900 445 0 0 0.2 0.2 {}
