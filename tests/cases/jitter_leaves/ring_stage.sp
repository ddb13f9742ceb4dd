* ring_stage with its pull-down moved off the output
.subckt ring_stage vr vss in en out sel0 sel1 sel2 sel3
NP1 out in vr vr pmos_slvt l=20n nfin=400
NN1 mid in vss vss nmos_slvt l=20n nfin=800
.ends
