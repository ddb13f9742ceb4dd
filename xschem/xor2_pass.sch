v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -260 360 -260 {lab=a}
N 160 -260 160 -180 {lab=a}
N 360 -260 360 -90 {lab=a}
N -100 0 320 0 {lab=b}
N 320 -60 320 80 {lab=b}
N 80 0 80 -140 {lab=b}
N 80 -140 120 -140 {lab=b}
N -100 260 360 260 {lab=ab}
N 160 -100 160 260 {lab=ab}
N 360 110 360 260 {lab=ab}
N 200 -140 480 -140 {lab=y}
N 480 -140 480 10 {lab=y}
N 360 -30 360 50 {lab=y}
N 360 10 560 10 {lab=y}
C {iopin.sym} -100 -340 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 340 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 -260 0 0 {name=p3 lab=a}
C {ipin.sym} -100 260 0 0 {name=p4 lab=ab}
C {ipin.sym} -100 0 0 0 {name=p5 lab=b}
C {opin.sym} 560 10 0 0 {name=p6 lab=y}
C {tg.sym} 160 -140 0 0 {name=x1 wn=2 wp=2}
C {lab_pin.sym} 130 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 190 -190 0 1 {name=l2 lab=vss}
T {passes b while a is low} 60 -230 0 0 0.15 0.15 {}
C {pfet.sym} 340 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 360 -60 0 1 {name=l3 lab=vdd}
C {nfet.sym} 340 80 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 360 80 0 1 {name=l4 lab=vss}
T {inverts b while a is high: a and ab
supply this pair, so a must be a static
full-swing input; 2 fins like the gate} 400 -90 0 0 0.15 0.15 {}
