v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -320 -200 -320 {lab=vdd}
N -200 -320 480 -320 {lab=vdd}
N 480 -320 480 -420 {lab=vdd}
N 480 -420 740 -420 {lab=vdd}
N 740 -420 800 -420 {lab=vdd}
N 800 -420 800 -320 {lab=vdd}
N 800 -320 920 -320 {lab=vdd}
N 740 -420 740 -410 {lab=vdd}
N 560 -320 580 -320 {lab=vddp}
N 580 -320 640 -320 {lab=vddp}
N 640 -320 700 -320 {lab=vddp}
N 700 -320 740 -320 {lab=vddp}
N 740 -350 740 -320 {lab=vddp}
N 740 -320 760 -320 {lab=vddp}
N 760 -320 760 -300 {lab=vddp}
N 920 -320 1040 -320 {lab=vdd}
N 1040 -320 1200 -320 {lab=vdd}
N -400 320 160 320 {lab=vss}
N 160 320 220 320 {lab=vss}
N 220 320 260 320 {lab=vss}
N 260 320 320 320 {lab=vss}
N 320 320 780 320 {lab=vss}
N 780 320 920 320 {lab=vss}
N -400 -280 -300 -280 {lab=ref}
N -300 -280 -240 -280 {lab=ref}
N -300 -280 -300 -360 {lab=ref}
N -300 -360 540 -360 {lab=ref}
N 540 -360 540 -280 {lab=ref}
N -300 -280 -300 130 {lab=ref}
N -300 130 120 130 {lab=ref}
N -160 -280 -160 -200 {lab=refb}
N -160 -200 540 -200 {lab=refb}
N -160 -200 -160 230 {lab=refb}
N -160 230 120 230 {lab=refb}
N -400 0 -20 0 {lab=vctrl}
N -100 0 -100 -100 {lab=vctrl}
N -100 -100 740 -100 {lab=vctrl}
N 740 -100 740 -20 {lab=vctrl}
N -400 60 280 60 {lab=nbias}
N 280 60 280 0 {lab=nbias}
N 20 -120 320 -120 {lab=ptune}
N 320 -120 1040 -120 {lab=ptune}
N 1040 -120 1200 -120 {lab=ptune}
N 1200 -120 1300 -120 {lab=ptune}
N 20 -30 20 -120 {lab=ptune}
N 320 -30 320 -120 {lab=ptune}
N 1040 -170 1040 -120 {lab=ptune}
N 1200 -170 1200 -150 {lab=ptune}
N 1200 -150 1200 -120 {lab=ptune}
N 1160 -200 1160 -150 {lab=ptune}
N 1160 -150 1200 -150 {lab=ptune}
N 1200 -230 1200 -320 {lab=vdd}
N 1040 -230 1040 -320 {lab=vdd}
N 920 -230 920 -320 {lab=vdd}
N 880 -200 880 -150 {lab=pdiode}
N 880 -150 920 -150 {lab=pdiode}
N 920 -170 920 -150 {lab=pdiode}
N 920 -150 960 -150 {lab=pdiode}
N 960 -150 960 -200 {lab=pdiode}
N 960 -200 1000 -200 {lab=pdiode}
N 920 -150 920 70 {lab=pdiode}
N 920 130 920 320 {lab=vss}
N 780 130 780 320 {lab=vss}
N 740 100 740 40 {lab=ndiode}
N 740 40 780 40 {lab=ndiode}
N 780 10 780 40 {lab=ndiode}
N 780 40 780 70 {lab=ndiode}
N 780 40 840 40 {lab=ndiode}
N 840 40 840 100 {lab=ndiode}
N 840 100 880 100 {lab=ndiode}
N 780 -50 780 -80 {lab=ps}
N 780 -80 700 -80 {lab=ps}
N 700 -80 580 -80 {lab=ps}
N 700 -170 700 -80 {lab=ps}
N 580 -170 580 -80 {lab=ps}
N 700 -230 700 -320 {lab=vddp}
N 580 -250 580 -240 {lab=cp}
N 580 -240 580 -230 {lab=cp}
N 580 -240 640 -240 {lab=cp}
N 580 -310 580 -320 {lab=vddp}
N 640 -300 640 -320 {lab=vddp}
N 20 30 20 80 {lab=ns}
N 20 80 160 80 {lab=ns}
N 160 80 160 100 {lab=ns}
N 160 80 260 80 {lab=ns}
N 260 140 260 320 {lab=vss}
N 160 160 160 180 {lab=cn}
N 160 180 160 200 {lab=cn}
N 160 180 220 180 {lab=cn}
N 220 240 220 320 {lab=vss}
N 160 260 160 320 {lab=vss}
N 320 30 320 320 {lab=vss}
C {iopin.sym} -400 -320 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 320 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 0 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -400 60 0 0 {name=p5 lab=nbias}
C {opin.sym} 1300 -120 0 0 {name=p6 lab=ptune}
C {inv.sym} -200 -280 0 0 {name=xinv wn=2 wp=2}
C {lab_pin.sym} -200 -240 0 1 {name=l1 lab=vss}
T {2/2: drives only four switch gates} -260 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} -160 -200 0 1 {name=l2 lab=refb}
C {nfet.sym} 0 0 0 0 {name=NN1 model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
T {n half, a follower into a switched-capacitor
source resistor, steep at high vctrl} -90 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 80 0 1 {name=l4 lab=ns}
C {capa.sym} 260 110 0 0 {name=Chn value=\{200f*cscale\} m=1}
T {holds ns between packets, small so that its
zero with the resistor stays above 50 MHz} 170 150 0 0 0.15 0.15 {}
C {nfet.sym} 140 130 0 0 {name=NS1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 160 130 0 1 {name=l5 lab=vss}
C {nfet.sym} 140 230 0 0 {name=NS2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 160 230 0 1 {name=l6 lab=vss}
T {16 fins settle 0.5 pF within the half period at ss} 0 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 180 0 1 {name=l7 lab=cn}
C {capa.sym} 220 210 0 0 {name=Cdn value=\{420f*cscale\} m=1}
T {the bank's kind: 1/(Cdn fref), about 9.5 kohm,
so that the gain follows the ring's load capacitors} 60 340 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=NN2 model=nmos_slvt l=40n nfin=256}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {4 x the bias diode: the fixed share of the header current} 340 20 0 0 0.15 0.15 {}
C {pfet.sym} 760 -20 0 0 {name=NP2 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 780 -20 0 1 {name=l9 lab=vddp}
T {p half, steep at low vctrl} 800 -30 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 -80 0 1 {name=l10 lab=ps}
C {capa.sym} 700 -200 0 0 {name=Chp value=\{200f*cscale\} m=1}
C {pfet.sym} 560 -200 0 0 {name=NS3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 580 -200 0 1 {name=l11 lab=vddp}
C {pfet.sym} 560 -280 0 0 {name=NS4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 580 -280 0 1 {name=l12 lab=vddp}
T {the p half's resistor, mirror of the n half's} 380 -400 0 0 0.15 0.15 {}
C {lab_pin.sym} 580 -240 0 1 {name=l13 lab=cp}
C {capa.sym} 640 -270 0 0 {name=Cdp value=\{420f*cscale\} m=1}
C {nfet.sym} 760 100 0 0 {name=NN3 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 780 100 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 780 40 0 1 {name=l15 lab=ndiode}
C {nfet.sym} 900 100 0 0 {name=NN4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 920 100 0 1 {name=l16 lab=vss}
T {unity mirrors fold the p half back into ptune} 740 160 0 0 0.15 0.15 {}
C {pfet.sym} 900 -200 0 0 {name=NP3 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 920 -200 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 920 -150 0 1 {name=l18 lab=pdiode}
C {pfet.sym} 1020 -200 0 0 {name=NP4 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1040 -200 0 1 {name=l19 lab=vdd}
C {pfet.sym} 1180 -200 0 0 {name=NP1 model=pmos_slvt l=80n nfin=96}
C {lab_pin.sym} 1200 -200 0 1 {name=l20 lab=vdd}
T {header master, 1:33 to the header, same length} 1100 -260 0 0 0.15 0.15 {}
C {res.sym} 740 -380 0 0 {name=Rp value=\{1k*rscale\} m=1}
C {capa.sym} 760 -270 0 0 {name=Cp value=\{20p*cscale\} m=1}
C {lab_pin.sym} 760 -240 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 560 -320 0 0 {name=l22 lab=vddp}
T {the p half's resistor works from vdd filtered at 8 MHz,
so that supply ripple does not reach the tuning current} 820 -400 0 0 0.15 0.15 {}
