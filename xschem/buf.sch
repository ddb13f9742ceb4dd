v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=in}
C {opin.sym} -200 120 0 0 {name=p3 lab=out}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=stage1}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
T {small load on the oscillator tap} -40 45 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=stage1}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
T {small load on the oscillator tap} 260 45 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=stage1}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=stage2}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd}
T {fan-out of about 3.3} 560 45 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=NN2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=stage2}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
T {fan-out of about 3.3} 860 45 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=stage2}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=stage3}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vdd}
T {fan-out of about 3.3} 1160 45 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=NN3 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=stage3}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=stage2}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vss}
T {fan-out of about 3.3} 1460 45 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=NP4 model=pmos_lvt l=20n nfin=130}
C {lab_pin.sym} 1820 -30 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=stage3}
C {lab_pin.sym} 1820 30 0 1 {name=l26 lab=stage4}
C {lab_pin.sym} 1820 0 0 1 {name=l27 lab=vdd}
T {fan-out of about 3.3} 1760 45 0 0 0.15 0.15 {}
C {nfet.sym} 2100 0 0 0 {name=NN4 model=nmos_lvt l=20n nfin=130}
C {lab_pin.sym} 2120 -30 0 1 {name=l28 lab=stage4}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=stage3}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l31 lab=vss}
T {fan-out of about 3.3} 2060 45 0 0 0.15 0.15 {}
C {pfet.sym} 0 220 0 0 {name=NP5 model=pmos_lvt l=20n nfin=420}
C {lab_pin.sym} 20 190 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l33 lab=stage4}
C {lab_pin.sym} 20 250 0 1 {name=l34 lab=stage5}
C {lab_pin.sym} 20 220 0 1 {name=l35 lab=vdd}
T {fan-out of about 3.3} -40 265 0 0 0.15 0.15 {}
C {nfet.sym} 300 220 0 0 {name=NN5 model=nmos_lvt l=20n nfin=420}
C {lab_pin.sym} 320 190 0 1 {name=l36 lab=stage5}
C {lab_pin.sym} 280 220 0 0 {name=l37 lab=stage4}
C {lab_pin.sym} 320 250 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 320 220 0 1 {name=l39 lab=vss}
T {fan-out of about 3.3} 260 265 0 0 0.15 0.15 {}
C {pfet.sym} 600 220 0 0 {name=NP6 model=pmos_lvt l=20n nfin=1000}
C {lab_pin.sym} 620 190 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 580 220 0 0 {name=l41 lab=stage5}
C {lab_pin.sym} 620 250 0 1 {name=l42 lab=out}
C {lab_pin.sym} 620 220 0 1 {name=l43 lab=vdd}
T {drives the 1 pF clock root} 560 265 0 0 0.15 0.15 {}
C {nfet.sym} 900 220 0 0 {name=NN6 model=nmos_lvt l=20n nfin=1000}
C {lab_pin.sym} 920 190 0 1 {name=l44 lab=out}
C {lab_pin.sym} 880 220 0 0 {name=l45 lab=stage5}
C {lab_pin.sym} 920 250 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 920 220 0 1 {name=l47 lab=vss}
T {drives the 1 pF clock root} 860 265 0 0 0.15 0.15 {}
