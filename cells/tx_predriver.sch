v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {opin.sym} -600 -360 0 0 {name=p2 lab=up}
C {opin.sym} -600 -320 0 0 {name=p3 lab=dn}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vss}
C {pmos.sym} 0 0 0 0 {name=MP1 flavour=rvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=in_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {fanout of about seven into both branches} -60 45 0 0 0.2 0.2 {}
C {nmos.sym} 320 0 0 0 {name=MN1 flavour=rvt l=21n nfin=10 extra=""}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=in_n}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {fanout of about seven into both branches} 260 45 0 0 0.2 0.2 {}
C {pmos.sym} 640 0 0 0 {name=MP2 flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=up}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {pull-up gate of 32 ff within 20 ps at ss} 580 45 0 0 0.2 0.2 {}
C {nmos.sym} 960 0 0 0 {name=MN2 flavour=rvt l=21n nfin=64 extra=""}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=up}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {pull-up gate of 32 ff within 20 ps at ss} 900 45 0 0 0.2 0.2 {}
C {pmos.sym} 1280 0 0 0 {name=MP3 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=dn_p}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=in_n}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {one stage more on dn matches the heavier up stage} 1220 45 0 0 0.2 0.2 {}
C {nmos.sym} 1600 0 0 0 {name=MN3 flavour=rvt l=21n nfin=8 extra=""}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=dn_p}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=in_n}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {one stage more on dn matches the heavier up stage} 1540 45 0 0 0.2 0.2 {}
C {pmos.sym} 1920 0 0 0 {name=MP4 flavour=rvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=dn}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=dn_p}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vdd}
T {pull-down gate of 6 ff} 1860 45 0 0 0.2 0.2 {}
C {nmos.sym} 2240 0 0 0 {name=MN4 flavour=rvt l=21n nfin=24 extra=""}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=dn_p}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vss}
T {pull-down gate of 6 ff} 2180 45 0 0 0.2 0.2 {}
