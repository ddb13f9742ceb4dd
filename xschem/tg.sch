v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -60 -20 -30 {lab=a}
N 40 -60 40 -30 {lab=a}
N -20 -60 40 -60 {lab=a}
N 10 -100 10 -60 {lab=a}
N -20 30 -20 60 {lab=y}
N 40 30 40 60 {lab=y}
N -20 60 40 60 {lab=y}
N 10 60 10 100 {lab=y}
N -100 0 -60 0 {lab=en}
N 80 0 120 0 {lab=enb}
N -20 0 0 0 {lab=vss}
N 40 0 20 0 {lab=vdd}
C {iopin.sym} -100 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -150 0 0 {name=p2 lab=vss}
C {ipin.sym} 10 -100 1 0 {name=p3 lab=a}
C {ipin.sym} -100 0 0 0 {name=p4 lab=en}
C {ipin.sym} 120 0 2 0 {name=p5 lab=enb}
C {opin.sym} 10 100 1 0 {name=p6 lab=y}
C {nfet.sym} -40 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=\{wn\}}
C {pfet.sym} 60 0 0 1 {name=N2 model=pmos_lvt l=20n nfin=\{wp\}}
C {lab_pin.sym} 0 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
