v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ptune}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vr}
C {ipin.sym} -200 160 0 0 {name=p5 lab=runb}
C {pfet.sym} 0 0 0 0 {name=NH1 model=pmos_slvt l=40n nfin=792}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vr}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ptune}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {33 x NP1 of ring_gm, about 3 mA} -20 45 0 0 0.15 0.15 {}
C {capa.sym} 200 0 0 0 {name=C1 value=\{5p*cscale\} m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=ptune}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {capa.sym} 400 0 0 0 {name=C2 value=\{50p*cscale\} m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=vr}
C {lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {nfet.sym} 600 0 0 0 {name=NR1 model=nmos_slvt l=20n nfin=252}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=vr}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vr}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=replica}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {sinks the header current near the running rail voltage} 580 45 0 0 0.15 0.15 {}
C {nfet.sym} 800 0 0 0 {name=NW1 model=nmos_lvt l=20n nfin=400}
C {lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=replica}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=runb}
C {lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {replica switch, a few mV drop} 780 45 0 0 0.15 0.15 {}
