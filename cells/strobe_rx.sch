v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=ref}
C {opin.sym} -300 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
C {pmos.sym} 0 0 0 0 {name=M1 flavour=rvt l=21n nfin=32 extra=""}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail always on with its gate at ground} 80 -10 0 0 0.2 0.2 {}
C {pmos.sym} 0 200 0 0 {name=M2 flavour=rvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=sense}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {input pair, pmos for the 0.12 v common mode, large to cut offset} 80 190 0 0 0.2 0.2 {}
C {pmos.sym} 0 400 0 0 {name=M3 flavour=rvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=refside}
C {lab_pin.sym} 20 370 0 0 {name=l10 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=ref}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {matches M2} 80 390 0 0 0.2 0.2 {}
C {nmos.sym} 0 600 0 0 {name=M4 flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=sense}
C {lab_pin.sym} 20 630 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=sense}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {diode load, sized with the pair for offset} 80 590 0 0 0.2 0.2 {}
C {nmos.sym} 0 800 0 0 {name=M5 flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=refside}
C {lab_pin.sym} 20 830 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=refside}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vss}
T {diode load} 80 790 0 0 0.2 0.2 {}
C {nmos.sym} 0 1000 0 0 {name=M6 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=sense}
C {lab_pin.sym} 20 1030 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l23 lab=refside}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
T {cross couple raises gain, kept below the diode to avoid hysteresis} 80 990 0 0 0.2 0.2 {}
C {nmos.sym} 0 1200 0 0 {name=M7 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 20 1170 0 0 {name=l25 lab=refside}
C {lab_pin.sym} 20 1230 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l27 lab=sense}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=vss}
T {cross couple} 80 1190 0 0 0.2 0.2 {}
C {nmos.sym} 0 1400 0 0 {name=M8 flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 20 1370 0 0 {name=l29 lab=amp}
C {lab_pin.sym} 20 1430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l31 lab=sense}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=vss}
T {pull-down mirror} 80 1390 0 0 0.2 0.2 {}
C {nmos.sym} 0 1600 0 0 {name=M9 flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 20 1570 0 0 {name=l33 lab=pullup}
C {lab_pin.sym} 20 1630 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l35 lab=refside}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=vss}
T {pull-up mirror input} 80 1590 0 0 0.2 0.2 {}
C {pmos.sym} 0 1800 0 0 {name=M10 flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 20 1830 0 0 {name=l37 lab=pullup}
C {lab_pin.sym} 20 1770 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l39 lab=pullup}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=vdd}
T {pull-up mirror diode} 80 1790 0 0 0.2 0.2 {}
C {pmos.sym} 400 0 0 0 {name=M11 flavour=rvt l=21n nfin=12 extra=""}
C {lab_pin.sym} 420 30 0 0 {name=l41 lab=amp}
C {lab_pin.sym} 420 -30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l43 lab=pullup}
C {lab_pin.sym} 420 0 0 1 {name=l44 lab=vdd}
T {pull-up mirror output} 480 -10 0 0 0.2 0.2 {}
C {pmos.sym} 400 200 0 0 {name=M12p flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 420 230 0 0 {name=l45 lab=mid}
C {lab_pin.sym} 420 170 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l47 lab=amp}
C {lab_pin.sym} 420 200 0 1 {name=l48 lab=vdd}
T {restores full swing} 480 190 0 0 0.2 0.2 {}
C {nmos.sym} 400 400 0 0 {name=M12n flavour=rvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 420 370 0 0 {name=l49 lab=mid}
C {lab_pin.sym} 420 430 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l51 lab=amp}
C {lab_pin.sym} 420 400 0 1 {name=l52 lab=vss}
T {restores full swing} 480 390 0 0 0.2 0.2 {}
C {pmos.sym} 400 600 0 0 {name=M13p flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 420 630 0 0 {name=l53 lab=out}
C {lab_pin.sym} 420 570 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=mid}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
T {drives the duty trim} 480 590 0 0 0.2 0.2 {}
C {nmos.sym} 400 800 0 0 {name=M13n flavour=rvt l=21n nfin=6 extra=""}
C {lab_pin.sym} 420 770 0 0 {name=l57 lab=out}
C {lab_pin.sym} 420 830 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l59 lab=mid}
C {lab_pin.sym} 420 800 0 1 {name=l60 lab=vss}
T {drives the duty trim} 480 790 0 0 0.2 0.2 {}
