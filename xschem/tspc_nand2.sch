v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -20 -20 -20 {lab=a}
N -20 -160 -20 140 {lab=a}
N -160 -300 340 -300 {lab=b}
N 340 -300 340 60 {lab=b}
N 20 -130 20 -120 {lab=s1}
N 20 -120 300 -120 {lab=s1}
N 300 -130 300 -120 {lab=s1}
N 180 -120 180 -110 {lab=s1}
N 180 -50 180 0 {lab=x}
N 180 0 500 0 {lab=x}
N 300 0 300 30 {lab=x}
N 300 90 300 100 {lab=s3}
N 20 100 300 100 {lab=s3}
N 20 100 20 110 {lab=s3}
N -160 240 780 240 {lab=clk}
N 140 -80 140 240 {lab=clk}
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
C {iopin.sym} -160 -360 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -160 240 0 0 {name=p3 lab=clk}
C {ipin.sym} -160 -20 0 0 {name=p4 lab=a}
C {ipin.sym} -160 -300 0 0 {name=p5 lab=b}
C {ipin.sym} 960 -260 2 0 {name=p6 lab=setb}
C {opin.sym} 960 -80 0 0 {name=p7 lab=q}
C {pfet.sym} 0 -160 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=l2 lab=vdd}
C {pfet.sym} 320 -160 0 1 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 -190 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -160 0 0 {name=l4 lab=vdd}
C {pfet.sym} 160 -80 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 -80 0 1 {name=l5 lab=vdd}
T {2 fins each: x still rises in
half a 3.6 GHz cycle at ss} -160 -250 0 0 0.15 0.15 {}
C {nfet.sym} 320 60 0 1 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 300 60 0 0 {name=l6 lab=vss}
C {nfet.sym} 0 140 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=vss}
T {2 fins: x falls before the clock rises} 40 170 0 0 0.15 0.15 {}
C {pfet.sym} 520 -220 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -250 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 540 -220 0 1 {name=l10 lab=vdd}
T {precharge, 2 fins} 560 -270 0 0 0.15 0.15 {}
C {nfet.sym} 520 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 0 0 1 {name=l11 lab=vss}
C {nfet.sym} 520 120 0 0 {name=N8 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 150 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 540 120 0 1 {name=l13 lab=vss}
T {4 fins, against 1 fin in the output stack:
q holds high through a clock edge while the
last cell is parked, and y must fall before
that stack pulls q down} 560 30 0 0 0.15 0.15 {}
C {pfet.sym} 720 -180 0 0 {name=N9 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 -210 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 740 -180 0 1 {name=l15 lab=vdd}
T {3 fins: q drives the next cell} 760 -160 0 0 0.15 0.15 {}
C {nfet.sym} 760 20 0 1 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 20 0 0 {name=l16 lab=vss}
C {nfet.sym} 720 140 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 170 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 740 140 0 1 {name=l18 lab=vss}
C {pfet.sym} 880 -180 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 -210 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 900 -180 0 1 {name=l20 lab=vdd}
T {set, 1 fin: acts only with the clock
stopped low, while q floats} 820 -340 0 0 0.15 0.15 {}
C {lab_wire.sym} 100 -120 0 0 {name=l21 lab=s1}
C {lab_wire.sym} 420 0 0 0 {name=l22 lab=x}
C {lab_wire.sym} 220 100 0 0 {name=l23 lab=s3}
C {lab_wire.sym} 620 -120 0 0 {name=l24 lab=y}
C {lab_wire.sym} 540 60 0 1 {name=l25 lab=s4}
C {lab_wire.sym} 740 80 0 1 {name=l26 lab=s5}
