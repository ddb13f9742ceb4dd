v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -200 -80 -200 {lab=vdd}
N -80 -200 20 -200 {lab=vdd}
N 20 -200 20 -30 {lab=vdd}
N -80 -110 -80 -200 {lab=vdd}
N -200 0 -80 0 {lab=ptune}
N -80 0 -20 0 {lab=ptune}
N -80 -50 -80 0 {lab=ptune}
N 20 30 20 80 {lab=vr}
N 20 80 120 80 {lab=vr}
N 120 80 120 100 {lab=vr}
N 120 80 220 80 {lab=vr}
N 220 80 260 80 {lab=vr}
N 260 80 260 100 {lab=vr}
N 220 80 220 130 {lab=vr}
N 260 80 400 80 {lab=vr}
N 260 160 260 200 {lab=replica}
N -200 230 220 230 {lab=runb}
N -200 300 120 300 {lab=vss}
N 120 300 260 300 {lab=vss}
N 120 160 120 300 {lab=vss}
N 260 260 260 300 {lab=vss}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=ptune}
C {iopin.sym} 400 80 0 0 {name=p4 lab=vr}
C {ipin.sym} -200 230 0 0 {name=p5 lab=runb}
C {pfet.sym} 0 0 0 0 {name=NH1 model=pmos_slvt l=80n nfin=3168}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
T {33 x NP1 of ring_gm, about 3 mA; twice the minimum
length keeps its output resistance at ss} 40 -60 0 0 0.15 0.15 {}
C {capa.sym} -80 -80 0 0 {name=C1 value=\{5p*cscale\} m=1}
T {gate bypass: holds the header's Vsg through supply ripple} -300 -150 0 0 0.15 0.15 {}
C {capa.sym} 120 130 0 0 {name=C2 value=\{50p*cscale\} m=1}
T {ring rail decoupling} 20 170 0 0 0.15 0.15 {}
C {nfet.sym} 240 130 0 0 {name=NR1 model=nmos_lvt l=20n nfin=440}
C {lab_pin.sym} 260 130 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 260 180 0 1 {name=l3 lab=replica}
T {standby load: carries the header current near the
running rail, so the ring restarts close to speed;
440 fins balance the restart error between tt and ss} 280 100 0 0 0.15 0.15 {}
C {nfet.sym} 240 230 0 0 {name=NW1 model=nmos_lvt l=20n nfin=400}
C {lab_pin.sym} 260 230 0 1 {name=l4 lab=vss}
T {replica switch, a few mV drop} 280 240 0 0 0.15 0.15 {}
