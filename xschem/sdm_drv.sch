v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Modulator clock and reset drivers} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 120 0 0 {name=p4 lab=rst}
C {opin.sym} -200 160 0 0 {name=p5 lab=clock}
C {opin.sym} -200 200 0 0 {name=p6 lab=clockb}
C {opin.sym} -200 240 0 0 {name=p7 lab=reset}
C {opin.sym} -200 280 0 0 {name=p8 lab=resetb}
C {pfet.sym} 0 0 0 0 {name=NPck1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clockb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {one gate on fdiv, light load for the divider} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=NNck1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=clockb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {one gate on fdiv, light load for the divider} 360 40 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=NPck2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=clock}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clockb}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {drives five slave and master TG pairs} 660 40 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=NNck2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=clock}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=clockb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {drives five slave and master TG pairs} 960 40 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=NPrs1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=resetb}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {reset is slow, minimum width} 1260 40 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=NNrs1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=resetb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {reset is slow, minimum width} 1560 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=NPrs2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=reset}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=resetb}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {reset is slow, minimum width} 60 240 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=NNrs2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=reset}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=resetb}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
T {reset is slow, minimum width} 360 240 0 0 0.15 0.15 {}
