v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -10 20 10 {lab=y}
N 20 0 80 0 {lab=y}
N -20 -40 -20 40 {lab=a}
N -80 0 -20 0 {lab=a}
N 20 -100 20 -70 {lab=vdd}
N 20 -40 50 -40 {lab=vdd}
N 50 -85 50 -40 {lab=vdd}
N 20 -85 50 -85 {lab=vdd}
N 20 70 20 100 {lab=vss}
N 20 40 50 40 {lab=vss}
N 50 40 50 85 {lab=vss}
N 20 85 50 85 {lab=vss}
C {iopin.sym} 20 -100 3 0 {name=p1 lab=vdd}
C {iopin.sym} 20 100 1 0 {name=p2 lab=vss}
C {ipin.sym} -80 0 0 0 {name=p3 lab=a}
C {opin.sym} 80 0 0 0 {name=p4 lab=y}
C {pfet.sym} 0 -40 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 0 40 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
T {two fins drive one
control gate group} 115 -50 0 0 0.15 0.15 {}
T {matched to the pull-up} 115 30 0 0 0.15 0.15 {}
