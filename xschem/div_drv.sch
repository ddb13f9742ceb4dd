v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 0 -40 0 {lab=rst}
N 40 0 200 0 {lab=rstb}
N -200 160 -40 160 {lab=mo0}
N 40 160 120 160 {lab=mob}
N 200 160 320 160 {lab=out}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -60 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=rst}
C {ipin.sym} -200 160 0 0 {name=p4 lab=mo0}
C {opin.sym} 200 0 0 0 {name=p5 lab=rstb}
C {opin.sym} 320 160 0 0 {name=p6 lab=out}
C {inv.sym} 0 0 0 0 {name=xi1 wn=2 wp=2}
C {lab_pin.sym} 0 -40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 40 0 1 {name=l2 lab=vss}
T {2/2: rstb only gates the three set PMOS} -40 -70 0 0 0.15 0.15 {}
C {inv.sym} 0 160 0 0 {name=xi2 wn=2 wp=2}
C {lab_pin.sym} 0 120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 200 0 1 {name=l4 lab=vss}
T {2/2: a light load on mo0, which also
feeds back into cell 0} -60 220 0 0 0.15 0.15 {}
C {inv.sym} 160 160 0 0 {name=xi3 wn=4 wp=4}
C {lab_pin.sym} 160 120 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 160 200 0 1 {name=l6 lab=vss}
T {4/4: fdiv drives the modulator clock,
the detector and the core wiring} 120 220 0 0 0.15 0.15 {}
C {lab_wire.sym} 80 160 0 0 {name=l7 lab=mob}
