v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Modulator flip-flop, preset 0} -560 -560 0 0 0.4 0.4 {}
T {Reset clears the master through its NAND and the slave through its NOR, so q is 0 while reset is high.
Each keeper's TG opens only after its latch is written, so the keepers are never ratioed.} -560 -510 0 0 0.2 0.2 {}
N -560 0 -360 0 {lab=d}
N -280 0 -200 0 {lab=m1}
N -200 0 -200 -10 {lab=m1}
N -200 -10 -160 -10 {lab=m1}
N -280 -160 -280 0 {lab=m1}
N -160 -160 -200 -160 {lab=m3}
N -80 0 -40 0 {lab=m2}
N -40 0 0 0 {lab=m2}
N -40 0 -40 -160 {lab=m2}
N -40 -160 -80 -160 {lab=m2}
N 80 0 160 0 {lab=s1}
N 160 0 160 10 {lab=s1}
N 160 10 200 10 {lab=s1}
N 80 -160 80 0 {lab=s1}
N 200 -160 160 -160 {lab=s3}
N 280 0 320 0 {lab=q}
N 320 0 440 0 {lab=q}
N 320 0 320 -160 {lab=q}
N 320 -160 280 -160 {lab=q}
N -560 -280 -480 -280 {lab=clock}
N -480 -280 -320 -280 {lab=clock}
N -320 -280 120 -280 {lab=clock}
N -320 -280 -320 -40 {lab=clock}
N 120 -280 120 -200 {lab=clock}
N -480 -280 -480 280 {lab=clock}
N -480 280 -240 280 {lab=clock}
N -240 280 40 280 {lab=clock}
N -240 280 -240 -120 {lab=clock}
N 40 280 40 40 {lab=clock}
N -560 -320 -440 -320 {lab=clockb}
N -440 -320 -240 -320 {lab=clockb}
N -240 -320 40 -320 {lab=clockb}
N -240 -320 -240 -200 {lab=clockb}
N 40 -320 40 -40 {lab=clockb}
N -440 -320 -440 320 {lab=clockb}
N -440 320 -320 320 {lab=clockb}
N -320 320 120 320 {lab=clockb}
N -320 320 -320 40 {lab=clockb}
N 120 320 120 -120 {lab=clockb}
N -560 -360 180 -360 {lab=reset}
N 180 -360 180 -10 {lab=reset}
N 180 -10 200 -10 {lab=reset}
N -560 360 -180 360 {lab=resetb}
N -180 360 -180 10 {lab=resetb}
N -180 10 -160 10 {lab=resetb}
C {iopin.sym} -560 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 -400 0 1 {name=p2 lab=vss}
C {ipin.sym} -560 0 0 0 {name=p3 lab=d}
C {ipin.sym} -560 -280 0 0 {name=p4 lab=clock}
C {ipin.sym} -560 -320 0 0 {name=p5 lab=clockb}
C {ipin.sym} -560 -360 0 0 {name=p6 lab=reset}
C {ipin.sym} -560 360 0 0 {name=p7 lab=resetb}
C {opin.sym} 440 0 0 0 {name=p8 lab=q}
C {lab_wire.sym} -200 0 0 0 {name=l1 lab=m1}
C {lab_wire.sym} -40 0 0 0 {name=l2 lab=m2}
C {lab_wire.sym} -200 -160 0 0 {name=l3 lab=m3}
C {lab_wire.sym} 160 0 0 0 {name=l4 lab=s1}
C {lab_wire.sym} 160 -160 0 0 {name=l5 lab=s3}
C {tg.sym} -320 0 0 0 {name=x1 wn=2 wp=2}
C {lab_pin.sym} -350 -50 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -290 -50 0 1 {name=l7 lab=vss}
T {2/2: master input,
open while clock
is low} -430 50 0 0 0.15 0.15 {}
C {nand2.sym} -120 0 0 0 {name=x2 wn=2 wp=2}
C {lab_pin.sym} -120 -40 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -120 40 0 1 {name=l9 lab=vss}
T {2/2: reset pulls m2 high
for a stored 0} -110 50 0 0 0.15 0.15 {}
C {inv.sym} -120 -160 0 1 {name=x3 wn=1 wp=1}
C {lab_pin.sym} -120 -200 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -120 -120 0 1 {name=l11 lab=vss}
T {1/1: keeper, never ratioed} -150 -250 0 0 0.15 0.15 {}
C {tg.sym} -240 -160 0 1 {name=x4 wn=2 wp=2}
C {lab_pin.sym} -210 -210 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -270 -210 0 0 {name=l13 lab=vss}
T {2/2: closes
the master while
clock is high} -312 -272 0 0 0.15 0.15 {}
C {tg.sym} 40 0 0 0 {name=x5 wn=2 wp=2}
C {lab_pin.sym} 10 -50 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 70 -50 0 1 {name=l15 lab=vss}
T {2/2: slave input,
open while
clock is high} 46 50 0 0 0.15 0.15 {}
C {nor2.sym} 240 0 0 0 {name=x6 wn=2 wp=2}
C {lab_pin.sym} 240 -40 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 240 40 0 1 {name=l17 lab=vss}
T {2/2: drives q and
the next adder} 250 50 0 0 0.15 0.15 {}
C {inv.sym} 240 -160 0 1 {name=x7 wn=1 wp=1}
C {lab_pin.sym} 240 -200 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 240 -120 0 1 {name=l19 lab=vss}
T {1/1: keeper,
never ratioed} 330 -200 0 0 0.15 0.15 {}
C {tg.sym} 120 -160 0 1 {name=x8 wn=2 wp=2}
C {lab_pin.sym} 150 -210 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 90 -210 0 0 {name=l21 lab=vss}
T {2/2: closes
the slave while
clock is low} 46 -272 0 0 0.15 0.15 {}
