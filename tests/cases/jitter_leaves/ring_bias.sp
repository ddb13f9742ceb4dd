* ring_bias with one capacitor switched between vdd and the diode
.subckt ring_bias vdd vss ref nbias
NSa cb ref vdd vdd pmos_lvt l=20n nfin=8
NSb cb ref nraw vss nmos_lvt l=20n nfin=8
Cb cb vss {195f*cscale} m=1
NN0 nraw nraw vss vss nmos_slvt l=40n nfin=64
Rf nbias nraw {5k*rscale} m=1
Cnb nbias vss {20p*cscale} m=1
cwire_cb cb 0 {0.15f*wires}
cwire_nraw nraw 0 {0.15f*wires}
.ends
