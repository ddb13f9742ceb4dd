v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim ladder} -240 -560 0 0 0.4 0.4 {}
T {force 0 releases the output and unpowers the string, 1 forces 0.35 vdd, 2 forces 0.50 vdd and 3 forces 0.65 vdd.
Released, the string rests at vss through the footer, so each transmission gate's PMOS sits with its gate above its
source and only the high-threshold NMOS leaks into the held filter.} -240 -510 0 0 0.2 0.2 {}
C {iopin.sym} -240 -420 0 1 {name=p0 lab=vdd}
C {iopin.sym} -240 300 0 1 {name=p1 lab=vss}
C {ipin.sym} -240 -300 0 0 {name=p2 lab=force0}
C {ipin.sym} -240 -200 0 0 {name=p3 lab=force1}
C {iopin.sym} 1420 140 0 0 {name=p4 lab=out}
N -240 -420 700 -420 {lab=vdd}
N -240 300 700 300 {lab=vss}

T {Decode} -240 -460 0 0 0.3 0.3 {}
N -240 -300 -120 -300 {lab=force0}
N -240 -200 -120 -200 {lab=force1}
C {inv.sym} -80 -300 0 0 {name=xf0b wn=1 wp=1}
C {lab_pin.sym} -80 -340 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -260 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -40 -300 0 1 {name=l3 lab=force0b}
C {inv.sym} -80 -200 0 0 {name=xf1b wn=1 wp=1}
C {lab_pin.sym} -80 -240 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -80 -160 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -40 -200 0 1 {name=l6 lab=force1b}
C {lab_pin.sym} -160 -300 0 1 {name=l7 lab=force0}
C {lab_pin.sym} -160 -200 0 1 {name=l8 lab=force1}
T {static, minimum size} -120 -140 0 0 0.15 0.15 {}
C {nor2.sym} 300 -320 0 0 {name=xenb wn=1 wp=2}
C {lab_pin.sym} 300 -360 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -280 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 260 -330 0 0 {name=l11 lab=force0}
C {lab_pin.sym} 260 -310 0 0 {name=l12 lab=force1}
T {powers the string for any tap} 220 -380 0 0 0.15 0.15 {}
C {nor2.sym} -80 -40 0 0 {name=xs35 wn=1 wp=2}
C {lab_pin.sym} -80 -80 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -80 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -120 -50 0 0 {name=l15 lab=force0b}
C {lab_pin.sym} -120 -30 0 0 {name=l16 lab=force1}
N -40 -40 20 -40 {lab=sel35}
C {lab_pin.sym} 20 -40 0 1 {name=l17 lab=sel35}
C {inv.sym} 120 -40 0 0 {name=xs35b wn=1 wp=1}
N 20 -40 80 -40 {lab=sel35}
C {lab_pin.sym} 120 -80 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 160 -40 0 1 {name=l20 lab=sel35b}
T {code 1} -180 -70 0 0 0.15 0.15 {}
C {nor2.sym} -80 60 0 0 {name=xs50 wn=1 wp=2}
C {lab_pin.sym} -80 20 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -80 100 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -120 50 0 0 {name=l23 lab=force0}
C {lab_pin.sym} -120 70 0 0 {name=l24 lab=force1b}
N -40 60 20 60 {lab=sel50}
C {lab_pin.sym} 20 60 0 1 {name=l25 lab=sel50}
C {inv.sym} 120 60 0 0 {name=xs50b wn=1 wp=1}
N 20 60 80 60 {lab=sel50}
C {lab_pin.sym} 120 20 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 160 60 0 1 {name=l28 lab=sel50b}
T {code 2} -180 30 0 0 0.15 0.15 {}
C {nor2.sym} -80 180 0 0 {name=xs65 wn=1 wp=2}
C {lab_pin.sym} -80 140 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -80 220 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -120 170 0 0 {name=l31 lab=force0b}
C {lab_pin.sym} -120 190 0 0 {name=l32 lab=force1b}
N -40 180 20 180 {lab=sel65}
C {lab_pin.sym} 20 180 0 1 {name=l33 lab=sel65}
C {inv.sym} 120 180 0 0 {name=xs65b wn=1 wp=1}
N 20 180 80 180 {lab=sel65}
C {lab_pin.sym} 120 140 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 120 220 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 160 180 0 1 {name=l36 lab=sel65b}
T {code 3} -180 150 0 0 0.15 0.15 {}

T {String} 520 -460 0 0 0.3 0.3 {}
N 340 -320 540 -320 {lab=enableb}
C {lab_pin.sym} 420 -320 0 1 {name=l37 lab=enableb}
C {pfet.sym} 580 -320 0 0 {name=NTOP model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 600 -320 0 1 {name=l38 lab=vdd}
T {wide: its drop at 58 uA moves the taps by under 2 mV} 620 -370 0 0 0.15 0.15 {}
N 540 -320 560 -320 {lab=enableb}
N 600 -420 600 -350 {lab=vdd}
N 600 -290 600 -270 {lab=top}
C {res.sym} 600 -240 0 0 {name=RLAD4 value=\{4.2k*rscale\} m=1}
T {0.35 of the string} 620 -250 0 0 0.15 0.15 {}
N 600 -210 600 -200 {lab=tap65}
N 600 -200 600 -190 {lab=tap65}
C {res.sym} 600 -160 0 0 {name=RLAD3 value=\{1.8k*rscale\} m=1}
T {0.15} 620 -170 0 0 0.15 0.15 {}
N 600 -130 600 -120 {lab=tap50}
N 600 -120 600 -110 {lab=tap50}
C {res.sym} 600 -80 0 0 {name=RLAD2 value=\{1.8k*rscale\} m=1}
T {0.15} 620 -90 0 0 0.15 0.15 {}
N 600 -50 600 -40 {lab=tap35}
N 600 -40 600 -30 {lab=tap35}
C {res.sym} 600 0 0 0 {name=RLAD1 value=\{4.2k*rscale\} m=1}
T {0.35} 620 -10 0 0 0.15 0.15 {}
N 600 30 600 60 {lab=bottom}
C {nfet.sym} 580 90 0 0 {name=NBOT model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 560 90 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 600 90 0 1 {name=l40 lab=vss}
T {always on: holds the released string at vss; drop matched to NTOP} 620 100 0 0 0.15 0.15 {}
N 600 120 600 300 {lab=vss}

T {Tap switches} 800 -460 0 0 0.3 0.3 {}
T {sram NMOS for little leakage when released, rvt PMOS, 6 fins each for about 4 kohm} 800 -440 0 0 0.15 0.15 {}
N 600 -40 850 -40 {lab=tap35}
N 850 -40 850 30 {lab=tap35}
N 820 30 850 30 {lab=tap35}
N 850 30 880 30 {lab=tap35}
C {nfet.sym} 800 60 0 0 {name=NG35N model=nmos_sram l=20n nfin=6}
C {lab_pin.sym} 780 60 0 0 {name=l41 lab=sel35}
C {lab_pin.sym} 820 60 0 1 {name=l42 lab=vss}
C {pfet.sym} 900 60 0 1 {name=NG35P model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 920 60 0 1 {name=l43 lab=sel35b}
C {lab_pin.sym} 880 60 0 0 {name=l44 lab=vdd}
N 820 90 850 90 {lab=out}
N 850 90 880 90 {lab=out}
N 850 90 850 140 {lab=out}
N 600 -120 1090 -120 {lab=tap50}
N 1090 -120 1090 30 {lab=tap50}
N 1060 30 1090 30 {lab=tap50}
N 1090 30 1120 30 {lab=tap50}
C {nfet.sym} 1040 60 0 0 {name=NG50N model=nmos_sram l=20n nfin=6}
C {lab_pin.sym} 1020 60 0 0 {name=l45 lab=sel50}
C {lab_pin.sym} 1060 60 0 1 {name=l46 lab=vss}
C {pfet.sym} 1140 60 0 1 {name=NG50P model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1160 60 0 1 {name=l47 lab=sel50b}
C {lab_pin.sym} 1120 60 0 0 {name=l48 lab=vdd}
N 1060 90 1090 90 {lab=out}
N 1090 90 1120 90 {lab=out}
N 1090 90 1090 140 {lab=out}
N 600 -200 1330 -200 {lab=tap65}
N 1330 -200 1330 30 {lab=tap65}
N 1300 30 1330 30 {lab=tap65}
N 1330 30 1360 30 {lab=tap65}
C {nfet.sym} 1280 60 0 0 {name=NG65N model=nmos_sram l=20n nfin=6}
C {lab_pin.sym} 1260 60 0 0 {name=l49 lab=sel65}
C {lab_pin.sym} 1300 60 0 1 {name=l50 lab=vss}
C {pfet.sym} 1380 60 0 1 {name=NG65P model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1400 60 0 1 {name=l51 lab=sel65b}
C {lab_pin.sym} 1360 60 0 0 {name=l52 lab=vdd}
N 1300 90 1330 90 {lab=out}
N 1330 90 1360 90 {lab=out}
N 1330 90 1330 140 {lab=out}
N 850 140 1090 140 {lab=out}
N 1090 140 1330 140 {lab=out}
N 1330 140 1420 140 {lab=out}
C {lab_pin.sym} 600 -200 0 0 {name=l53 lab=tap65}
C {lab_pin.sym} 600 -120 0 0 {name=l54 lab=tap50}
C {lab_pin.sym} 600 -40 0 0 {name=l55 lab=tap35}
