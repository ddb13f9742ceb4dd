v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -100 -20 -100 {lab=c}
N -20 -240 -20 60 {lab=c}
N -160 180 140 180 {lab=a}
N 140 -160 140 180 {lab=a}
N -160 -320 500 -320 {lab=b}
N 500 -320 500 140 {lab=b}
N 20 -210 20 -200 {lab=s1}
N 20 -200 460 -200 {lab=s1}
N 180 -200 180 -190 {lab=s1}
N 460 -200 460 -190 {lab=s1}
N 180 -130 180 -120 {lab=s2}
N 180 -120 460 -120 {lab=s2}
N 460 -130 460 -120 {lab=s2}
N 340 -120 340 -110 {lab=s2}
N 340 -50 340 0 {lab=x}
N 20 0 660 0 {lab=x}
N 20 0 20 30 {lab=x}
N 180 0 180 30 {lab=x}
N 180 90 180 100 {lab=s3}
N 180 100 460 100 {lab=s3}
N 460 100 460 110 {lab=s3}
N -160 240 940 240 {lab=clk}
N 300 -80 300 240 {lab=clk}
N 620 -220 660 -220 {lab=clk}
N 620 -220 620 240 {lab=clk}
N 620 120 660 120 {lab=clk}
N 940 20 940 240 {lab=clk}
N 700 -190 700 -30 {lab=y}
N 700 30 700 90 {lab=s4}
N 700 -120 840 -120 {lab=y}
N 840 -180 840 140 {lab=y}
N 840 -180 860 -180 {lab=y}
N 840 140 860 140 {lab=y}
N 900 -150 900 -10 {lab=q}
N 900 50 900 110 {lab=s5}
N 900 -80 1120 -80 {lab=q}
N 1060 -80 1060 -10 {lab=q}
N 1020 20 1020 100 {lab=rst}
N 1020 100 1120 100 {lab=rst}
C {iopin.sym} -160 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -160 240 0 0 {name=p3 lab=clk}
C {ipin.sym} -160 180 0 0 {name=p4 lab=a}
C {ipin.sym} -160 -320 0 0 {name=p5 lab=b}
C {ipin.sym} -160 -100 0 0 {name=p6 lab=c}
C {ipin.sym} 1120 100 2 0 {name=p7 lab=rst}
C {opin.sym} 1120 -80 0 0 {name=p8 lab=q}
C {pfet.sym} 0 -240 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l2 lab=vdd}
T {three in series with the clock PMOS,
2 fins each: x still rises in half a
3.6 GHz cycle at ss} -160 -290 0 0 0.15 0.15 {}
C {pfet.sym} 160 -160 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 -160 0 1 {name=l3 lab=vdd}
C {pfet.sym} 480 -160 0 1 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 -160 0 0 {name=l4 lab=vdd}
C {pfet.sym} 320 -80 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -80 0 1 {name=l5 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {nfet.sym} 160 60 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 60 0 1 {name=l8 lab=vss}
C {nfet.sym} 480 140 0 1 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 170 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 460 140 0 0 {name=l10 lab=vss}
T {2 fins: x falls before the clock rises} 200 130 0 0 0.15 0.15 {}
C {pfet.sym} 680 -220 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 -250 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 700 -220 0 1 {name=l12 lab=vdd}
T {precharge, 2 fins} 720 -270 0 0 0.15 0.15 {}
C {nfet.sym} 680 0 0 0 {name=N9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 700 0 0 1 {name=l13 lab=vss}
C {nfet.sym} 680 120 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 700 150 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 700 120 0 1 {name=l15 lab=vss}
T {3 fins: y falls early in the
clock-high phase} 720 40 0 0 0.15 0.15 {}
C {pfet.sym} 880 -180 0 0 {name=N11 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 900 -210 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 900 -180 0 1 {name=l17 lab=vdd}
T {3 fins: q feeds back to the input
stage and drives an inverter} 920 -160 0 0 0.15 0.15 {}
C {nfet.sym} 920 20 0 1 {name=N12 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 900 20 0 0 {name=l18 lab=vss}
C {nfet.sym} 880 140 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 900 170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 900 140 0 1 {name=l20 lab=vss}
C {nfet.sym} 1040 20 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 50 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1060 20 0 1 {name=l22 lab=vss}
T {reset, 1 fin: acts only with the
clock stopped low, while q floats} 1000 150 0 0 0.15 0.15 {}
C {lab_wire.sym} 100 -200 0 0 {name=l23 lab=s1}
C {lab_wire.sym} 260 -120 0 0 {name=l24 lab=s2}
C {lab_wire.sym} 580 0 0 0 {name=l25 lab=x}
C {lab_wire.sym} 320 100 0 0 {name=l26 lab=s3}
C {lab_wire.sym} 780 -120 0 0 {name=l27 lab=y}
C {lab_wire.sym} 700 60 0 1 {name=l28 lab=s4}
C {lab_wire.sym} 900 80 0 1 {name=l29 lab=s5}
