v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -200 0 0 {name=p2 lab=clkb}
C {opin.sym} -300 -160 0 0 {name=p3 lab=sclk}
C {opin.sym} -300 -120 0 0 {name=p4 lab=sclkb}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p6 lab=vss}
C {pmos.sym} 0 0 0 0 {name=Ma1p flavour=slvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ma}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {small, eight lanes hang on the spine} 80 -10 0 0 0.2 0.2 {}
C {nmos.sym} 0 200 0 0 {name=Ma1n flavour=slvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=ma}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {small, eight lanes hang on the spine} 80 190 0 0 0.2 0.2 {}
C {pmos.sym} 0 400 0 0 {name=Ma2p flavour=slvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=sclk}
C {lab_pin.sym} 20 370 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=ma}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {two slicer clock pins and the detector} 80 390 0 0 0.2 0.2 {}
C {nmos.sym} 0 600 0 0 {name=Ma2n flavour=slvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=sclk}
C {lab_pin.sym} 20 630 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=ma}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {two slicer clock pins and the detector} 80 590 0 0 0.2 0.2 {}
C {pmos.sym} 0 800 0 0 {name=Mb1p flavour=slvt l=21n nfin=4 extra=""}
C {lab_pin.sym} 20 830 0 0 {name=l17 lab=mb}
C {lab_pin.sym} 20 770 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=clkb}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vdd}
T {small, eight lanes hang on the spine} 80 790 0 0 0.2 0.2 {}
C {nmos.sym} 0 1000 0 0 {name=Mb1n flavour=slvt l=21n nfin=3 extra=""}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=mb}
C {lab_pin.sym} 20 1030 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l23 lab=clkb}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
T {small, eight lanes hang on the spine} 80 990 0 0 0.2 0.2 {}
C {pmos.sym} 0 1200 0 0 {name=Mb2p flavour=slvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 20 1230 0 0 {name=l25 lab=sclkb}
C {lab_pin.sym} 20 1170 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l27 lab=mb}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=vdd}
T {two slicer clock pins and the detector} 80 1190 0 0 0.2 0.2 {}
C {nmos.sym} 0 1400 0 0 {name=Mb2n flavour=slvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 20 1370 0 0 {name=l29 lab=sclkb}
C {lab_pin.sym} 20 1430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l31 lab=mb}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=vss}
T {two slicer clock pins and the detector} 80 1390 0 0 0.2 0.2 {}
