v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -160 20 -160 {lab=vdd}
N 20 -160 20 -90 {lab=vdd}
N -100 160 20 160 {lab=vss}
N 20 160 20 90 {lab=vss}
N -100 0 -60 0 {lab=in}
N -60 0 -60 -60 {lab=in}
N -60 -60 -20 -60 {lab=in}
N -60 0 -60 60 {lab=in}
N -60 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=out}
N 20 0 20 30 {lab=out}
N 20 0 120 0 {lab=out}
C {iopin.sym} -100 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p3 lab=in}
C {opin.sym} 120 0 0 0 {name=p4 lab=out}
C {pfet.sym} 0 -60 0 0 {name=NP1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
T {high threshold, stays off at the top of the ring swing} 40 -100 0 0 0.15 0.15 {}
C {nfet.sym} 0 60 0 0 {name=NN1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
T {twice NP1 so the trip point sits near 0.25 V, below the ring rail} 40 80 0 0 0.15 0.15 {}
