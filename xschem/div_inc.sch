v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -340 120 180 {lab=n0}
N 40 -260 40 220 {lab=n0b}
N -200 -100 80 -100 {lab=m}
N 80 -100 80 200 {lab=m}
N 120 -20 140 -20 {lab=n0}
N 80 0 140 0 {lab=m}
N 40 20 140 20 {lab=n0b}
N 120 180 140 180 {lab=n0}
N 80 200 140 200 {lab=m}
N 40 220 140 220 {lab=n0b}
N 260 0 300 0 {lab=c1}
N 300 0 300 -100 {lab=c1}
N 300 -100 540 -100 {lab=c1}
N 260 200 380 200 {lab=p0}
N 580 -340 580 180 {lab=n1}
N 500 -260 500 220 {lab=n1b}
N 540 -100 540 200 {lab=c1}
N 580 -20 600 -20 {lab=n1}
N 540 0 600 0 {lab=c1}
N 500 20 600 20 {lab=n1b}
N 580 180 600 180 {lab=n1}
N 540 200 600 200 {lab=c1}
N 500 220 600 220 {lab=n1b}
N 720 0 760 0 {lab=c2}
N 760 0 760 -100 {lab=c2}
N 760 -100 1460 -100 {lab=c2}
N 720 200 840 200 {lab=p1}
N 1040 -340 1040 180 {lab=n2}
N 960 -260 960 220 {lab=n2b}
N 1000 -100 1000 200 {lab=c2}
N 1040 180 1060 180 {lab=n2}
N 1000 200 1060 200 {lab=c2}
N 960 220 1060 220 {lab=n2b}
N 1180 200 1300 200 {lab=p2}
N 1500 -340 1500 -20 {lab=n3}
N 1420 -260 1420 20 {lab=n3b}
N 1460 -100 1460 0 {lab=c2}
N 1500 -20 1520 -20 {lab=n3}
N 1460 0 1520 0 {lab=c2}
N 1420 20 1520 20 {lab=n3b}
N 1640 0 1760 0 {lab=ext}
C {iopin.sym} -200 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -400 0 1 {name=p2 lab=vss}
C {ipin.sym} 120 -340 1 0 {name=p3 lab=n0}
C {ipin.sym} 580 -340 1 0 {name=p4 lab=n1}
C {ipin.sym} 1040 -340 1 0 {name=p5 lab=n2}
C {ipin.sym} 1500 -340 1 0 {name=p6 lab=n3}
C {ipin.sym} -200 -100 0 0 {name=p7 lab=m}
C {opin.sym} 380 200 0 0 {name=p8 lab=p0}
C {opin.sym} 840 200 0 0 {name=p9 lab=p1}
C {opin.sym} 1300 200 0 0 {name=p10 lab=p2}
C {opin.sym} 1760 0 0 0 {name=p11 lab=ext}
C {inv.sym} 80 -260 0 1 {name=xn0 wn=2 wp=2}
C {lab_pin.sym} 80 -300 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -220 0 1 {name=l2 lab=vss}
C {and2_pass.sym} 200 0 0 0 {name=xc1}
C {lab_pin.sym} 200 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 200 60 0 1 {name=l4 lab=vss}
C {xor2_pass.sym} 200 200 0 0 {name=xp0}
C {lab_pin.sym} 200 140 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 200 260 0 1 {name=l6 lab=vss}
C {inv.sym} 540 -260 0 1 {name=xn1 wn=2 wp=2}
C {lab_pin.sym} 540 -300 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 540 -220 0 1 {name=l8 lab=vss}
C {and2_pass.sym} 660 0 0 0 {name=xc2}
C {lab_pin.sym} 660 -60 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 660 60 0 1 {name=l10 lab=vss}
C {xor2_pass.sym} 660 200 0 0 {name=xp1}
C {lab_pin.sym} 660 140 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 660 260 0 1 {name=l12 lab=vss}
C {inv.sym} 1000 -260 0 1 {name=xn2 wn=2 wp=2}
C {lab_pin.sym} 1000 -300 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1000 -220 0 1 {name=l14 lab=vss}
C {xor2_pass.sym} 1120 200 0 0 {name=xp2}
C {lab_pin.sym} 1120 140 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1120 260 0 1 {name=l16 lab=vss}
C {inv.sym} 1460 -260 0 1 {name=xn3 wn=2 wp=2}
C {lab_pin.sym} 1460 -300 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1460 -220 0 1 {name=l18 lab=vss}
C {or2_pass.sym} 1580 0 0 0 {name=xe}
C {lab_pin.sym} 1580 -60 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1580 60 0 1 {name=l20 lab=vss}
T {2/2: each complement also supplies
the inverting pair of its xor} -200 -200 0 0 0.15 0.15 {}
T {carry chain: c1 = n0 m, c2 = n1 c1; p = N + m, ext = p3} 200 -160 0 0 0.15 0.15 {}
C {lab_wire.sym} 40 -60 0 1 {name=l21 lab=n0b}
C {lab_wire.sym} 500 -60 0 1 {name=l22 lab=n1b}
C {lab_wire.sym} 960 -60 0 1 {name=l23 lab=n2b}
C {lab_wire.sym} 1420 -60 0 1 {name=l24 lab=n3b}
C {lab_wire.sym} 420 -100 0 0 {name=l25 lab=c1}
C {lab_wire.sym} 880 -100 0 0 {name=l26 lab=c2}
