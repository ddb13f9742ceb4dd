v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 560 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -560 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -400 500 0 0 {name=p5 lab=nbias}
C {opin.sym} 1300 100 0 0 {name=p6 lab=ptune}
N -400 -640 580 -640 {lab=vdd}
N 580 -640 760 -640 {lab=vdd}
N 760 -640 960 -640 {lab=vdd}
N 960 -640 1160 -640 {lab=vdd}

N -400 -560 -80 -560 {lab=vctrl}
N -80 -560 -80 -200 {lab=vctrl}
N -80 -200 -80 180 {lab=vctrl}
N -400 -480 -340 -480 {lab=ref}
N -340 -480 -140 -480 {lab=ref}
N -140 -480 -140 -400 {lab=ref}
N -140 -400 -140 300 {lab=ref}
N -340 -480 -340 -420 {lab=ref}
N -340 -420 -320 -420 {lab=ref}
C {inv.sym} -280 -420 0 0 {name=xinv wn=2 wp=2}
C {lab_pin.sym} -280 -460 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -380 0 0 {name=l2 lab=vss}
T {2/2: drives only four switch gates} -370 -350 0 0 0.15 0.15 {}
N -240 -420 -200 -420 {lab=refb}
N -200 -420 -200 -300 {lab=refb}
N -200 -300 -200 420 {lab=refb}

N 580 -640 580 -590 {lab=vdd}
C {res.sym} 580 -560 0 0 {name=Rp value=\{1k*rscale\} m=1}
N 580 -530 580 -460 {lab=vddp}
N 80 -460 120 -460 {lab=vddp}
C {lab_pin.sym} 80 -460 0 0 {name=l21 lab=vddp}
N 120 -460 240 -460 {lab=vddp}
N 240 -460 360 -460 {lab=vddp}
N 360 -460 480 -460 {lab=vddp}
N 480 -460 580 -460 {lab=vddp}
N 480 -460 480 -430 {lab=vddp}
C {capa.sym} 480 -400 0 0 {name=Cp value=\{20p*cscale\} m=1}
C {lab_pin.sym} 480 -370 0 1 {name=l3 lab=vss}
T {the p half's resistor works from vdd filtered at 8 MHz,
so that supply ripple does not reach the tuning current} 500 -350 0 0 0.15 0.15 {}

N 120 -460 120 -430 {lab=vddp}
N -140 -400 80 -400 {lab=ref}
C {pfet.sym} 100 -400 0 0 {name=NS4 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 120 -400 0 1 {name=l4 lab=vddp}
N 120 -370 120 -350 {lab=cp}
N 120 -350 120 -330 {lab=cp}
N 120 -350 240 -350 {lab=cp}
N 240 -350 240 -370 {lab=cp}
N 240 -430 240 -460 {lab=vddp}
C {capa.sym} 240 -400 0 0 {name=Cdp value=\{420f*cscale\} m=1}
N -200 -300 80 -300 {lab=refb}
C {pfet.sym} 100 -300 0 0 {name=NS3 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 120 -300 0 1 {name=l5 lab=vddp}
N 120 -270 120 -250 {lab=ps}
N 120 -250 120 -230 {lab=ps}
N 120 -250 360 -250 {lab=ps}
N 360 -250 360 -270 {lab=ps}
N 360 -330 360 -460 {lab=vddp}
C {capa.sym} 360 -300 0 0 {name=Chp value=\{1.6p*cscale\} m=1}
T {the p half's resistor, mirror of the n half's} 380 -240 0 0 0.15 0.15 {}
N -80 -200 80 -200 {lab=vctrl}
C {pfet.sym} 100 -200 0 0 {name=NP2 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 120 -200 0 1 {name=l6 lab=vddp}
T {p half, steep at low vctrl} 235 -205 0 0 0.15 0.15 {}
N 120 -170 120 -120 {lab=ndiode}
N 120 -120 120 -90 {lab=ndiode}
N 60 -120 120 -120 {lab=ndiode}
N 60 -120 60 -60 {lab=ndiode}
N 60 -60 80 -60 {lab=ndiode}
N 120 -120 220 -120 {lab=ndiode}
N 220 -120 220 -60 {lab=ndiode}
N 220 -60 720 -60 {lab=ndiode}
C {nfet.sym} 100 -60 0 0 {name=NN3 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 120 -60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -30 0 1 {name=l8 lab=vss}

C {nfet.sym} 740 -60 0 0 {name=NN4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 760 -60 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 760 -30 0 1 {name=l10 lab=vss}
T {unity mirrors fold the p half back into psum} 770 -10 0 0 0.15 0.15 {}
N 760 -90 760 -500 {lab=pdiode}
N 760 -500 760 -530 {lab=pdiode}
N 760 -640 760 -590 {lab=vdd}
C {pfet.sym} 740 -560 0 0 {name=NP3 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 760 -560 0 1 {name=l11 lab=vdd}
N 720 -560 700 -560 {lab=pdiode}
N 700 -560 700 -500 {lab=pdiode}
N 700 -500 760 -500 {lab=pdiode}
N 760 -500 900 -500 {lab=pdiode}
N 900 -500 900 -560 {lab=pdiode}
N 900 -560 920 -560 {lab=pdiode}
N 960 -640 960 -590 {lab=vdd}
C {pfet.sym} 940 -560 0 0 {name=NP4 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 960 -560 0 1 {name=l12 lab=vdd}
N 960 -530 960 -460 {lab=psum}
N 960 -460 1160 -460 {lab=psum}

N 1160 -640 1160 -590 {lab=vdd}
C {pfet.sym} 1140 -560 0 0 {name=NP1 model=pmos_slvt l=80n nfin=96}
C {lab_pin.sym} 1160 -560 0 1 {name=l13 lab=vdd}
T {header master, 1:33 to the header, same length} 1170 -515 0 0 0.15 0.15 {}
N 1120 -560 1100 -560 {lab=psum}
N 1100 -560 1100 -500 {lab=psum}
N 1100 -500 1160 -500 {lab=psum}
N 1160 -530 1160 -500 {lab=psum}
N 1160 -500 1160 -460 {lab=psum}
N 1160 -460 1160 100 {lab=psum}
N 1160 100 1200 100 {lab=psum}
N 1260 100 1300 100 {lab=ptune}
C {res.sym} 1230 100 1 0 {name=Rt value=\{1k*rscale\} m=1}
T {with the header's 5 pF gate capacitor, a pole near 30 MHz
that keeps the reference's charge packets off the header gate} 1140 130 0 0 0.15 0.15 {}
C {lab_wire.sym} 1160 0 0 0 {name=l47 lab=psum}

N 120 100 660 100 {lab=psum}
N 660 100 1160 100 {lab=psum}
N 120 100 120 150 {lab=psum}
N -80 180 80 180 {lab=vctrl}
C {nfet.sym} 100 180 0 0 {name=NN1 model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 120 180 0 1 {name=l14 lab=vss}
T {n half, a follower into a switched-capacitor
source resistor, steep at high vctrl} 235 150 0 0 0.15 0.15 {}
N 120 210 120 240 {lab=ns}
N 120 240 120 270 {lab=ns}
N 120 240 320 240 {lab=ns}
C {capa.sym} 320 270 0 0 {name=Chn value=\{1.6p*cscale\} m=1}
C {lab_pin.sym} 320 300 0 1 {name=l15 lab=vss}
T {holds ns between packets; 1.6 pF keeps each dump's
step small, which spreads its charge packet over the cycle} 340 322 0 0 0.15 0.15 {}
N -140 300 80 300 {lab=ref}
C {nfet.sym} 100 300 0 0 {name=NS1 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 120 300 0 1 {name=l16 lab=vss}
N 120 330 120 360 {lab=cn}
N 120 360 120 390 {lab=cn}
N 120 360 220 360 {lab=cn}
C {capa.sym} 220 390 0 0 {name=Cdn value=\{420f*cscale\} m=1}
C {lab_pin.sym} 220 420 0 1 {name=l17 lab=vss}
T {the bank's kind: 1/(Cdn fref), about 9.5 kohm,
so that the gain follows the ring's load capacitors} 240 436 0 0 0.15 0.15 {}
N -200 420 80 420 {lab=refb}
C {nfet.sym} 100 420 0 0 {name=NS2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 120 420 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 120 450 0 1 {name=l19 lab=vss}
T {slvt, 32 fins: the dump completes within the half period
at ss, so the resistor stays 1/(Cd fref)} 130 470 0 0 0.15 0.15 {}

N 660 100 660 150 {lab=psum}
N -400 500 600 500 {lab=nbias}
N 600 500 600 180 {lab=nbias}
N 600 180 620 180 {lab=nbias}
C {nfet.sym} 640 180 0 0 {name=NN2 model=nmos_slvt l=120n nfin=72}
C {lab_pin.sym} 660 180 0 1 {name=l20 lab=vss}
T {4 x NN0 and 2 x ND of ring_bias, at their length and density:
the fixed share of the header current} 670 225 0 0 0.15 0.15 {}
N 660 210 660 560 {lab=vss}
N -400 560 660 560 {lab=vss}
C {lab_wire.sym} -200 -360 0 0 {name=l40 lab=refb}
C {lab_wire.sym} 180 -350 0 0 {name=l41 lab=cp}
C {lab_wire.sym} 240 -250 0 0 {name=l42 lab=ps}
C {lab_wire.sym} 170 -120 0 0 {name=l43 lab=ndiode}
C {lab_wire.sym} 830 -500 0 0 {name=l44 lab=pdiode}
C {lab_wire.sym} 220 240 0 0 {name=l45 lab=ns}
C {lab_wire.sym} 170 360 0 0 {name=l46 lab=cn}
