* clocked leaf whose switched node also drives a gate, so it is no switched capacitor
.subckt ring_clocked vdd vss ref out
NS1 hold ref vdd vdd pmos_lvt l=20n nfin=8
NS2 hold ref out vss nmos_lvt l=20n nfin=8
Ch hold vss {100f*cscale} m=1
NN1 out hold vss vss nmos_lvt l=20n nfin=4
.ends
