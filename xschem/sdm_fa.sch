v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Modulator full adder} -680 -600 0 0 0.4 0.4 {}
T {p = a xor b selects the sum (ci while p is low, its inverse while p is high) and the carry (a while p is low, ci while p is high).
The carry is inverted back in every bit, so no pass chain ripples through the accumulator.} -680 -550 0 0 0.2 0.2 {}
N -680 -360 -600 -360 {lab=b}
N -600 -360 -240 -360 {lab=b}
N -240 -360 -240 -280 {lab=b}
N -600 -360 -600 -120 {lab=b}
N -600 -120 -600 120 {lab=b}
N -600 -120 -520 -120 {lab=b}
N -600 120 -240 120 {lab=b}
N -240 120 -240 40 {lab=b}
N -440 -120 -240 -120 {lab=bb}
N -240 -200 -240 -120 {lab=bb}
N -240 -120 -240 -40 {lab=bb}
N -680 -240 -560 -240 {lab=a}
N -560 -240 -280 -240 {lab=a}
N -560 -240 -560 0 {lab=a}
N -560 0 -440 0 {lab=a}
N -360 0 -320 0 {lab=ab}
N -320 0 -280 0 {lab=ab}
N -320 0 -320 240 {lab=ab}
N -320 240 200 240 {lab=ab}
N -200 -240 -160 -240 {lab=p}
N -160 -240 -160 -120 {lab=p}
N -200 0 -160 0 {lab=p}
N -160 0 -160 -120 {lab=p}
N -160 -120 0 -120 {lab=p}
N 0 -120 440 -120 {lab=p}
N 0 -120 0 80 {lab=p}
N 440 -120 440 160 {lab=p}
N 440 160 440 480 {lab=p}
N 440 480 440 800 {lab=p}
N 440 160 240 160 {lab=p}
N 240 160 240 200 {lab=p}
N 440 480 240 480 {lab=p}
N 240 440 240 480 {lab=p}
N 240 480 240 520 {lab=p}
N 440 800 240 800 {lab=p}
N 240 800 240 760 {lab=p}
N 80 80 120 80 {lab=pb}
N 120 80 120 320 {lab=pb}
N 120 320 120 640 {lab=pb}
N 120 320 240 320 {lab=pb}
N 240 280 240 320 {lab=pb}
N 240 320 240 360 {lab=pb}
N 120 640 240 640 {lab=pb}
N 240 600 240 640 {lab=pb}
N 240 640 240 680 {lab=pb}
N -680 560 -600 560 {lab=ci}
N -600 560 200 560 {lab=ci}
N -600 560 -600 720 {lab=ci}
N -600 720 -520 720 {lab=ci}
N -440 720 -360 720 {lab=cib}
N -360 720 200 720 {lab=cib}
N -360 720 -360 400 {lab=cib}
N -360 400 200 400 {lab=cib}
N 280 240 300 240 {lab=cob}
N 300 240 300 400 {lab=cob}
N 280 400 300 400 {lab=cob}
N 300 240 520 240 {lab=cob}
N 600 240 720 240 {lab=co}
N 280 560 300 560 {lab=s}
N 300 560 300 720 {lab=s}
N 280 720 300 720 {lab=s}
N 300 720 720 720 {lab=s}
C {iopin.sym} -680 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -680 -440 0 1 {name=p2 lab=vss}
C {ipin.sym} -680 -240 0 0 {name=p3 lab=a}
C {ipin.sym} -680 -360 0 0 {name=p4 lab=b}
C {ipin.sym} -680 560 0 0 {name=p5 lab=ci}
C {opin.sym} 720 720 0 0 {name=p6 lab=s}
C {opin.sym} 720 240 0 0 {name=p7 lab=co}
C {lab_wire.sym} -240 -120 0 0 {name=l1 lab=bb}
C {lab_wire.sym} -320 0 0 0 {name=l2 lab=ab}
C {lab_wire.sym} -160 -120 0 0 {name=l3 lab=p}
C {lab_wire.sym} 120 80 0 0 {name=l4 lab=pb}
C {lab_wire.sym} -360 720 0 0 {name=l5 lab=cib}
C {lab_wire.sym} 300 240 0 0 {name=l6 lab=cob}
C {inv.sym} -400 0 0 0 {name=x1 wn=2 wp=2}
C {lab_pin.sym} -400 -40 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -400 40 0 1 {name=l8 lab=vss}
T {2/2: minimum, the
1.7 ns cycle needs no more} -470 50 0 0 0.15 0.15 {}
C {inv.sym} -480 -120 0 0 {name=x2 wn=2 wp=2}
C {lab_pin.sym} -480 -160 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -480 -80 0 1 {name=l10 lab=vss}
T {2/2: minimum, the 1.7 ns
cycle needs no more} -470 -205 0 0 0.15 0.15 {}
C {tg.sym} -240 -240 0 0 {name=x3 wn=2 wp=2}
C {lab_pin.sym} -270 -290 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -210 -290 0 1 {name=l12 lab=vss}
T {2/2: minimum, full
swing both ways} -150 -275 0 0 0.15 0.15 {}
C {tg.sym} -240 0 0 0 {name=x4 wn=2 wp=2}
C {lab_pin.sym} -270 -50 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -210 -50 0 1 {name=l14 lab=vss}
T {2/2: minimum, full
swing both ways} -150 20 0 0 0.15 0.15 {}
C {inv.sym} 40 80 0 0 {name=x5 wn=2 wp=2}
C {lab_pin.sym} 40 40 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 40 120 0 1 {name=l16 lab=vss}
T {2/2: minimum, the 1.7 ns
cycle needs no more} -40 130 0 0 0.15 0.15 {}
C {tg.sym} 240 240 0 0 {name=x6 wn=2 wp=2}
C {lab_pin.sym} 210 190 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 270 190 0 1 {name=l18 lab=vss}
T {2/2: minimum, full
swing both ways} 310 260 0 0 0.15 0.15 {}
C {tg.sym} 240 400 0 0 {name=x7 wn=2 wp=2}
C {lab_pin.sym} 210 350 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 270 350 0 1 {name=l20 lab=vss}
T {2/2: minimum, full
swing both ways} 310 410 0 0 0.15 0.15 {}
C {tg.sym} 240 560 0 0 {name=x8 wn=2 wp=2}
C {lab_pin.sym} 210 510 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 270 510 0 1 {name=l22 lab=vss}
T {2/2: minimum, full
swing both ways} 310 580 0 0 0.15 0.15 {}
C {tg.sym} 240 720 0 0 {name=x9 wn=2 wp=2}
C {lab_pin.sym} 210 670 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 270 670 0 1 {name=l24 lab=vss}
T {2/2: minimum, full
swing both ways} 310 740 0 0 0.15 0.15 {}
C {inv.sym} -480 720 0 0 {name=x10 wn=2 wp=2}
C {lab_pin.sym} -480 680 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -480 760 0 1 {name=l26 lab=vss}
T {2/2: minimum, the 1.7 ns
cycle needs no more} -550 770 0 0 0.15 0.15 {}
C {inv.sym} 560 240 0 0 {name=x11 wn=2 wp=2}
C {lab_pin.sym} 560 200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 560 280 0 1 {name=l28 lab=vss}
T {2/2: restores the carry,
the next bit sees a gate} 500 290 0 0 0.15 0.15 {}
