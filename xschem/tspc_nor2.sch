v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -100 -20 -100 {lab=a}
N -20 -240 -20 120 {lab=a}
N -160 180 140 180 {lab=b}
N 140 -160 140 180 {lab=b}
N 20 -210 20 -200 {lab=s1}
N 20 -200 180 -200 {lab=s1}
N 180 -200 180 -190 {lab=s1}
N 180 -130 180 -120 {lab=s2}
N 180 -120 340 -120 {lab=s2}
N 340 -120 340 -110 {lab=s2}
N 340 -50 340 40 {lab=x}
N 20 40 340 40 {lab=x}
N 20 40 20 90 {lab=x}
N 180 40 180 90 {lab=x}
N 340 0 500 0 {lab=x}
N -160 240 780 240 {lab=clk}
N 280 -80 300 -80 {lab=clk}
N 280 -80 280 240 {lab=clk}
N 460 -220 500 -220 {lab=clk}
N 460 -220 460 240 {lab=clk}
N 460 120 500 120 {lab=clk}
N 780 20 780 240 {lab=clk}
N 540 -190 540 -30 {lab=y}
N 540 30 540 90 {lab=s4}
N 540 -120 680 -120 {lab=y}
N 680 -180 680 140 {lab=y}
N 680 -180 700 -180 {lab=y}
N 680 140 700 140 {lab=y}
N 740 -150 740 -10 {lab=q}
N 740 50 740 110 {lab=s5}
N 740 -80 960 -80 {lab=q}
N 900 -150 900 -80 {lab=q}
N 860 -260 860 -180 {lab=setb}
N 860 -260 960 -260 {lab=setb}
C {iopin.sym} -160 -320 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -160 240 0 0 {name=p3 lab=clk}
C {ipin.sym} -160 -100 0 0 {name=p4 lab=a}
C {ipin.sym} -160 180 0 0 {name=p5 lab=b}
C {ipin.sym} 960 -260 2 0 {name=p6 lab=setb}
C {opin.sym} 960 -80 0 0 {name=p7 lab=q}
C {pfet.sym} 0 -240 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l2 lab=vdd}
T {input stack of three, 2 fins each:
x still rises in half a 3.6 GHz cycle at ss} -160 -290 0 0 0.15 0.15 {}
C {pfet.sym} 160 -160 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 -160 0 1 {name=l3 lab=vdd}
C {pfet.sym} 320 -80 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -80 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 120 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=vss}
C {nfet.sym} 160 120 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 120 0 1 {name=l8 lab=vss}
T {2 fins: x falls before the clock rises} 200 140 0 0 0.15 0.15 {}
C {pfet.sym} 520 -220 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -250 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 540 -220 0 1 {name=l10 lab=vdd}
T {precharge, 2 fins} 560 -270 0 0 0.15 0.15 {}
C {nfet.sym} 520 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 0 0 1 {name=l11 lab=vss}
C {nfet.sym} 520 120 0 0 {name=N8 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 150 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 540 120 0 1 {name=l13 lab=vss}
T {3 fins: y falls early in the
clock-high phase} 560 40 0 0 0.15 0.15 {}
C {pfet.sym} 720 -180 0 0 {name=N9 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 -210 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 740 -180 0 1 {name=l15 lab=vdd}
T {3 fins: q drives a clock or
the output buffer} 760 -160 0 0 0.15 0.15 {}
C {nfet.sym} 760 20 0 1 {name=N10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 20 0 0 {name=l16 lab=vss}
C {nfet.sym} 720 140 0 0 {name=N11 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 170 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 740 140 0 1 {name=l18 lab=vss}
C {pfet.sym} 880 -180 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 -210 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 900 -180 0 1 {name=l20 lab=vdd}
T {set, 1 fin: acts only with the clock
stopped low, while q floats} 820 -340 0 0 0.15 0.15 {}
C {lab_wire.sym} 100 -200 0 0 {name=l21 lab=s1}
C {lab_wire.sym} 260 -120 0 0 {name=l22 lab=s2}
C {lab_wire.sym} 420 0 0 0 {name=l23 lab=x}
C {lab_wire.sym} 620 -120 0 0 {name=l24 lab=y}
C {lab_wire.sym} 540 60 0 1 {name=l25 lab=s4}
C {lab_wire.sym} 740 80 0 1 {name=l26 lab=s5}
