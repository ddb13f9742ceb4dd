* ring_gm with two degeneration capacitors, each switched by ref and refb
.subckt ring_gm vdd vss ref vctrl nbias ptune
xinv vdd vss ref refb inv wn=2 wp=2
NN1 ptune vctrl ns vss nmos_slvt l=40n nfin=16
Chn ns vss {200f*cscale} m=1
NS1 ns ref cn vss nmos_lvt l=20n nfin=16
NS2 cn refb vss vss nmos_lvt l=20n nfin=16
Cdn cn vss {420f*cscale} m=1
NP2 ndiode vctrl ps vddp pmos_slvt l=40n nfin=16
NS3 ps refb cp vddp pmos_lvt l=20n nfin=16
NS4 cp ref vddp vddp pmos_lvt l=20n nfin=16
Cdp vddp cp {420f*cscale} m=1
NP1 ptune ptune vdd vdd pmos_slvt l=80n nfin=96
.ends
