v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=a}
C {opin.sym} -200 -110 0 0 {name=p4 lab=y}
C {pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
T {two fins drive one control gate group} 60 -80 0 0 0.15 0.15 {}
T {matched to the pull-up} 60 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=y}
C {lab_pin.sym} 20 60 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=a}
C {lab_pin.sym} -20 60 0 0 {name=l8 lab=a}
