v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Modulator flip-flop, preset 1} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=d}
C {ipin.sym} -200 120 0 0 {name=p4 lab=clock}
C {ipin.sym} -200 160 0 0 {name=p5 lab=clockb}
C {ipin.sym} -200 200 0 0 {name=p6 lab=reset}
C {ipin.sym} -200 240 0 0 {name=p7 lab=resetb}
C {opin.sym} -200 280 0 0 {name=p8 lab=q}
C {nfet.sym} 0 0 0 0 {name=NNm model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clockb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=m1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {master input, open while clock is low} 60 40 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=NPm model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=m1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clock}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=d}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {master input, open while clock is low} 360 40 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=NPmga model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=m2}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=m1}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=mg_stack}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {master NOR, reset pulls m2 low for a stored 1} 660 40 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=NPmgb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=mg_stack}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=reset}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {master NOR, reset pulls m2 low for a stored 1} 960 40 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=NNmga model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=m2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=m1}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {master NOR, reset pulls m2 low for a stored 1} 1260 40 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=NNmgb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=m2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=reset}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {master NOR, reset pulls m2 low for a stored 1} 1560 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=NPmk model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=m3}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=m2}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {keeper, clocked off while the latch is written, so never ratioed} 60 240 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=NNmk model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=m3}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=m2}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
T {keeper, clocked off while the latch is written, so never ratioed} 360 240 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=NNmf model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=m3}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=clock}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=m1}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
T {keeper, clocked off while the latch is written, so never ratioed} 660 240 0 0 0.15 0.15 {}
C {pfet.sym} 900 200 0 0 {name=NPmf model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=clockb}
C {lab_pin.sym} 920 170 0 0 {name=l39 lab=m3}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=vdd}
T {keeper, clocked off while the latch is written, so never ratioed} 960 240 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=NNs model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=m2}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=clock}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=s1}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
T {slave input, open while clock is high} 1260 240 0 0 0.15 0.15 {}
C {pfet.sym} 1500 200 0 0 {name=NPs model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 230 0 0 {name=l45 lab=s1}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=clockb}
C {lab_pin.sym} 1520 170 0 0 {name=l47 lab=m2}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=vdd}
T {slave input, open while clock is high} 1560 240 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=NPsga model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=q}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=s1}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {slave NAND, drives q and the next stage} 60 440 0 0 0.15 0.15 {}
C {pfet.sym} 300 400 0 0 {name=NPsgb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 430 0 0 {name=l53 lab=q}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=resetb}
C {lab_pin.sym} 320 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=vdd}
T {slave NAND, drives q and the next stage} 360 440 0 0 0.15 0.15 {}
C {nfet.sym} 600 400 0 0 {name=NNsga model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l57 lab=q}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=s1}
C {lab_pin.sym} 620 430 0 0 {name=l59 lab=sg_stack}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=vss}
T {slave NAND, drives q and the next stage} 660 440 0 0 0.15 0.15 {}
C {nfet.sym} 900 400 0 0 {name=NNsgb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 370 0 0 {name=l61 lab=sg_stack}
C {lab_pin.sym} 880 400 0 0 {name=l62 lab=resetb}
C {lab_pin.sym} 920 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l64 lab=vss}
T {slave NAND, drives q and the next stage} 960 440 0 0 0.15 0.15 {}
C {pfet.sym} 1200 400 0 0 {name=NPsk model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 430 0 0 {name=l65 lab=s3}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1220 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l68 lab=vdd}
T {keeper, clocked off while the latch is written, so never ratioed} 1260 440 0 0 0.15 0.15 {}
C {nfet.sym} 1500 400 0 0 {name=NNsk model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 370 0 0 {name=l69 lab=s3}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1520 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l72 lab=vss}
T {keeper, clocked off while the latch is written, so never ratioed} 1560 440 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=NNsf model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=s3}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=clockb}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=s1}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {keeper, clocked off while the latch is written, so never ratioed} 60 640 0 0 0.15 0.15 {}
C {pfet.sym} 300 600 0 0 {name=NPsf model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 630 0 0 {name=l77 lab=s1}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=clock}
C {lab_pin.sym} 320 570 0 0 {name=l79 lab=s3}
C {lab_pin.sym} 320 600 0 0 {name=l80 lab=vdd}
T {keeper, clocked off while the latch is written, so never ratioed} 360 640 0 0 0.15 0.15 {}
