v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Modulator full adder} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=a}
C {ipin.sym} -200 120 0 0 {name=p4 lab=b}
C {ipin.sym} -200 160 0 0 {name=p5 lab=ci}
C {opin.sym} -200 200 0 0 {name=p6 lab=s}
C {opin.sym} -200 240 0 0 {name=p7 lab=co}
C {pfet.sym} 0 0 0 0 {name=NPainv model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ab}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {minimum width, the 1.7 ns cycle needs no more} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=NNainv model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ab}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {minimum width, the 1.7 ns cycle needs no more} 360 40 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=NPbinv model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=bb}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {minimum width, the 1.7 ns cycle needs no more} 660 40 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=NNbinv model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=bb}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {minimum width, the 1.7 ns cycle needs no more} 960 40 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=NPcinv model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=cib}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ci}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {minimum width, the 1.7 ns cycle needs no more} 1260 40 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=NNcinv model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=cib}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ci}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {minimum width, the 1.7 ns cycle needs no more} 1560 40 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=NNxa model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=bb}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=p}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {minimum width, full swing both ways} 60 240 0 0 0.15 0.15 {}
C {pfet.sym} 300 200 0 0 {name=NPxa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=p}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=b}
C {lab_pin.sym} 320 170 0 0 {name=l31 lab=a}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vdd}
T {minimum width, full swing both ways} 360 240 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=NNxab model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=ab}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=b}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=p}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
T {minimum width, full swing both ways} 660 240 0 0 0.15 0.15 {}
C {pfet.sym} 900 200 0 0 {name=NPxab model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=p}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=bb}
C {lab_pin.sym} 920 170 0 0 {name=l39 lab=ab}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=vdd}
T {minimum width, full swing both ways} 960 240 0 0 0.15 0.15 {}
C {pfet.sym} 1200 200 0 0 {name=NPpinv model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 230 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=p}
C {lab_pin.sym} 1220 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vdd}
T {minimum width, the 1.7 ns cycle needs no more} 1260 240 0 0 0.15 0.15 {}
C {nfet.sym} 1500 200 0 0 {name=NNpinv model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=pb}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=p}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
T {minimum width, the 1.7 ns cycle needs no more} 1560 240 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=NNsc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=ci}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=s}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {minimum width, full swing both ways} 60 440 0 0 0.15 0.15 {}
C {pfet.sym} 300 400 0 0 {name=NPsc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 430 0 0 {name=l53 lab=s}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=p}
C {lab_pin.sym} 320 370 0 0 {name=l55 lab=ci}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=vdd}
T {minimum width, full swing both ways} 360 440 0 0 0.15 0.15 {}
C {nfet.sym} 600 400 0 0 {name=NNscb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l57 lab=cib}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=p}
C {lab_pin.sym} 620 430 0 0 {name=l59 lab=s}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=vss}
T {minimum width, full swing both ways} 660 440 0 0 0.15 0.15 {}
C {pfet.sym} 900 400 0 0 {name=NPscb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 430 0 0 {name=l61 lab=s}
C {lab_pin.sym} 880 400 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 920 370 0 0 {name=l63 lab=cib}
C {lab_pin.sym} 920 400 0 0 {name=l64 lab=vdd}
T {minimum width, full swing both ways} 960 440 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=NNca model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l65 lab=ab}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=pb}
C {lab_pin.sym} 1220 430 0 0 {name=l67 lab=cob}
C {lab_pin.sym} 1220 400 0 0 {name=l68 lab=vss}
T {minimum width, full swing both ways} 1260 440 0 0 0.15 0.15 {}
C {pfet.sym} 1500 400 0 0 {name=NPca model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 430 0 0 {name=l69 lab=cob}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=p}
C {lab_pin.sym} 1520 370 0 0 {name=l71 lab=ab}
C {lab_pin.sym} 1520 400 0 0 {name=l72 lab=vdd}
T {minimum width, full swing both ways} 1560 440 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=NNcc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=cib}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=p}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=cob}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {minimum width, full swing both ways} 60 640 0 0 0.15 0.15 {}
C {pfet.sym} 300 600 0 0 {name=NPcc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 630 0 0 {name=l77 lab=cob}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 320 570 0 0 {name=l79 lab=cib}
C {lab_pin.sym} 320 600 0 0 {name=l80 lab=vdd}
T {minimum width, full swing both ways} 360 640 0 0 0.15 0.15 {}
C {pfet.sym} 600 600 0 0 {name=NPcout model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 630 0 0 {name=l81 lab=co}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=cob}
C {lab_pin.sym} 620 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l84 lab=vdd}
T {restores the carry every bit, so no pass chain ripples} 660 640 0 0 0.15 0.15 {}
C {nfet.sym} 900 600 0 0 {name=NNcout model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 570 0 0 {name=l85 lab=co}
C {lab_pin.sym} 880 600 0 0 {name=l86 lab=cob}
C {lab_pin.sym} 920 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l88 lab=vss}
T {restores the carry every bit, so no pass chain ripples} 960 640 0 0 0.15 0.15 {}
