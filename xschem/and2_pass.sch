v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -120 240 -120 {lab=ab}
N 160 -120 160 -40 {lab=ab}
N 240 -120 240 80 {lab=ab}
N 240 80 280 80 {lab=ab}
N -100 0 120 0 {lab=b}
N -100 120 160 120 {lab=a}
N 160 40 160 120 {lab=a}
N 200 0 440 0 {lab=y}
N 320 0 320 50 {lab=y}
C {iopin.sym} -100 -220 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 220 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 120 0 0 {name=p3 lab=a}
C {ipin.sym} -100 -120 0 0 {name=p4 lab=ab}
C {ipin.sym} -100 0 0 0 {name=p5 lab=b}
C {opin.sym} 440 0 0 0 {name=p6 lab=y}
C {tg.sym} 160 0 0 0 {name=x1 wn=2 wp=2}
C {lab_pin.sym} 130 -50 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 190 -50 0 1 {name=l2 lab=vss}
T {passes b while a is high} 60 -90 0 0 0.15 0.15 {}
C {nfet.sym} 300 80 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 110 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 80 0 1 {name=l4 lab=vss}
T {holds y low while a is low, 2 fins} 340 40 0 0 0.15 0.15 {}
