v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim ladder} -480 -880 0 0 0.4 0.4 {}
T {force 0 releases the output and unpowers the string, 1 forces 0.35 vdd, 2 forces 0.50 vdd and 3 forces 0.65 vdd.
Released, the string rests at vss through the footer, so each transmission gate's PMOS sits with its gate above its
source and only the high-threshold NMOS leaks into the held filter.} -480 -830 0 0 0.2 0.2 {}
C {iopin.sym} -480 -700 0 1 {name=p0 lab=vdd}
C {iopin.sym} -480 640 0 1 {name=p1 lab=vss}
C {ipin.sym} -480 -460 0 0 {name=p2 lab=force0}
C {ipin.sym} -480 -640 0 0 {name=p3 lab=force1}
C {iopin.sym} 950 500 0 0 {name=p4 lab=out}
N -480 -700 1100 -700 {lab=vdd}
N -480 640 1100 640 {lab=vss}

T {Decode} -480 -760 0 0 0.3 0.3 {}
N -480 -640 -300 -640 {lab=force1}
N -300 -640 20 -640 {lab=force1}
N -300 -640 -300 -560 {lab=force1}
N -300 -560 -220 -560 {lab=force1}
C {inv.sym} -180 -560 0 0 {name=xf1b wn=1 wp=1}
C {lab_pin.sym} -180 -600 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -520 0 0 {name=l2 lab=vss}
T {static, minimum size} -260 -498 0 0 0.15 0.15 {}
N -140 -560 -20 -560 {lab=force1b}
N -480 -460 -300 -460 {lab=force0}
N -300 -460 -60 -460 {lab=force0}
N -300 -460 -300 -380 {lab=force0}
N -300 -380 -220 -380 {lab=force0}
C {inv.sym} -180 -380 0 0 {name=xf0b wn=1 wp=1}
C {lab_pin.sym} -180 -420 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -180 -340 0 0 {name=l4 lab=vss}
T {static, minimum size} -260 -318 0 0 0.15 0.15 {}
N -140 -380 -100 -380 {lab=force0b}

N -100 -380 -100 -110 {lab=force0b}
N -100 -110 -100 330 {lab=force0b}
N -60 -460 -60 -330 {lab=force0}
N -60 -330 -60 110 {lab=force0}
N -20 -560 -20 -90 {lab=force1b}
N -20 -90 -20 130 {lab=force1b}
N 20 -640 20 -310 {lab=force1}
N 20 -310 20 350 {lab=force1}

N -60 -330 100 -330 {lab=force0}
N 20 -310 100 -310 {lab=force1}
C {nor2.sym} 140 -320 0 0 {name=xenb wn=1 wp=2}
C {lab_pin.sym} 140 -360 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 140 -280 0 0 {name=l6 lab=vss}
T {wp=2 for the series PMOS; powers the string for any tap} 100 -262 0 0 0.15 0.15 {}
N 180 -320 1060 -320 {lab=enableb}

T {code 3} 100 -175 0 0 0.15 0.15 {}
N -100 -110 100 -110 {lab=force0b}
N -20 -90 100 -90 {lab=force1b}
C {nor2.sym} 140 -100 0 0 {name=xs65 wn=1 wp=2}
C {lab_pin.sym} 140 -140 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 140 -60 0 0 {name=l8 lab=vss}
T {wp=2 for the series PMOS} 100 -38 0 0 0.15 0.15 {}
N 180 -100 220 -100 {lab=sel65}
N 220 -100 260 -100 {lab=sel65}
C {inv.sym} 300 -100 0 0 {name=xs65b wn=1 wp=1}
C {lab_pin.sym} 300 -140 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -60 0 0 {name=l10 lab=vss}
T {minimum size} 290 -38 0 0 0.15 0.15 {}
N 220 -100 220 -20 {lab=sel65}
N 220 -20 540 -20 {lab=sel65}
N 340 -100 700 -100 {lab=sel65b}
N 700 -100 700 -20 {lab=sel65b}
N 700 -20 740 -20 {lab=sel65b}

T {code 2} 100 45 0 0 0.15 0.15 {}
N -60 110 100 110 {lab=force0}
N -20 130 100 130 {lab=force1b}
C {nor2.sym} 140 120 0 0 {name=xs50 wn=1 wp=2}
C {lab_pin.sym} 140 80 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 140 160 0 0 {name=l12 lab=vss}
T {wp=2 for the series PMOS} 100 182 0 0 0.15 0.15 {}
N 180 120 220 120 {lab=sel50}
N 220 120 260 120 {lab=sel50}
C {inv.sym} 300 120 0 0 {name=xs50b wn=1 wp=1}
C {lab_pin.sym} 300 80 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 300 160 0 0 {name=l14 lab=vss}
T {minimum size} 290 182 0 0 0.15 0.15 {}
N 220 120 220 200 {lab=sel50}
N 220 200 540 200 {lab=sel50}
N 340 120 700 120 {lab=sel50b}
N 700 120 700 200 {lab=sel50b}
N 700 200 740 200 {lab=sel50b}

T {code 1} 100 265 0 0 0.15 0.15 {}
N -100 330 100 330 {lab=force0b}
N 20 350 100 350 {lab=force1}
C {nor2.sym} 140 340 0 0 {name=xs35 wn=1 wp=2}
C {lab_pin.sym} 140 300 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 140 380 0 0 {name=l16 lab=vss}
T {wp=2 for the series PMOS} 100 402 0 0 0.15 0.15 {}
N 180 340 220 340 {lab=sel35}
N 220 340 260 340 {lab=sel35}
C {inv.sym} 300 340 0 0 {name=xs35b wn=1 wp=1}
C {lab_pin.sym} 300 300 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 300 380 0 0 {name=l18 lab=vss}
T {minimum size} 290 402 0 0 0.15 0.15 {}
N 220 340 220 420 {lab=sel35}
N 220 420 540 420 {lab=sel35}
N 340 340 700 340 {lab=sel35b}
N 700 340 700 420 {lab=sel35b}
N 700 420 740 420 {lab=sel35b}

T {Tap switches} 540 -240 0 0 0.3 0.3 {}
T {sram NMOS for little leakage when released, rvt PMOS, 6 fins each for about 4 kohm} 540 -200 0 0 0.15 0.15 {}
N 580 -50 580 -80 {lab=tap65}
N 580 -80 780 -80 {lab=tap65}
N 780 -80 780 -50 {lab=tap65}
N 780 -80 1100 -80 {lab=tap65}
C {nfet.sym} 560 -20 0 0 {name=NG65N model=nmos_sram l=20n nfin=6}
C {lab_pin.sym} 580 -20 0 1 {name=l19 lab=vss}
C {pfet.sym} 760 -20 0 0 {name=NG65P model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 780 -20 0 1 {name=l20 lab=vdd}
N 580 10 580 40 {lab=out}
N 580 40 780 40 {lab=out}
N 780 10 780 40 {lab=out}
N 780 40 950 40 {lab=out}
T {6 fins: about 4 kohm} 590 50 0 0 0.15 0.15 {}

N 580 170 580 140 {lab=tap50}
N 580 140 780 140 {lab=tap50}
N 780 140 780 170 {lab=tap50}
N 780 140 1100 140 {lab=tap50}
C {nfet.sym} 560 200 0 0 {name=NG50N model=nmos_sram l=20n nfin=6}
C {lab_pin.sym} 580 200 0 1 {name=l21 lab=vss}
C {pfet.sym} 760 200 0 0 {name=NG50P model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 780 200 0 1 {name=l22 lab=vdd}
N 580 230 580 260 {lab=out}
N 580 260 780 260 {lab=out}
N 780 230 780 260 {lab=out}
N 780 260 950 260 {lab=out}
T {6 fins: about 4 kohm} 590 270 0 0 0.15 0.15 {}

N 580 390 580 360 {lab=tap35}
N 580 360 780 360 {lab=tap35}
N 780 360 780 390 {lab=tap35}
N 780 360 1100 360 {lab=tap35}
C {nfet.sym} 560 420 0 0 {name=NG35N model=nmos_sram l=20n nfin=6}
C {lab_pin.sym} 580 420 0 1 {name=l23 lab=vss}
C {pfet.sym} 760 420 0 0 {name=NG35P model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 780 420 0 1 {name=l24 lab=vdd}
N 580 450 580 480 {lab=out}
N 580 480 780 480 {lab=out}
N 780 450 780 480 {lab=out}
N 780 480 950 480 {lab=out}
T {6 fins: about 4 kohm} 590 490 0 0 0.15 0.15 {}

N 950 40 950 260 {lab=out}
N 950 260 950 480 {lab=out}
N 950 480 950 500 {lab=out}

T {String} 1160 -420 0 0 0.3 0.3 {}
C {pfet.sym} 1080 -320 0 0 {name=NTOP model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1100 -320 0 1 {name=l25 lab=vdd}
T {wide: its drop at 58 uA moves the taps by under 2 mV} 1210 -330 0 0 0.15 0.15 {}
N 1100 -700 1100 -350 {lab=vdd}
N 1100 -290 1100 -210 {lab=top}
C {res.sym} 1100 -180 0 0 {name=RLAD4 value=\{4.2k*rscale\} m=1}
T {0.35 of the string} 1210 -190 0 0 0.15 0.15 {}
N 1100 -150 1100 -80 {lab=tap65}
N 1100 -80 1100 0 {lab=tap65}
C {lab_pin.sym} 1100 -80 0 1 {name=l28 lab=tap65}
C {res.sym} 1100 30 0 0 {name=RLAD3 value=\{1.8k*rscale\} m=1}
T {0.15} 1210 20 0 0 0.15 0.15 {}
N 1100 60 1100 140 {lab=tap50}
N 1100 140 1100 220 {lab=tap50}
C {lab_pin.sym} 1100 140 0 1 {name=l29 lab=tap50}
C {res.sym} 1100 250 0 0 {name=RLAD2 value=\{1.8k*rscale\} m=1}
T {0.15} 1210 240 0 0 0.15 0.15 {}
N 1100 280 1100 360 {lab=tap35}
N 1100 360 1100 420 {lab=tap35}
C {lab_pin.sym} 1100 360 0 1 {name=l30 lab=tap35}
C {res.sym} 1100 450 0 0 {name=RLAD1 value=\{4.2k*rscale\} m=1}
T {0.35} 1210 440 0 0 0.15 0.15 {}
N 1100 480 1100 530 {lab=bottom}
C {nfet.sym} 1080 560 0 0 {name=NBOT model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1060 560 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1100 560 0 1 {name=l27 lab=vss}
T {always on: holds the released string at vss; drop matched to NTOP} 1210 550 0 0 0.15 0.15 {}
N 1100 590 1100 640 {lab=vss}
