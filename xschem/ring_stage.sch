v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vr}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=in}
C {ipin.sym} -200 120 0 0 {name=p4 lab=en}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
C {ipin.sym} -200 200 0 0 {name=p6 lab=sel0}
C {ipin.sym} -200 240 0 0 {name=p7 lab=sel1}
C {ipin.sym} -200 280 0 0 {name=p8 lab=sel2}
C {ipin.sym} -200 320 0 0 {name=p9 lab=sel3}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_slvt l=20n nfin=400}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vr}
T {pull-up sized so the rail settles near 0.4 V at 3 mA} -20 45 0 0 0.15 0.15 {}
C {pfet.sym} 200 0 0 0 {name=NP2 model=pmos_slvt l=20n nfin=400}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=vr}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vr}
T {matches NP1 so both NAND inputs load alike} 180 45 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=NN1 model=nmos_slvt l=20n nfin=800}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {stacked pull-down, twice NP1 to balance edges} 380 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=NN2 model=nmos_slvt l=20n nfin=800}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {enable device, on in every stage but the stop stage} 580 45 0 0 0.15 0.15 {}
C {capa.sym} 800 0 0 0 {name=C0 value=\{320f*cscale\} m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 800 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {capa.sym} 1000 0 0 0 {name=C1 value=\{45f*cscale\} m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 30 0 0 {name=l20 sig_type=std_logic lab=bank0}
C {capa.sym} 0 200 0 0 {name=C2 value=\{90f*cscale\} m=1}
C {lab_pin.sym} 0 170 0 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 230 0 0 {name=l22 sig_type=std_logic lab=bank1}
C {capa.sym} 200 200 0 0 {name=C3 value=\{180f*cscale\} m=1}
C {lab_pin.sym} 200 170 0 0 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 230 0 0 {name=l24 sig_type=std_logic lab=bank2}
C {capa.sym} 400 200 0 0 {name=C4 value=\{360f*cscale\} m=1}
C {lab_pin.sym} 400 170 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 230 0 0 {name=l26 sig_type=std_logic lab=bank3}
C {nfet.sym} 600 200 0 0 {name=NS0 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 620 170 0 0 {name=l27 sig_type=std_logic lab=bank0}
C {lab_pin.sym} 580 200 0 0 {name=l28 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 620 230 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {switch RC near 1.5 ps, off capacitance small beside C1} 580 245 0 0 0.15 0.15 {}
C {nfet.sym} 800 200 0 0 {name=NS1 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 820 170 0 0 {name=l31 sig_type=std_logic lab=bank1}
C {lab_pin.sym} 780 200 0 0 {name=l32 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 820 230 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {scaled with C2} 780 245 0 0 0.15 0.15 {}
C {nfet.sym} 1000 200 0 0 {name=NS2 model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 1020 170 0 0 {name=l35 sig_type=std_logic lab=bank2}
C {lab_pin.sym} 980 200 0 0 {name=l36 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1020 230 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l38 sig_type=std_logic lab=vss}
T {scaled with C3} 980 245 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=NS3 model=nmos_lvt l=20n nfin=320}
C {lab_pin.sym} 20 370 0 0 {name=l39 sig_type=std_logic lab=bank3}
C {lab_pin.sym} -20 400 0 0 {name=l40 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 20 430 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l42 sig_type=std_logic lab=vss}
T {scaled with C4} -20 445 0 0 0.15 0.15 {}
