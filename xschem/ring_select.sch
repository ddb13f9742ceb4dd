v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 0 -40 0 {lab=band0}
N 40 0 160 0 {lab=sel0}
N -160 120 -40 120 {lab=band1}
N 40 120 160 120 {lab=sel1}
N -160 240 -40 240 {lab=band2}
N 40 240 160 240 {lab=sel2}
N -160 360 -40 360 {lab=band3}
N 40 360 160 360 {lab=sel3}
N -160 480 -40 480 {lab=run}
N 40 480 160 480 {lab=runb}
C {iopin.sym} -160 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 -70 0 1 {name=p2 lab=vss}
C {ipin.sym} -160 0 0 0 {name=p3 lab=band0}
C {ipin.sym} -160 120 0 0 {name=p4 lab=band1}
C {ipin.sym} -160 240 0 0 {name=p5 lab=band2}
C {ipin.sym} -160 360 0 0 {name=p6 lab=band3}
C {ipin.sym} -160 480 0 0 {name=p7 lab=run}
C {opin.sym} 160 0 0 0 {name=p8 lab=sel0}
C {opin.sym} 160 120 0 0 {name=p9 lab=sel1}
C {opin.sym} 160 240 0 0 {name=p10 lab=sel2}
C {opin.sym} 160 360 0 0 {name=p11 lab=sel3}
C {opin.sym} 160 480 0 0 {name=p12 lab=runb}
C {inv.sym} 0 0 0 0 {name=xsel0 wn=2 wp=2}
C {lab_pin.sym} 0 -40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 40 0 1 {name=l2 lab=vss}
C {inv.sym} 0 120 0 0 {name=xsel1 wn=2 wp=2}
C {lab_pin.sym} 0 80 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 160 0 1 {name=l4 lab=vss}
C {inv.sym} 0 240 0 0 {name=xsel2 wn=2 wp=2}
C {lab_pin.sym} 0 200 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 0 280 0 1 {name=l6 lab=vss}
C {inv.sym} 0 360 0 0 {name=xsel3 wn=2 wp=2}
C {lab_pin.sym} 0 320 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 0 400 0 1 {name=l8 lab=vss}
T {2/2: static selects, minimum drive} 60 20 0 0 0.15 0.15 {}
C {inv.sym} 0 480 0 0 {name=xrun wn=2 wp=2}
C {lab_pin.sym} 0 440 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 0 520 0 1 {name=l10 lab=vss}
T {2/2: replica switch gate, a slow edge is harmless} 60 500 0 0 0.15 0.15 {}
