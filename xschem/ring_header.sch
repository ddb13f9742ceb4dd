v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -400 -80 -400 {lab=vdd}
N -80 -400 20 -400 {lab=vdd}
N 20 -400 600 -400 {lab=vdd}
N -80 -400 -80 -330 {lab=vdd}
N 20 -400 20 -230 {lab=vdd}
N 600 -400 600 -330 {lab=vdd}
N -200 -200 -80 -200 {lab=ptune}
N -80 -200 -20 -200 {lab=ptune}
N -80 -270 -80 -200 {lab=ptune}
N -200 200 20 200 {lab=vr}
N 20 -170 20 200 {lab=vr}
N 20 200 120 200 {lab=vr}
N 120 200 220 200 {lab=vr}
N 220 200 340 200 {lab=vr}
N 340 200 400 200 {lab=vr}
N 120 200 120 220 {lab=vr}
N 220 200 220 220 {lab=vr}
N 400 150 400 200 {lab=vr}
N 120 280 120 400 {lab=vss}
N -200 400 -120 400 {lab=vss}
N -120 400 0 400 {lab=vss}
N 0 400 120 400 {lab=vss}
N -120 380 -120 400 {lab=vss}
N 0 380 0 400 {lab=vss}
N 120 400 260 400 {lab=vss}
N 260 400 520 400 {lab=vss}
N 520 400 640 400 {lab=vss}
N 220 280 220 295 {lab=replica}
N 220 295 260 295 {lab=replica}
N 260 295 260 310 {lab=replica}
N -200 340 -160 340 {lab=runb}
N -80 340 -40 340 {lab=runl}
N 40 340 60 340 {lab=runbd}
N 260 370 260 400 {lab=vss}
N 260 250 340 250 {lab=x}
N 340 250 440 250 {lab=x}
N 340 250 340 260 {lab=x}
N 440 -120 440 250 {lab=x}
N 440 -120 520 -120 {lab=x}
N 520 -150 520 -120 {lab=x}
N 520 -120 520 -90 {lab=x}
N 400 -120 400 90 {lab=g}
N 400 -180 400 -120 {lab=g}
N 400 -180 480 -180 {lab=g}
N 340 -120 400 -120 {lab=g}
N 340 -120 340 -90 {lab=g}
N 600 -270 600 -240 {lab=tail}
N 520 -240 600 -240 {lab=tail}
N 600 -240 640 -240 {lab=tail}
N 520 -240 520 -210 {lab=tail}
N 640 -240 640 -210 {lab=tail}
N 640 -150 640 -120 {lab=d}
N 640 -120 640 -90 {lab=d}
N 580 -120 640 -120 {lab=d}
N 580 -120 580 -60 {lab=d}
N 560 -60 580 -60 {lab=d}
N 580 -60 600 -60 {lab=d}
N 520 -30 520 400 {lab=vss}
N 640 -30 640 400 {lab=vss}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=ptune}
C {iopin.sym} -200 200 0 1 {name=p4 lab=vr}
C {ipin.sym} -200 340 0 0 {name=p5 lab=runb}
C {pfet.sym} 0 -200 0 0 {name=NH1 model=pmos_slvt l=80n nfin=3168}
C {lab_pin.sym} 20 -200 0 1 {name=l1 lab=vdd}
T {33 x NP1 of ring_gm, about 3 mA; twice the minimum
length keeps its output resistance at ss} 40 -260 0 0 0.15 0.15 {}
C {capa.sym} -80 -300 0 0 {name=C1 value=\{5p*cscale\} m=1}
T {gate bypass: holds the header's Vsg through supply ripple} -300 -350 0 0 0.15 0.15 {}
C {capa.sym} 120 250 0 0 {name=C2 value=\{50p*cscale\} m=1}
T {ring rail decoupling} 20 290 0 0 0.15 0.15 {}
C {nfet.sym} 240 250 0 1 {name=NR1 model=nmos_slvt l=20n nfin=2000}
C {lab_pin.sym} 220 250 0 0 {name=l2 lab=vss}
T {standby sink: takes the header current with its gate
near 0.27 V, inside the amplifier's output range} 140 140 0 0 0.15 0.15 {}
C {nfet.sym} 240 340 0 0 {name=NW1 model=nmos_slvt l=20n nfin=400}
C {lab_pin.sym} 220 340 0 0 {name=l25 lab=runbd}
C {lab_pin.sym} 260 340 0 1 {name=l3 lab=vss}
T {cuts the sink while the ring runs; 400 fins keep its
gate light, so the buffer turns it off within 30 ps} 280 350 0 0 0.15 0.15 {}
C {inv.sym} -120 340 0 0 {name=xrun1 wn=2 wp=2}
C {lab_pin.sym} -120 300 0 0 {name=l26 lab=vdd}
C {inv.sym} 0 340 0 0 {name=xrun2 wn=8 wp=8}
C {lab_pin.sym} 0 300 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 60 340 0 1 {name=l28 lab=runbd}
T {buffer: a light load on runb, and a fast edge on the switch,
because the ring starts before runb falls} -200 430 0 0 0.15 0.15 {}
C {capa.sym} 340 230 0 0 {name=C4 value=\{0.5p*cscale\} m=1}
T {makes the sink a diode above the loop's crossover,
so the loop is stable on the 50 pF rail} 280 270 0 0 0.15 0.15 {}
C {pfet.sym} 380 120 0 0 {name=NS1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 360 120 0 0 {name=l4 lab=runb}
C {lab_pin.sym} 400 120 0 1 {name=l5 lab=vdd}
T {samples the rail while the ring runs, about
10 kohm; off with both sides at the rail in standby} 420 100 0 0 0.15 0.15 {}
C {capa.sym} 340 -60 0 0 {name=C3 value=\{2p*cscale\} m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l6 lab=vss}
T {held sample: tracks over about 20 ns, which
averages the ring's ripple; leaks a few pA at ss} 180 -20 0 0 0.15 0.15 {}
C {pfet.sym} 580 -300 0 0 {name=NT model=pmos_slvt l=80n nfin=4}
C {lab_pin.sym} 560 -300 0 0 {name=l7 lab=ptune}
C {lab_pin.sym} 600 -300 0 1 {name=l8 lab=vdd}
T {tail: 4/3168 of the header current, so the
amplifier scales with the header} 620 -330 0 0 0.15 0.15 {}
C {pfet.sym} 500 -180 0 0 {name=NPB model=pmos_slvt l=80n nfin=9}
C {lab_pin.sym} 520 -180 0 1 {name=l9 lab=vdd}
C {pfet.sym} 660 -180 0 1 {name=NPA model=pmos_slvt l=80n nfin=10}
C {lab_pin.sym} 680 -180 0 1 {name=l10 lab=vr}
C {lab_pin.sym} 640 -180 0 0 {name=l11 lab=vdd}
T {pair in weak inversion, which keeps the tail in saturation
with the rail at 0.45 V at ss. 10 against 9 fins hold the rail
about 4.4 mV above the sample at tt: the charge that the sink
takes between the ring's start and its own turn-off} 700 -260 0 0 0.15 0.15 {}
C {nfet.sym} 540 -60 0 1 {name=NLO model=nmos_slvt l=80n nfin=1}
C {lab_pin.sym} 520 -60 0 0 {name=l12 lab=vss}
C {nfet.sym} 620 -60 0 0 {name=NLD model=nmos_slvt l=80n nfin=1}
C {lab_pin.sym} 640 -60 0 1 {name=l13 lab=vss}
T {mirror near the sink's current density, so the
output rests where the sink needs its gate} 700 -60 0 0 0.15 0.15 {}
C {lab_wire.sym} 300 250 0 0 {name=l20 lab=x}
C {lab_wire.sym} 440 -180 0 0 {name=l21 lab=g}
C {lab_wire.sym} 560 -240 0 0 {name=l22 lab=tail}
C {lab_wire.sym} 240 295 0 0 {name=l23 lab=replica}
C {lab_wire.sym} 610 -120 0 0 {name=l24 lab=d}
C {lab_wire.sym} -60 340 0 0 {name=l29 lab=runl}
