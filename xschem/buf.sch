v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -100 1000 -100 {lab=vdd}
N -120 100 1000 100 {lab=vss}
N 0 -100 0 -40 {lab=vdd}
N 200 -100 200 -40 {lab=vdd}
N 400 -100 400 -40 {lab=vdd}
N 600 -100 600 -40 {lab=vdd}
N 800 -100 800 -40 {lab=vdd}
N 1000 -100 1000 -40 {lab=vdd}
N 0 40 0 100 {lab=vss}
N 200 40 200 100 {lab=vss}
N 400 40 400 100 {lab=vss}
N 600 40 600 100 {lab=vss}
N 800 40 800 100 {lab=vss}
N 1000 40 1000 100 {lab=vss}
N -120 0 -40 0 {lab=in}
N 40 0 160 0 {lab=stage1}
N 240 0 360 0 {lab=stage2}
N 440 0 560 0 {lab=stage3}
N 640 0 760 0 {lab=stage4}
N 840 0 960 0 {lab=stage5}
N 1040 0 1120 0 {lab=out}
C {iopin.sym} -120 -100 2 0 {name=p0 lab=vdd}
C {iopin.sym} -120 100 2 0 {name=p1 lab=vss}
C {ipin.sym} -120 0 0 0 {name=p2 lab=in}
C {opin.sym} 1120 0 0 0 {name=p3 lab=out}
C {inv.sym} 0 0 0 0 {name=x1 wn=4 wp=4}
C {inv.sym} 200 0 0 0 {name=x2 wn=12 wp=12}
C {inv.sym} 400 0 0 0 {name=x3 wn=40 wp=40}
C {inv.sym} 600 0 0 0 {name=x4 wn=130 wp=130}
C {inv.sym} 800 0 0 0 {name=x5 wn=420 wp=420}
C {inv.sym} 1000 0 0 0 {name=x6 wn=1000 wp=1000}
C {lab_wire.sym} 120 0 0 0 {name=l1 lab=stage1}
C {lab_wire.sym} 320 0 0 0 {name=l2 lab=stage2}
C {lab_wire.sym} 520 0 0 0 {name=l3 lab=stage3}
C {lab_wire.sym} 720 0 0 0 {name=l4 lab=stage4}
C {lab_wire.sym} 920 0 0 0 {name=l5 lab=stage5}
T {4/4: small load on
the oscillator tap} 10 52 0 0 0.15 0.15 {}
T {12/12: fan-out
of about 3.3} 210 52 0 0 0.15 0.15 {}
T {40/40: fan-out
of about 3.3} 410 52 0 0 0.15 0.15 {}
T {130/130: fan-out
of about 3.3} 610 52 0 0 0.15 0.15 {}
T {420/420: fan-out
of about 3.3} 810 52 0 0 0.15 0.15 {}
T {1000/1000: drives the
1 pF clock root} 1010 52 0 0 0.15 0.15 {}
