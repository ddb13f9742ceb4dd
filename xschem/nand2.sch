v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 -130 -40 -90 {lab=vdd}
N -40 -110 60 -110 {lab=vdd}
N 60 -110 60 -90 {lab=vdd}
N 60 -110 80 -110 {lab=vdd}
N -40 -60 -20 -60 {lab=vdd}
N -20 -110 -20 -60 {lab=vdd}
N 60 -60 80 -60 {lab=vdd}
N 80 -110 80 -60 {lab=vdd}
N -40 -30 60 -30 {lab=y}
N 60 -30 60 -10 {lab=y}
N 60 -20 140 -20 {lab=y}
N 60 50 60 70 {lab=stack}
N 60 130 60 170 {lab=vss}
N 60 150 80 150 {lab=vss}
N 60 20 80 20 {lab=vss}
N 80 20 80 150 {lab=vss}
N 60 100 80 100 {lab=vss}
N -140 20 20 20 {lab=a}
N -80 -60 -80 20 {lab=a}
N -140 100 20 100 {lab=b}
N 20 -60 0 -60 {lab=b}
N 0 -60 0 100 {lab=b}
C {iopin.sym} -40 -130 3 0 {name=p1 lab=vdd}
C {iopin.sym} 60 170 1 0 {name=p2 lab=vss}
C {ipin.sym} -140 20 0 0 {name=p3 lab=a}
C {ipin.sym} -140 100 0 0 {name=p4 lab=b}
C {opin.sym} 140 -20 0 0 {name=p5 lab=y}
C {pfet.sym} -60 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=\{wp\}}
C {pfet.sym} 40 -60 0 0 {name=N2 model=pmos_lvt l=20n nfin=\{wp\}}
C {nfet.sym} 40 20 0 0 {name=N3 model=nmos_lvt l=20n nfin=\{wn\}}
C {nfet.sym} 40 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=\{wn\}}
T {a sits next to the output} 100 10 0 0 0.15 0.15 {}
