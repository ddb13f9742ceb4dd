v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -200 120 0 0 {name=p4 lab=nbias}
C {opin.sym} -200 160 0 0 {name=p5 lab=ptune}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_slvt l=40n nfin=24}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ptune}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ptune}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {header master, 1:33 to the header} -20 45 0 0 0.15 0.15 {}
C {nfet.sym} 200 0 0 0 {name=NN1 model=nmos_slvt l=40n nfin=16}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=ptune}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=nsource}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {n half, steep at high vctrl} 180 45 0 0 0.15 0.15 {}
C {res.sym} 400 0 0 0 {name=R1 value=\{18k*rscale\} m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=nsource}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {nfet.sym} 600 0 0 0 {name=NN2 model=nmos_lvt l=40n nfin=18}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=ptune}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {fixed share of the header current} 580 45 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=NP2 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=psource}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {p half, steep at low vctrl} 780 45 0 0 0.15 0.15 {}
C {res.sym} 1000 0 0 0 {name=R2 value=\{18k*rscale\} m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l20 sig_type=std_logic lab=psource}
C {nfet.sym} 0 200 0 0 {name=NN3 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {folds the p half current} -20 245 0 0 0.15 0.15 {}
C {nfet.sym} 200 200 0 0 {name=NN4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 220 170 0 0 {name=l25 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 220 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {unity mirror} 180 245 0 0 0.15 0.15 {}
C {pfet.sym} 400 200 0 0 {name=NP3 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 420 230 0 0 {name=l29 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 420 170 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {unity mirror diode} 380 245 0 0 0.15 0.15 {}
C {pfet.sym} 600 200 0 0 {name=NP4 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 620 230 0 0 {name=l33 sig_type=std_logic lab=ptune}
C {lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 620 170 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {returns the p half into ptune} 580 245 0 0 0.15 0.15 {}
