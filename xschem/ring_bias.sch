v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {opin.sym} -200 80 0 0 {name=p3 lab=nbias}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {mirror, long for output resistance} -20 45 0 0 0.15 0.15 {}
C {pfet.sym} 200 0 0 0 {name=NP2 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {mirror diode} 180 45 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=NN1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {unit device, about 10 uA} 380 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=NN2 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=source}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {K = 4 against NN1} 580 45 0 0 0.15 0.15 {}
C {res.sym} 800 0 0 0 {name=R1 value=\{8k*rscale\} m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 sig_type=std_logic lab=source}
C {lab_pin.sym} 800 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {pfet.sym} 1000 0 0 0 {name=NP3 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1020 30 0 0 {name=l19 sig_type=std_logic lab=start}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {weak pull-up, loses to NN3 once biased} 980 45 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=NN3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=start}
C {lab_pin.sym} -20 200 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {turns the start-up off} -20 245 0 0 0.15 0.15 {}
C {nfet.sym} 200 200 0 0 {name=NN4 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 220 170 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 180 200 0 0 {name=l28 sig_type=std_logic lab=start}
C {lab_pin.sym} 220 230 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {kicks the loop out of the zero-current state} 180 245 0 0 0.15 0.15 {}
