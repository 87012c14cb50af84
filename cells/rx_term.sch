v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -80 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -40 0 0 {name=p2 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{51*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {matched to the 50 ohm line, centred in the spread} 40 -10 0 0 0.2 0.2 {}
