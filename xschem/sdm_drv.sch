v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Modulator clock and reset drivers} -280 -200 0 0 0.4 0.4 {}
N -280 0 -200 0 {lab=clk}
N -120 0 -80 0 {lab=clockb}
N -80 0 -40 0 {lab=clockb}
N -80 0 -80 80 {lab=clockb}
N -80 80 200 80 {lab=clockb}
N 40 0 200 0 {lab=clock}
N -280 240 -200 240 {lab=rst}
N -120 240 -80 240 {lab=resetb}
N -80 240 -40 240 {lab=resetb}
N -80 240 -80 320 {lab=resetb}
N -80 320 200 320 {lab=resetb}
N 40 240 200 240 {lab=reset}
C {iopin.sym} -280 -120 0 1 {name=p1 lab=vdd}
C {iopin.sym} -280 -80 0 1 {name=p2 lab=vss}
C {ipin.sym} -280 0 0 0 {name=p3 lab=clk}
C {ipin.sym} -280 240 0 0 {name=p4 lab=rst}
C {opin.sym} 200 0 0 0 {name=p5 lab=clock}
C {opin.sym} 200 80 0 0 {name=p6 lab=clockb}
C {opin.sym} 200 240 0 0 {name=p7 lab=reset}
C {opin.sym} 200 320 0 0 {name=p8 lab=resetb}
C {inv.sym} -160 0 0 0 {name=x1 wn=2 wp=2}
C {lab_pin.sym} -160 -40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -160 40 0 1 {name=l2 lab=vss}
T {2/2: one gate on fdiv, a light
load for the divider} -220 50 0 0 0.15 0.15 {}
C {inv.sym} 0 0 0 0 {name=x2 wn=2 wp=2}
C {lab_pin.sym} 0 -40 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 40 0 1 {name=l4 lab=vss}
T {2/2: drives the five master and
slave TG pairs} 20 -70 0 0 0.15 0.15 {}
C {inv.sym} -160 240 0 0 {name=x3 wn=2 wp=2}
C {lab_pin.sym} -160 200 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -160 280 0 1 {name=l6 lab=vss}
T {2/2: minimum, reset is slow} -220 290 0 0 0.15 0.15 {}
C {inv.sym} 0 240 0 0 {name=x4 wn=2 wp=2}
C {lab_pin.sym} 0 200 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 0 280 0 1 {name=l8 lab=vss}
T {2/2: minimum, reset is slow} 20 170 0 0 0.15 0.15 {}
