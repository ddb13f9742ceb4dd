v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=in}
C {opin.sym} -200 120 0 0 {name=p4 lab=out}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {high threshold, stays off at the top of the ring swing} -20 45 0 0 0.15 0.15 {}
C {nfet.sym} 200 0 0 0 {name=NN1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {twice NP1 so the trip point sits near 0.25 V, below the ring rail} 180 45 0 0 0.15 0.15 {}
