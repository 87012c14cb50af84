v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=dn}
C {opin.sym} -600 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vss}
C {nmos.sym} 0 0 0 0 {name=MNu flavour=slvt l=21n nfin=640 extra=""}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {source follower, 4.2 ma into 84 ohm at ss} -60 45 0 0 0.2 0.2 {}
C {nmos.sym} 320 0 0 0 {name=MNd flavour=lvt l=21n nfin=110 extra=""}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {about 50 ohm on at tt} 260 45 0 0 0.2 0.2 {}
