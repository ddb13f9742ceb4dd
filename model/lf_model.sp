* Third-order loop filter
.subckt lf_model vss in out
R1 in zero {27k*rscale}
C1 zero vss {50p*cscale}
C2 in vss {0.6p*cscale}
R3 in out {36.6k*rscale}
C3 out vss {0.5p*cscale}
.ends lf_model
