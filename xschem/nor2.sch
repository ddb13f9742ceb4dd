v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 -190 60 -170 {lab=vdd}
N 60 -180 80 -180 {lab=vdd}
N 80 -180 80 -140 {lab=vdd}
N 60 -140 80 -140 {lab=vdd}
N 80 -140 80 -60 {lab=vdd}
N 60 -60 80 -60 {lab=vdd}
N 60 -110 60 -90 {lab=stack}
N 60 -30 60 10 {lab=y}
N -40 10 60 10 {lab=y}
N 60 -10 140 -10 {lab=y}
N -40 70 -40 110 {lab=vss}
N -40 90 80 90 {lab=vss}
N 60 70 60 90 {lab=vss}
N -40 40 -20 40 {lab=vss}
N -20 40 -20 90 {lab=vss}
N 60 40 80 40 {lab=vss}
N 80 40 80 90 {lab=vss}
N -140 -140 20 -140 {lab=a}
N -80 -140 -80 40 {lab=a}
N -140 -60 20 -60 {lab=b}
N 0 -60 0 40 {lab=b}
N 0 40 20 40 {lab=b}
C {iopin.sym} 60 -190 3 0 {name=p1 lab=vdd}
C {iopin.sym} -40 110 1 0 {name=p2 lab=vss}
C {ipin.sym} -140 -140 0 0 {name=p3 lab=a}
C {ipin.sym} -140 -60 0 0 {name=p4 lab=b}
C {opin.sym} 140 -10 0 0 {name=p5 lab=y}
C {pfet.sym} 40 -140 0 0 {name=N1 model=pmos_lvt l=20n nfin=\{wp\}}
C {pfet.sym} 40 -60 0 0 {name=N2 model=pmos_lvt l=20n nfin=\{wp\}}
C {nfet.sym} -60 40 0 0 {name=N3 model=nmos_lvt l=20n nfin=\{wn\}}
C {nfet.sym} 40 40 0 0 {name=N4 model=nmos_lvt l=20n nfin=\{wn\}}
T {b sits next to the output} 100 -80 0 0 0.15 0.15 {}
