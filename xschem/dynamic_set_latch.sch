v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -120 -20 -120 {lab=clear_b}
N -160 -40 -20 -40 {lab=set}
N -80 -40 -80 80 {lab=set}
N -80 80 -20 80 {lab=set}
N 20 -90 20 -70 {lab=pull}
N 20 -10 20 20 {lab=qb}
N 20 20 20 50 {lab=qb}
N 20 20 120 20 {lab=qb}
C {iopin.sym} -160 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 -200 0 1 {name=p2 lab=vss}
C {ipin.sym} -160 -40 0 0 {name=p3 lab=set}
C {ipin.sym} -160 -120 0 0 {name=p4 lab=clear_b}
C {opin.sym} 120 20 0 0 {name=p5 lab=qb}
C {pfet.sym} 0 -120 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=vdd}
T {1 fin: clears qb high during the clear pulse} 40 -140 0 0 0.15 0.15 {}
C {pfet.sym} 0 -40 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -40 0 1 {name=l3 lab=vdd}
T {1 fin: blocks the clear while set is high} 40 -60 0 0 0.15 0.15 {}
C {nfet.sym} 0 80 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 110 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l5 lab=vss}
T {1 fin: pulls qb low while set is high} 40 60 0 0 0.15 0.15 {}
T {qb is held on its own capacitance between a clear and a set, at most one reference period} -160 160 0 0 0.15 0.15 {}
C {lab_wire.sym} 20 -80 0 1 {name=l6 lab=pull}
