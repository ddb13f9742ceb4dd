* lf.sp with its third capacitor lost
.subckt lf vss in out
R1 in zero {27k*rscale} m=1
C1 zero vss {50p*cscale} m=1
C2 in vss {0.58p*cscale} m=1
R3 in out {80k*rscale} m=1
.ends
