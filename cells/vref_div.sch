v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -120 0 0 {name=p1 lab=ref}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{3400*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ref}
T {sets about 10 fj per bit} 40 -10 0 0 0.2 0.2 {}
C {res.sym} 0 200 0 0 {name=R2 value="\{750*rscale\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=vss}
T {ratio puts ref at mid-eye} 40 190 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=C1 value="\{1000f*cscale\}" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=vss}
T {holds kickback to a fraction of a mv} 40 390 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=C2 value="\{221f*cscale\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=ref}
T {keeps the ratio flat with frequency} 40 590 0 0 0.2 0.2 {}
