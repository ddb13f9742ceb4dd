v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump} -40 -680 0 0 0.4 0.4 {}
T {Icp = Iunit x (4 + code). The reference sinks 0.4 vdd across RREF, 4 units, so Icp x R1 follows only the supply.
The down sources take their gate from NDIODE, which the replica amplifier feeds so that the replica down current equals
the replica up current with the replica midpoint at the output voltage. In hold, and between pulses, both currents go to
the dummy node, which the buffer holds at the output. Code bits switch the gates of the binary units, never their drains,
so that no node floats.} -40 -630 0 0 0.2 0.2 {}
C {iopin.sym} -160 -400 0 1 {name=p0 lab=vdd}
C {iopin.sym} -160 -100 0 1 {name=p1 lab=vss}
C {ipin.sym} 2900 -380 0 0 {name=p2 lab=up}
C {ipin.sym} 3000 -310 0 0 {name=p3 lab=upb}
C {ipin.sym} 2900 380 0 0 {name=p4 lab=dn}
C {ipin.sym} 3000 290 0 0 {name=p5 lab=dnb}
C {ipin.sym} 1420 -450 0 0 {name=p6 lab=code0}
C {ipin.sym} 1420 -420 0 0 {name=p7 lab=code1}
C {ipin.sym} 1420 -390 0 0 {name=p8 lab=code2}
C {ipin.sym} 1420 -360 0 0 {name=p9 lab=code3}
C {ipin.sym} 3000 -290 0 0 {name=p10 lab=hold}
C {iopin.sym} 2940 0 0 1 {name=p11 lab=out}

T {Bias} -40 -460 0 0 0.3 0.3 {}
N -160 -400 240 -400 {lab=vdd}
N -160 -100 240 -100 {lab=vss}
C {res.sym} 0 -330 0 0 {name=RBIAS value=\{400k*rscale\} m=1}
N 0 -400 0 -360 {lab=vdd}
N 0 -300 0 -250 {lab=nb}
N 0 -250 0 -230 {lab=nb}
N -40 -200 -40 -250 {lab=nb}
N -40 -250 0 -250 {lab=nb}
N 0 -170 0 -100 {lab=vss}
C {nfet.sym} -20 -200 0 0 {name=NBN model=nmos_lvt l=100n nfin=2}
C {lab_pin.sym} 0 -200 0 1 {name=l1 lab=vss}
T {about 1 uA for the amplifier tails} 20 -292 0 0 0.15 0.15 {}
N 0 -250 120 -250 {lab=nb}
N 120 -250 120 -200 {lab=nb}
N 120 -200 160 -200 {lab=nb}
C {lab_pin.sym} 120 -250 0 1 {name=l2 lab=nb}
C {nfet.sym} 180 -200 0 0 {name=NBPN model=nmos_lvt l=100n nfin=2}
C {lab_pin.sym} 200 -200 0 1 {name=l3 lab=vss}
N 200 -170 200 -100 {lab=vss}
C {pfet.sym} 180 -320 0 0 {name=NBP model=pmos_lvt l=100n nfin=2}
C {lab_pin.sym} 200 -320 0 1 {name=l4 lab=vdd}
N 200 -400 200 -350 {lab=vdd}
N 200 -290 200 -260 {lab=pb}
N 200 -260 200 -230 {lab=pb}
N 160 -320 160 -260 {lab=pb}
N 160 -260 200 -260 {lab=pb}
N 200 -260 260 -260 {lab=pb}
C {lab_pin.sym} 260 -260 0 1 {name=l5 lab=pb}
T {copies 1 uA into the PMOS tails} 210 -160 0 0 0.15 0.15 {}

T {Reference} 380 -460 0 0 0.3 0.3 {}
N 380 -400 1340 -400 {lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l40 lab=vdd}
N 400 -100 1000 -100 {lab=vss}
C {lab_pin.sym} 400 -100 0 0 {name=l41 lab=vss}
C {res.sym} 460 -330 0 0 {name=RREF value=\{280k*rscale\} m=1}
T {0.4 vdd across it is 4 units} 555 -345 0 0 0.15 0.15 {}
N 460 -400 460 -360 {lab=vdd}
N 460 -300 460 -250 {lab=refx}
N 460 -250 460 -200 {lab=refx}
C {lab_pin.sym} 460 -250 0 1 {name=l6 lab=refx}
C {nfet.sym} 440 -170 0 0 {name=NREF model=nmos_lvt l=1.6u nfin=4}
C {lab_pin.sym} 460 -170 0 1 {name=l7 lab=vss}
T {4 units, 1.6 um for matching} 470 -130 0 0 0.15 0.15 {}
N 460 -140 460 -100 {lab=vss}
C {capa.sym} 380 -210 0 0 {name=CREF value=\{0.5p*cscale\} m=1}
T {loop compensation} 305 -205 0 0 0.15 0.15 {}
N 460 -250 380 -250 {lab=refx}
N 380 -250 380 -240 {lab=refx}
N 380 -180 380 -170 {lab=nbias}
N 380 -170 420 -170 {lab=nbias}
N 380 -170 380 -60 {lab=nbias}
N 380 -60 1040 -60 {lab=nbias}
N 1040 -60 1040 -275 {lab=nbias}
N 460 -250 700 -250 {lab=refx}
N 700 -250 700 -230 {lab=refx}
N 700 -230 760 -230 {lab=refx}
C {pfet.sym} 820 -320 0 1 {name=NRAL1 model=pmos_lvt l=100n nfin=2}
C {lab_pin.sym} 800 -320 0 0 {name=l8 lab=vdd}
C {pfet.sym} 960 -320 0 0 {name=NRAL2 model=pmos_lvt l=100n nfin=2}
C {lab_pin.sym} 980 -320 0 1 {name=l9 lab=vdd}
T {long loads for gain} 860 -380 0 0 0.15 0.15 {}
N 800 -400 800 -350 {lab=vdd}
N 980 -400 980 -350 {lab=vdd}
N 840 -320 940 -320 {lab=refamp_d1}
N 840 -320 840 -280 {lab=refamp_d1}
N 840 -280 800 -280 {lab=refamp_d1}
N 800 -290 800 -280 {lab=refamp_d1}
N 800 -280 800 -260 {lab=refamp_d1}
C {nfet.sym} 780 -230 0 0 {name=NRAI1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 800 -230 0 1 {name=l10 lab=vss}
C {nfet.sym} 1000 -230 0 1 {name=NRAI2 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 980 -230 0 0 {name=l11 lab=vss}
T {NMOS pair alone: both inputs sit at 0.6 vdd} 700 -30 0 0 0.15 0.15 {}
N 980 -290 980 -275 {lab=nbias}
N 980 -275 980 -260 {lab=nbias}
N 980 -275 1040 -275 {lab=nbias}
C {lab_pin.sym} 1040 -275 0 1 {name=l12 lab=nbias}
N 800 -200 890 -200 {lab=refamp_tn}
N 890 -200 980 -200 {lab=refamp_tn}
N 890 -200 890 -180 {lab=refamp_tn}
C {nfet.sym} 870 -150 0 0 {name=NRATN model=nmos_lvt l=100n nfin=1}
C {lab_pin.sym} 850 -150 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 890 -150 0 1 {name=l14 lab=vss}
T {0.5 uA tail} 900 -116 0 0 0.15 0.15 {}
N 890 -120 890 -100 {lab=vss}
C {res.sym} 1100 -330 0 0 {name=RDIVH value=\{960k*rscale\} m=1}
C {res.sym} 1100 -170 0 0 {name=RDIVL value=\{1.44Meg*rscale\} m=1}
T {0.6 vdd, high values for little current} 1110 -260 0 0 0.15 0.15 {}
N 1100 -400 1100 -360 {lab=vdd}
N 1100 -300 1100 -230 {lab=ref60}
N 1100 -230 1100 -200 {lab=ref60}
N 1100 -230 1020 -230 {lab=ref60}
N 1100 -140 1100 -100 {lab=vss}
C {lab_pin.sym} 1100 -100 0 0 {name=l15 lab=vss}

T {Up master} 1240 -460 0 0 0.3 0.3 {}
N 1040 -60 1240 -60 {lab=nbias}
N 1240 -60 1240 -170 {lab=nbias}
N 1240 -170 1280 -170 {lab=nbias}
C {nfet.sym} 1300 -170 0 0 {name=NPMN model=nmos_lvt l=1.6u nfin=4}
C {lab_pin.sym} 1320 -170 0 1 {name=l16 lab=vss}
T {copies the 4 reference units} 1330 -116 0 0 0.15 0.15 {}
N 1320 -140 1320 -100 {lab=vss}
C {lab_pin.sym} 1320 -100 0 0 {name=l17 lab=vss}
C {pfet.sym} 1300 -320 0 0 {name=NPM model=pmos_lvt l=400n nfin=4}
C {lab_pin.sym} 1320 -320 0 1 {name=l18 lab=vdd}
T {up master, 4 units, 400 nm} 1330 -278 0 0 0.15 0.15 {}
N 1320 -400 1320 -350 {lab=vdd}
N 1320 -290 1320 -250 {lab=pbias}
N 1320 -250 1320 -200 {lab=pbias}
N 1280 -320 1280 -250 {lab=pbias}
N 1280 -250 1320 -250 {lab=pbias}
N 1320 -250 1380 -250 {lab=pbias}
C {lab_pin.sym} 1380 -250 0 1 {name=l19 lab=pbias}

T {Code bits} 1420 -20 0 0 0.3 0.3 {}
C {inv.sym} 1500 40 0 0 {name=xcodeb0 wn=1 wp=1}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1500 80 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1460 40 0 0 {name=l22 lab=code0}
C {lab_pin.sym} 1540 40 0 1 {name=l23 lab=codeb0}
C {inv.sym} 1500 140 0 0 {name=xcodeb1 wn=1 wp=1}
C {lab_pin.sym} 1500 100 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1500 180 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1460 140 0 0 {name=l26 lab=code1}
C {lab_pin.sym} 1540 140 0 1 {name=l27 lab=codeb1}
C {inv.sym} 1500 240 0 0 {name=xcodeb2 wn=1 wp=1}
C {lab_pin.sym} 1500 200 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1500 280 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1460 240 0 0 {name=l30 lab=code2}
C {lab_pin.sym} 1540 240 0 1 {name=l31 lab=codeb2}
C {inv.sym} 1500 340 0 0 {name=xcodeb3 wn=1 wp=1}
C {lab_pin.sym} 1500 300 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1500 380 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1460 340 0 0 {name=l34 lab=code3}
C {lab_pin.sym} 1540 340 0 1 {name=l35 lab=codeb3}
T {static, minimum size} 1560 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -450 0 1 {name=l36 lab=code0}
C {lab_pin.sym} 1420 -420 0 1 {name=l37 lab=code1}
C {lab_pin.sym} 1420 -390 0 1 {name=l38 lab=code2}
C {lab_pin.sym} 1420 -360 0 1 {name=l39 lab=code3}

T {Up sources, 10 units at code 6} 1700 -460 0 0 0.3 0.3 {}
N 1700 -400 2820 -400 {lab=vdd}
C {lab_pin.sym} 1700 -400 0 0 {name=l50 lab=vdd}
C {pfet.sym} 1800 -300 0 0 {name=NUP4[3:0] model=pmos_lvt l=400n nfin=1}
C {lab_pin.sym} 1780 -300 0 0 {name=l51 lab=pbias}
C {lab_pin.sym} 1820 -300 0 1 {name=l52 lab=vdd}
T {4 base units, one device each to average offsets} 1665 -245 0 0 0.15 0.15 {}
N 1820 -400 1820 -330 {lab=vdd}
N 1820 -270 1820 -160 {lab=upsrc}
N 1820 -160 3020 -160 {lab=upsrc}
C {lab_pin.sym} 1900 -160 0 1 {name=l53 lab=upsrc}
C {pfet.sym} 2060 -300 0 0 {name=NUP3 model=pmos_lvt l=400n nfin=8}
C {lab_pin.sym} 2080 -300 0 1 {name=l54 lab=vdd}
N 2080 -400 2080 -330 {lab=vdd}
N 2080 -270 2080 -160 {lab=upsrc}
N 2040 -300 2000 -300 {lab=pgate3}
C {pfet.sym} 1980 -360 0 0 {name=NUF3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1960 -360 0 0 {name=l55 lab=code3}
C {lab_pin.sym} 2000 -360 0 1 {name=l56 lab=vdd}
N 2000 -400 2000 -390 {lab=vdd}
N 2000 -330 2000 -300 {lab=pgate3}
C {pfet.sym} 1980 -240 0 0 {name=NUG3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1960 -240 0 0 {name=l57 lab=codeb3}
C {lab_pin.sym} 2000 -240 0 1 {name=l58 lab=vdd}
N 2000 -300 2000 -270 {lab=pgate3}
C {lab_pin.sym} 2000 -210 0 1 {name=l59 lab=pbias}
T {8 units; the gate goes to pbias or vdd} 1935 -190 0 0 0.15 0.15 {}
C {pfet.sym} 2300 -300 0 0 {name=NUP2 model=pmos_lvt l=400n nfin=4}
C {lab_pin.sym} 2320 -300 0 1 {name=l60 lab=vdd}
N 2320 -400 2320 -330 {lab=vdd}
N 2320 -270 2320 -160 {lab=upsrc}
N 2280 -300 2240 -300 {lab=pgate2}
C {pfet.sym} 2220 -360 0 0 {name=NUF2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2200 -360 0 0 {name=l61 lab=code2}
C {lab_pin.sym} 2240 -360 0 1 {name=l62 lab=vdd}
N 2240 -400 2240 -390 {lab=vdd}
N 2240 -330 2240 -300 {lab=pgate2}
C {pfet.sym} 2220 -240 0 0 {name=NUG2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2200 -240 0 0 {name=l63 lab=codeb2}
C {lab_pin.sym} 2240 -240 0 1 {name=l64 lab=vdd}
N 2240 -300 2240 -270 {lab=pgate2}
C {lab_pin.sym} 2240 -210 0 1 {name=l65 lab=pbias}
T {4 units} 2245 -190 0 0 0.15 0.15 {}
C {pfet.sym} 2540 -300 0 0 {name=NUP1 model=pmos_lvt l=400n nfin=2}
C {lab_pin.sym} 2560 -300 0 1 {name=l66 lab=vdd}
N 2560 -400 2560 -330 {lab=vdd}
N 2560 -270 2560 -160 {lab=upsrc}
N 2520 -300 2480 -300 {lab=pgate1}
C {pfet.sym} 2460 -360 0 0 {name=NUF1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2440 -360 0 0 {name=l67 lab=code1}
C {lab_pin.sym} 2480 -360 0 1 {name=l68 lab=vdd}
N 2480 -400 2480 -390 {lab=vdd}
N 2480 -330 2480 -300 {lab=pgate1}
C {pfet.sym} 2460 -240 0 0 {name=NUG1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2440 -240 0 0 {name=l69 lab=codeb1}
C {lab_pin.sym} 2480 -240 0 1 {name=l70 lab=vdd}
N 2480 -300 2480 -270 {lab=pgate1}
C {lab_pin.sym} 2480 -210 0 1 {name=l71 lab=pbias}
T {2 units} 2485 -190 0 0 0.15 0.15 {}
C {pfet.sym} 2780 -300 0 0 {name=NUP0 model=pmos_lvt l=400n nfin=1}
C {lab_pin.sym} 2800 -300 0 1 {name=l72 lab=vdd}
N 2800 -400 2800 -330 {lab=vdd}
N 2800 -270 2800 -160 {lab=upsrc}
N 2760 -300 2720 -300 {lab=pgate0}
C {pfet.sym} 2700 -360 0 0 {name=NUF0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2680 -360 0 0 {name=l73 lab=code0}
C {lab_pin.sym} 2720 -360 0 1 {name=l74 lab=vdd}
N 2720 -400 2720 -390 {lab=vdd}
N 2720 -330 2720 -300 {lab=pgate0}
C {pfet.sym} 2700 -240 0 0 {name=NUG0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2680 -240 0 0 {name=l75 lab=codeb0}
C {lab_pin.sym} 2720 -240 0 1 {name=l76 lab=vdd}
N 2720 -300 2720 -270 {lab=pgate0}
C {lab_pin.sym} 2720 -210 0 1 {name=l77 lab=pbias}
T {1 unit} 2725 -190 0 0 0.15 0.15 {}

T {Down sources, 10 units at code 6} 1700 440 0 0 0.3 0.3 {}
N 1700 400 2820 400 {lab=vss}
C {lab_pin.sym} 1700 400 0 0 {name=l80 lab=vss}
C {nfet.sym} 1800 300 0 0 {name=NDN4[3:0] model=nmos_rvt l=400n nfin=1}
C {lab_pin.sym} 1780 300 0 0 {name=l81 lab=ndn}
C {lab_pin.sym} 1820 300 0 1 {name=l82 lab=vss}
T {4 base units, one device each; rvt lifts ndn for the amplifier} 1560 200 0 0 0.15 0.15 {}
N 1820 400 1820 330 {lab=vss}
N 1820 270 1820 160 {lab=dnsrc}
N 1820 160 3020 160 {lab=dnsrc}
C {lab_pin.sym} 1900 160 0 1 {name=l83 lab=dnsrc}
C {nfet.sym} 2060 300 0 0 {name=NDN3 model=nmos_rvt l=400n nfin=8}
C {lab_pin.sym} 2080 300 0 1 {name=l84 lab=vss}
N 2080 400 2080 330 {lab=vss}
N 2080 270 2080 160 {lab=dnsrc}
N 2040 300 2000 300 {lab=ngate3}
C {nfet.sym} 1980 360 0 0 {name=NDF3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1960 360 0 0 {name=l85 lab=codeb3}
C {lab_pin.sym} 2000 360 0 1 {name=l86 lab=vss}
N 2000 400 2000 390 {lab=vss}
N 2000 330 2000 300 {lab=ngate3}
C {nfet.sym} 1980 240 0 0 {name=NDG3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1960 240 0 0 {name=l87 lab=code3}
C {lab_pin.sym} 2000 240 0 1 {name=l88 lab=vss}
N 2000 300 2000 270 {lab=ngate3}
C {lab_pin.sym} 2000 210 0 1 {name=l89 lab=ndn}
T {8 units; the gate goes to ndn or vss} 1935 180 0 0 0.15 0.15 {}
C {nfet.sym} 2300 300 0 0 {name=NDN2 model=nmos_rvt l=400n nfin=4}
C {lab_pin.sym} 2320 300 0 1 {name=l90 lab=vss}
N 2320 400 2320 330 {lab=vss}
N 2320 270 2320 160 {lab=dnsrc}
N 2280 300 2240 300 {lab=ngate2}
C {nfet.sym} 2220 360 0 0 {name=NDF2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2200 360 0 0 {name=l91 lab=codeb2}
C {lab_pin.sym} 2240 360 0 1 {name=l92 lab=vss}
N 2240 400 2240 390 {lab=vss}
N 2240 330 2240 300 {lab=ngate2}
C {nfet.sym} 2220 240 0 0 {name=NDG2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2200 240 0 0 {name=l93 lab=code2}
C {lab_pin.sym} 2240 240 0 1 {name=l94 lab=vss}
N 2240 300 2240 270 {lab=ngate2}
C {lab_pin.sym} 2240 210 0 1 {name=l95 lab=ndn}
T {4 units} 2240 190 0 0 0.15 0.15 {}
C {nfet.sym} 2540 300 0 0 {name=NDN1 model=nmos_rvt l=400n nfin=2}
C {lab_pin.sym} 2560 300 0 1 {name=l96 lab=vss}
N 2560 400 2560 330 {lab=vss}
N 2560 270 2560 160 {lab=dnsrc}
N 2520 300 2480 300 {lab=ngate1}
C {nfet.sym} 2460 360 0 0 {name=NDF1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2440 360 0 0 {name=l97 lab=codeb1}
C {lab_pin.sym} 2480 360 0 1 {name=l98 lab=vss}
N 2480 400 2480 390 {lab=vss}
N 2480 330 2480 300 {lab=ngate1}
C {nfet.sym} 2460 240 0 0 {name=NDG1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2440 240 0 0 {name=l99 lab=code1}
C {lab_pin.sym} 2480 240 0 1 {name=l100 lab=vss}
N 2480 300 2480 270 {lab=ngate1}
C {lab_pin.sym} 2480 210 0 1 {name=l101 lab=ndn}
T {2 units} 2480 190 0 0 0.15 0.15 {}
C {nfet.sym} 2780 300 0 0 {name=NDN0 model=nmos_rvt l=400n nfin=1}
C {lab_pin.sym} 2800 300 0 1 {name=l102 lab=vss}
N 2800 400 2800 330 {lab=vss}
N 2800 270 2800 160 {lab=dnsrc}
N 2760 300 2720 300 {lab=ngate0}
C {nfet.sym} 2700 360 0 0 {name=NDF0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2680 360 0 0 {name=l103 lab=codeb0}
C {lab_pin.sym} 2720 360 0 1 {name=l104 lab=vss}
N 2720 400 2720 390 {lab=vss}
N 2720 330 2720 300 {lab=ngate0}
C {nfet.sym} 2700 240 0 0 {name=NDG0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2680 240 0 0 {name=l105 lab=code0}
C {lab_pin.sym} 2720 240 0 1 {name=l106 lab=vss}
N 2720 300 2720 270 {lab=ngate0}
C {lab_pin.sym} 2720 210 0 1 {name=l107 lab=ndn}
T {1 unit} 2720 190 0 0 0.15 0.15 {}

T {Steering} 2900 -460 0 0 0.3 0.3 {}
T {up and dn are kept as ports; the steering takes upb and dnb} 2900 -440 0 0 0.15 0.15 {}
C {nor2.sym} 3080 -300 0 0 {name=xups wn=1 wp=2}
C {lab_pin.sym} 3080 -340 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 3080 -260 0 1 {name=l111 lab=vss}
T {hold keeps ups low} 3060 -370 0 0 0.15 0.15 {}
N 3000 -310 3040 -310 {lab=upb}
N 3000 -290 3040 -290 {lab=hold}
N 3120 -300 3200 -300 {lab=ups}
N 3200 -300 3200 -200 {lab=ups}
N 3200 -200 3200 -100 {lab=ups}
N 3200 -100 3160 -100 {lab=ups}
N 3200 -200 3240 -200 {lab=ups}
C {inv.sym} 3280 -200 0 0 {name=xupsb wn=1 wp=1}
C {lab_pin.sym} 3280 -240 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 3280 -160 0 1 {name=l113 lab=vss}
N 3320 -200 3340 -200 {lab=upsb}
N 3340 -200 3340 -230 {lab=upsb}
N 3340 -230 2960 -230 {lab=upsb}
N 2960 -230 2960 -100 {lab=upsb}
N 2960 -100 2980 -100 {lab=upsb}
C {pfet.sym} 3000 -100 0 0 {name=NUSO model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3020 -100 0 1 {name=l114 lab=vdd}
C {pfet.sym} 3140 -100 0 1 {name=NUSD model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3120 -100 0 0 {name=l115 lab=vdd}
T {PMOS switches: small drop at the top of the window, where the up sources need headroom} 2900 -420 0 0 0.15 0.15 {}
N 3020 -160 3020 -130 {lab=upsrc}
N 3020 -160 3120 -160 {lab=upsrc}
N 3120 -160 3120 -130 {lab=upsrc}
N 3020 -70 3020 0 {lab=out}
N 3020 0 3020 70 {lab=out}
N 2940 0 3020 0 {lab=out}
N 3120 -70 3120 0 {lab=dummy}
N 3120 0 3120 70 {lab=dummy}
N 3120 0 3200 0 {lab=dummy}
C {lab_pin.sym} 3200 0 0 1 {name=l116 lab=dummy}
C {nfet.sym} 3000 100 0 0 {name=NDSO model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3020 100 0 1 {name=l117 lab=vss}
C {nfet.sym} 3140 100 0 1 {name=NDSD model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3120 100 0 0 {name=l118 lab=vss}
T {NMOS switches: small drop at the bottom of the window} 2900 420 0 0 0.15 0.15 {}
N 3020 160 3020 130 {lab=dnsrc}
N 3020 160 3120 160 {lab=dnsrc}
N 3120 160 3120 130 {lab=dnsrc}
C {nor2.sym} 3080 300 0 0 {name=xdns wn=1 wp=2}
C {lab_pin.sym} 3080 260 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 3080 340 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 3040 310 0 0 {name=l121 lab=hold}
T {hold keeps dns low} 3060 370 0 0 0.15 0.15 {}
N 3000 290 3040 290 {lab=dnb}
N 3120 300 3140 300 {lab=dns}
N 3140 300 3140 230 {lab=dns}
N 3140 230 2960 230 {lab=dns}
N 2960 230 2960 100 {lab=dns}
N 2960 100 2980 100 {lab=dns}
N 3140 230 3220 230 {lab=dns}
N 3220 230 3220 200 {lab=dns}
N 3220 200 3240 200 {lab=dns}
C {inv.sym} 3280 200 0 0 {name=xdnsb wn=1 wp=1}
C {lab_pin.sym} 3280 160 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 3280 240 0 1 {name=l123 lab=vss}
N 3320 200 3340 200 {lab=dnsb}
N 3340 200 3340 100 {lab=dnsb}
N 3340 100 3160 100 {lab=dnsb}

T {Dummy buffer} 3460 -460 0 0 0.3 0.3 {}
T {Holds dummy at the output voltage} 3460 -440 0 0 0.15 0.15 {}
N 3500 -400 3760 -400 {lab=vdd}
C {lab_pin.sym} 3500 -400 0 0 {name=l130 lab=vdd}
N 3500 400 3760 400 {lab=vss}
C {lab_pin.sym} 3500 400 0 0 {name=l131 lab=vss}
C {pfet.sym} 3560 -320 0 1 {name=NBAL1 model=pmos_lvt l=100n nfin=8}
C {lab_pin.sym} 3540 -320 0 0 {name=l132 lab=vdd}
C {pfet.sym} 3700 -320 0 0 {name=NBAL2 model=pmos_lvt l=100n nfin=8}
C {lab_pin.sym} 3720 -320 0 1 {name=l133 lab=vdd}
N 3540 -400 3540 -350 {lab=vdd}
N 3720 -400 3720 -350 {lab=vdd}
N 3580 -320 3680 -320 {lab=buf_d1}
N 3580 -320 3580 -280 {lab=buf_d1}
N 3580 -280 3540 -280 {lab=buf_d1}
N 3540 -290 3540 -280 {lab=buf_d1}
N 3540 -280 3540 -260 {lab=buf_d1}
C {nfet.sym} 3520 -230 0 0 {name=NBAI1 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 3540 -230 0 1 {name=l134 lab=vss}
C {nfet.sym} 3740 -230 0 1 {name=NBAI2 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 3720 -230 0 0 {name=l135 lab=vss}
T {wide pair for a small offset} 3640 -195 0 0 0.15 0.15 {}
N 3720 -290 3720 -275 {lab=dummy}
N 3720 -275 3720 -260 {lab=dummy}
N 3720 -275 3800 -275 {lab=dummy}
N 3800 -275 3800 -230 {lab=dummy}
N 3800 -230 3760 -230 {lab=dummy}
N 3800 -230 3800 0 {lab=dummy}
N 3540 -200 3630 -200 {lab=buf_tn}
N 3630 -200 3720 -200 {lab=buf_tn}
N 3630 -200 3630 -180 {lab=buf_tn}
C {nfet.sym} 3610 -150 0 0 {name=NBATN model=nmos_lvt l=100n nfin=24}
C {lab_pin.sym} 3590 -150 0 0 {name=l136 lab=nb}
C {lab_pin.sym} 3630 -150 0 1 {name=l137 lab=vss}
T {12 uA tails} 3745 -160 0 0 0.15 0.15 {}
N 3630 -120 3630 -100 {lab=vss}
C {lab_pin.sym} 3630 -100 0 1 {name=l138 lab=vss}
N 3500 -230 3460 -230 {lab=out}
N 3460 -230 3460 0 {lab=out}
N 3460 0 3460 230 {lab=out}
N 3460 230 3500 230 {lab=out}
C {lab_pin.sym} 3460 0 0 0 {name=l139 lab=out}
C {pfet.sym} 3610 150 0 0 {name=NBATP model=pmos_lvt l=100n nfin=24}
C {lab_pin.sym} 3590 150 0 0 {name=l140 lab=pb}
C {lab_pin.sym} 3630 150 0 1 {name=l141 lab=vdd}
T {12 uA} 3745 140 0 0 0.15 0.15 {}
N 3630 100 3630 120 {lab=vdd}
C {lab_pin.sym} 3630 100 0 1 {name=l142 lab=vdd}
N 3540 200 3630 200 {lab=buf_tp}
N 3630 200 3720 200 {lab=buf_tp}
N 3630 200 3630 180 {lab=buf_tp}
C {pfet.sym} 3520 230 0 0 {name=NBAIP1 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 3540 230 0 1 {name=l143 lab=vdd}
C {pfet.sym} 3740 230 0 1 {name=NBAIP2 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 3720 230 0 0 {name=l144 lab=vdd}
T {PMOS pair for the low end of the window} 3640 185 0 0 0.15 0.15 {}
N 3720 260 3720 275 {lab=dummy}
N 3720 275 3720 290 {lab=dummy}
N 3720 275 3800 275 {lab=dummy}
N 3800 275 3800 230 {lab=dummy}
N 3800 230 3760 230 {lab=dummy}
N 3800 0 3800 230 {lab=dummy}
C {nfet.sym} 3560 320 0 1 {name=NBALN1 model=nmos_lvt l=100n nfin=8}
C {lab_pin.sym} 3540 320 0 0 {name=l145 lab=vss}
C {nfet.sym} 3700 320 0 0 {name=NBALN2 model=nmos_lvt l=100n nfin=8}
C {lab_pin.sym} 3720 320 0 1 {name=l146 lab=vss}
N 3580 320 3680 320 {lab=buf_p1}
N 3580 320 3580 280 {lab=buf_p1}
N 3580 280 3540 280 {lab=buf_p1}
N 3540 260 3540 280 {lab=buf_p1}
N 3540 280 3540 290 {lab=buf_p1}
N 3540 350 3540 400 {lab=vss}
N 3720 350 3720 400 {lab=vss}
N 3800 0 3880 0 {lab=dummy}
N 3880 0 3880 30 {lab=dummy}
C {lab_pin.sym} 3800 0 0 0 {name=l147 lab=dummy}
C {capa.sym} 3880 60 0 0 {name=CDUMMY value=\{0.5p*cscale\} m=1}
C {lab_pin.sym} 3880 90 0 0 {name=l148 lab=vss}
T {absorbs the steering steps} 3890 96 0 0 0.15 0.15 {}

T {Replica} 4040 -460 0 0 0.3 0.3 {}
T {Half of the code 6 path: 5 units each way through half-size switches that stay on} 4040 -440 0 0 0.15 0.15 {}
N 4060 -400 4900 -400 {lab=vdd}
C {lab_pin.sym} 4060 -400 0 0 {name=l150 lab=vdd}
N 4060 400 4900 400 {lab=vss}
C {lab_pin.sym} 4060 400 0 0 {name=l151 lab=vss}
C {pfet.sym} 4080 -300 0 0 {name=NRUP[4:0] model=pmos_lvt l=400n nfin=1}
C {lab_pin.sym} 4060 -300 0 0 {name=l152 lab=pbias}
C {lab_pin.sym} 4100 -300 0 1 {name=l153 lab=vdd}
N 4100 -400 4100 -330 {lab=vdd}
N 4100 -270 4100 -230 {lab=repup}
C {pfet.sym} 4080 -200 0 0 {name=NRUO model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4060 -200 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 4100 -200 0 1 {name=l155 lab=vdd}
N 4100 -170 4100 0 {lab=repmid}
N 4100 0 4100 170 {lab=repmid}
C {lab_pin.sym} 4100 0 0 0 {name=l156 lab=repmid}
C {nfet.sym} 4080 200 0 0 {name=NRDO model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4060 200 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 4100 200 0 1 {name=l158 lab=vss}
N 4100 230 4100 270 {lab=repdn}
C {nfet.sym} 4080 300 0 0 {name=NRDN[4:0] model=nmos_rvt l=400n nfin=1}
C {lab_pin.sym} 4060 300 0 0 {name=l159 lab=ndn}
C {lab_pin.sym} 4100 300 0 1 {name=l160 lab=vss}
N 4100 330 4100 400 {lab=vss}
N 4100 0 4160 0 {lab=repmid}
N 4160 0 4160 230 {lab=repmid}
N 4160 230 4200 230 {lab=repmid}
N 4160 0 4480 0 {lab=repmid}
N 4480 0 4480 -230 {lab=repmid}
N 4480 -230 4460 -230 {lab=repmid}
C {pfet.sym} 4260 -320 0 1 {name=NPAL1 model=pmos_lvt l=100n nfin=2}
C {lab_pin.sym} 4240 -320 0 0 {name=l161 lab=vdd}
C {pfet.sym} 4400 -320 0 0 {name=NPAL2 model=pmos_lvt l=100n nfin=2}
C {lab_pin.sym} 4420 -320 0 1 {name=l162 lab=vdd}
N 4240 -400 4240 -350 {lab=vdd}
N 4420 -400 4420 -350 {lab=vdd}
N 4280 -320 4380 -320 {lab=rep_d1}
N 4280 -320 4280 -280 {lab=rep_d1}
N 4280 -280 4240 -280 {lab=rep_d1}
N 4240 -290 4240 -280 {lab=rep_d1}
N 4240 -280 4240 -260 {lab=rep_d1}
C {nfet.sym} 4220 -230 0 0 {name=NPAI1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 4200 -230 0 0 {name=l163 lab=out}
C {lab_pin.sym} 4240 -230 0 1 {name=l164 lab=vss}
C {nfet.sym} 4440 -230 0 1 {name=NPAI2 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 4420 -230 0 0 {name=l165 lab=vss}
T {NMOS half works at the top of the window} 4200 -62 0 0 0.15 0.15 {}
N 4420 -290 4420 -275 {lab=rep_a}
N 4420 -275 4420 -260 {lab=rep_a}
N 4240 -200 4330 -200 {lab=rep_tn}
N 4330 -200 4420 -200 {lab=rep_tn}
N 4330 -200 4330 -180 {lab=rep_tn}
C {nfet.sym} 4310 -150 0 0 {name=NPATN model=nmos_lvt l=100n nfin=1}
C {lab_pin.sym} 4290 -150 0 0 {name=l166 lab=nb}
C {lab_pin.sym} 4330 -150 0 1 {name=l167 lab=vss}
N 4330 -120 4330 -100 {lab=vss}
C {lab_pin.sym} 4330 -100 0 1 {name=l168 lab=vss}
C {pfet.sym} 4310 150 0 0 {name=NPATP model=pmos_lvt l=100n nfin=1}
C {lab_pin.sym} 4290 150 0 0 {name=l169 lab=pb}
C {lab_pin.sym} 4330 150 0 1 {name=l170 lab=vdd}
N 4330 100 4330 120 {lab=vdd}
C {lab_pin.sym} 4330 100 0 1 {name=l171 lab=vdd}
N 4240 200 4330 200 {lab=rep_tp}
N 4330 200 4420 200 {lab=rep_tp}
N 4330 200 4330 180 {lab=rep_tp}
C {pfet.sym} 4220 230 0 0 {name=NPAIP1 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 4240 230 0 1 {name=l172 lab=vdd}
C {pfet.sym} 4440 230 0 1 {name=NPAIP2 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 4460 230 0 1 {name=l173 lab=out}
C {lab_pin.sym} 4420 230 0 0 {name=l174 lab=vdd}
T {PMOS half works at the bottom} 4200 70 0 0 0.15 0.15 {}
N 4420 260 4420 275 {lab=rep_b}
N 4420 275 4420 290 {lab=rep_b}
C {nfet.sym} 4260 320 0 1 {name=NPALN1 model=nmos_lvt l=100n nfin=2}
C {lab_pin.sym} 4240 320 0 0 {name=l175 lab=vss}
C {nfet.sym} 4400 320 0 0 {name=NPALN2 model=nmos_lvt l=100n nfin=2}
C {lab_pin.sym} 4420 320 0 1 {name=l176 lab=vss}
N 4280 320 4380 320 {lab=rep_p1}
N 4280 320 4280 280 {lab=rep_p1}
N 4280 280 4240 280 {lab=rep_p1}
N 4240 260 4240 280 {lab=rep_p1}
N 4240 280 4240 290 {lab=rep_p1}
N 4240 350 4240 400 {lab=vss}
N 4420 350 4420 400 {lab=vss}
N 4420 -275 4460 -275 {lab=rep_a}
N 4460 -275 4500 -275 {lab=rep_a}
N 4500 -275 4500 -320 {lab=rep_a}
N 4500 -320 4520 -320 {lab=rep_a}
C {capa.sym} 4460 -340 0 0 {name=CA value=\{2p*cscale\} m=1}
N 4460 -400 4460 -370 {lab=vdd}
N 4460 -310 4460 -275 {lab=rep_a}
N 4420 275 4460 275 {lab=rep_b}
N 4460 275 4470 275 {lab=rep_b}
N 4470 275 4470 250 {lab=rep_b}
N 4470 250 4780 250 {lab=rep_b}
N 4780 250 4780 320 {lab=rep_b}
N 4780 320 4800 320 {lab=rep_b}
C {capa.sym} 4460 340 0 0 {name=CB value=\{2p*cscale\} m=1}
N 4460 310 4460 275 {lab=rep_b}
N 4460 370 4460 400 {lab=vss}
T {CA and CB set the loop's dominant poles} 4360 -470 0 0 0.15 0.15 {}
C {pfet.sym} 4540 -320 0 0 {name=NPUSH model=pmos_lvt l=100n nfin=8}
C {lab_pin.sym} 4560 -320 0 1 {name=l177 lab=vdd}
T {wide, so rep_a stays high enough for the NMOS half} 4580 -200 0 0 0.15 0.15 {}
N 4560 -400 4560 -350 {lab=vdd}
N 4560 -290 4560 -260 {lab=ndn}
N 4560 -260 4560 0 {lab=ndn}
N 4560 0 4560 280 {lab=ndn}
N 4560 280 4560 290 {lab=ndn}
C {lab_pin.sym} 4560 0 0 1 {name=l178 lab=ndn}
C {pfet.sym} 4720 -320 0 1 {name=NPM2 model=pmos_lvt l=100n nfin=4}
C {lab_pin.sym} 4700 -320 0 0 {name=l179 lab=vdd}
N 4700 -400 4700 -350 {lab=vdd}
N 4700 -290 4700 -260 {lab=ndn}
N 4700 -260 4560 -260 {lab=ndn}
C {pfet.sym} 4820 -320 0 0 {name=NPD model=pmos_lvt l=100n nfin=4}
C {lab_pin.sym} 4840 -320 0 1 {name=l180 lab=vdd}
T {turns the PMOS half's pull into a push} 4860 -260 0 0 0.15 0.15 {}
N 4840 -400 4840 -350 {lab=vdd}
N 4740 -320 4800 -320 {lab=rep_pd}
N 4800 -320 4800 -280 {lab=rep_pd}
N 4800 -280 4840 -280 {lab=rep_pd}
N 4840 -290 4840 -280 {lab=rep_pd}
N 4840 -280 4840 290 {lab=rep_pd}
C {nfet.sym} 4540 320 0 0 {name=NDIODE model=nmos_rvt l=400n nfin=4}
C {lab_pin.sym} 4560 320 0 1 {name=l181 lab=vss}
T {4 down units: ndn is a diode level} 4580 356 0 0 0.15 0.15 {}
N 4520 320 4520 280 {lab=ndn}
N 4520 280 4560 280 {lab=ndn}
N 4560 350 4560 400 {lab=vss}
C {nfet.sym} 4820 320 0 0 {name=NSINK model=nmos_lvt l=100n nfin=8}
C {lab_pin.sym} 4840 320 0 1 {name=l182 lab=vss}
T {wide, so rep_b stays low enough for the PMOS half} 4850 356 0 0 0.15 0.15 {}
N 4840 350 4840 400 {lab=vss}
C {lab_pin.sym} 1100 -230 0 1 {name=l42 lab=ref60}
C {lab_pin.sym} 3200 -200 0 1 {name=l124 lab=ups}
C {lab_pin.sym} 3340 -230 0 1 {name=l125 lab=upsb}
C {lab_pin.sym} 3140 230 0 1 {name=l126 lab=dns}
C {lab_pin.sym} 3340 100 0 1 {name=l127 lab=dnsb}
C {lab_pin.sym} 4460 -275 0 1 {name=l183 lab=rep_a}
C {lab_pin.sym} 4460 275 0 1 {name=l184 lab=rep_b}
T {diode for the PMOS tails} 210 -388 0 0 0.15 0.15 {}
T {1-fin gate switches: they carry no DC current} 1700 -130 0 0 0.15 0.15 {}
T {1-fin gate switches: they carry no DC current} 1700 120 0 0 0.15 0.15 {}
T {wp=2 for the series PMOS} 3060 -385 0 0 0.15 0.15 {}
T {wp=2 for the series PMOS} 3060 385 0 0 0.15 0.15 {}
T {4 fins} 3030 -60 0 0 0.15 0.15 {}
T {4 fins} 3030 40 0 0 0.15 0.15 {}
T {5 units, one device each} 4110 -263 0 0 0.15 0.15 {}
T {half of NUSO, always on} 4110 -160 0 0 0.15 0.15 {}
T {half of NDSO, always on} 4110 240 0 0 0.15 0.15 {}
T {5 units, one device each} 4110 362 0 0 0.15 0.15 {}
T {0.5 uA tails, 2-fin pairs and long loads as in the reference} 4200 -80 0 0 0.15 0.15 {}
T {same fins as NPD: unity mirror} 4710 -388 0 0 0.15 0.15 {}
T {8-fin pairs, 100 nm loads} 3470 -20 0 0 0.15 0.15 {}
T {1 fin, 0.5 uA} 4440 150 0 0 0.15 0.15 {}
