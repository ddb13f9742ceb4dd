v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -80 -180 -80 {lab=a}
N -180 -80 180 -80 {lab=a}
N -180 -80 -180 -30 {lab=a}
N 180 -80 180 -30 {lab=a}
N -180 30 -180 80 {lab=y}
N -180 80 180 80 {lab=y}
N 180 30 180 80 {lab=y}
N 180 80 300 80 {lab=y}
N -300 0 -220 0 {lab=en}
N 220 0 300 0 {lab=enb}
N -180 0 -60 0 {lab=vss}
N 60 0 180 0 {lab=vdd}
C {iopin.sym} 60 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -60 0 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=a}
C {ipin.sym} -300 0 0 0 {name=p4 lab=en}
C {ipin.sym} 300 0 2 0 {name=p5 lab=enb}
C {opin.sym} 300 80 0 0 {name=p6 lab=y}
C {nfet.sym} -200 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=\{wn\}}
T {fins per instance (wn)} -330 40 0 0 0.15 0.15 {}
C {pfet.sym} 200 0 0 1 {name=N2 model=pmos_lvt l=20n nfin=\{wp\}}
T {fins per instance (wp)} 200 40 0 0 0.15 0.15 {}
