* duty detector at one lane's slicer clock pins: phase detector, filters and a slicer as comparator

.subckt duty_det sclk sclkb chop cmpclk dec vdd vss
Xpd sclk sclkb chop up dn vdd vss duty_pd

* three poles on each side, so the 6 GHz ripple at the sampling instant stays under 0.3 ps
Rup1 up u1 {5k*rscale}
Cup1 u1 vss {40f*cscale}
Rup2 u1 u2 {15k*rscale}
Cup2 u2 vss {13f*cscale}
Rup3 u2 u3 {45k*rscale}
Cup3 u3 vss {4.5f*cscale}
Rdn1 dn n1 {5k*rscale}
Cdn1 n1 vss {40f*cscale}
Rdn2 n1 n2 {15k*rscale}
Cdn2 n2 vss {13f*cscale}
Rdn3 n2 n3 {45k*rscale}
Cdn3 n3 vss {4.5f*cscale}

* comparator with calibration off and trim code 0
Xcmp u3 n3 cmpclk vss vss vss vss vss vss vss dec decb vdd vss slicer

* wire load between leaves
Cw_up up 0 {wire_c*cscale}
Cw_dn dn 0 {wire_c*cscale}
Cw_decb decb 0 {wire_c*cscale}
.ends duty_det
