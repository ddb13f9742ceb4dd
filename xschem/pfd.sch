v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} -400 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {opin.sym} -400 200 0 0 {name=p6 lab=up}
C {opin.sym} -400 240 0 0 {name=p7 lab=upb}
C {opin.sym} -400 280 0 0 {name=p8 lab=dn}
C {opin.sym} -400 320 0 0 {name=p9 lab=dnb}
C {nfet.sym} 0 0 0 0 {name=NMU1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=up_master}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {master clear} -60 45 0 0 0.15 0.15 {}
C {nfet.sym} 200 0 0 0 {name=NMU2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=up_master}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=up_master_stack}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {master hold, minimum} 140 45 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=NMU3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=up_master_stack}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=up_master_b}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {master hold, minimum} 340 45 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=NMU4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=up_master_pull}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=ref}
C {lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {master load, minimum} 540 45 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=NMU5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=up_master_pull}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=up_master_b}
C {lab_pin.sym} 820 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {master load, minimum} 740 45 0 0 0.15 0.15 {}
C {pfet.sym} 1000 0 0 0 {name=NMU6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=up_master}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=up_master_pull}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {master load, minimum} 940 45 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=NMU7p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=up_master_b}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=up_master}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {master feedback, minimum} 1140 45 0 0 0.15 0.15 {}
C {nfet.sym} 1400 0 0 0 {name=NMU7n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=up_master_b}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=up_master}
C {lab_pin.sym} 1420 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {master feedback, minimum} 1340 45 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=NSU1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=up_state_b}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=up_slave_stack}
C {lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {3 in series, so 3 fins} -60 245 0 0 0.15 0.15 {}
C {nfet.sym} 200 200 0 0 {name=NSU2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 170 0 1 {name=l37 sig_type=std_logic lab=up_slave_stack}
C {lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=up_master}
C {lab_pin.sym} 220 230 0 1 {name=l39 sig_type=std_logic lab=up_slave_foot}
C {lab_pin.sym} 220 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {3 in series, so 3 fins} 140 245 0 0 0.15 0.15 {}
C {nfet.sym} 400 200 0 0 {name=NSU3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 170 0 1 {name=l41 sig_type=std_logic lab=up_state_b}
C {lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=up_state}
C {lab_pin.sym} 420 230 0 1 {name=l43 sig_type=std_logic lab=up_slave_foot}
C {lab_pin.sym} 420 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {hold, minimum} 340 245 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=NSU4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 170 0 1 {name=l45 sig_type=std_logic lab=up_slave_foot}
C {lab_pin.sym} 580 200 0 0 {name=l46 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 620 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {3 in series, so 3 fins} 540 245 0 0 0.15 0.15 {}
C {pfet.sym} 800 200 0 0 {name=NSU5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 230 0 1 {name=l49 sig_type=std_logic lab=up_state_b}
C {lab_pin.sym} 780 200 0 0 {name=l50 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 820 170 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {clear, sets reset speed} 740 245 0 0 0.15 0.15 {}
C {pfet.sym} 1000 200 0 0 {name=NSU6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 230 0 1 {name=l53 sig_type=std_logic lab=up_slave_pull}
C {lab_pin.sym} 980 200 0 0 {name=l54 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1020 170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {hold path, minimum} 940 245 0 0 0.15 0.15 {}
C {pfet.sym} 1200 200 0 0 {name=NSU7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 230 0 1 {name=l57 sig_type=std_logic lab=up_slave_pull}
C {lab_pin.sym} 1180 200 0 0 {name=l58 sig_type=std_logic lab=up_master}
C {lab_pin.sym} 1220 170 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {hold path, minimum} 1140 245 0 0 0.15 0.15 {}
C {pfet.sym} 1400 200 0 0 {name=NSU8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 230 0 1 {name=l61 sig_type=std_logic lab=up_state_b}
C {lab_pin.sym} 1380 200 0 0 {name=l62 sig_type=std_logic lab=up_state}
C {lab_pin.sym} 1420 170 0 1 {name=l63 sig_type=std_logic lab=up_slave_pull}
C {lab_pin.sym} 1420 200 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {hold path, minimum} 1340 245 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=NSU9p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 430 0 1 {name=l65 sig_type=std_logic lab=up_state}
C {lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=up_state_b}
C {lab_pin.sym} 20 370 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {drives reset and output} -60 445 0 0 0.15 0.15 {}
C {nfet.sym} 200 400 0 0 {name=NSU9n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 370 0 1 {name=l69 sig_type=std_logic lab=up_state}
C {lab_pin.sym} 180 400 0 0 {name=l70 sig_type=std_logic lab=up_state_b}
C {lab_pin.sym} 220 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {drives reset and output} 140 445 0 0 0.15 0.15 {}
C {pfet.sym} 400 400 0 0 {name=NOU1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 430 0 1 {name=l73 sig_type=std_logic lab=up_inner}
C {lab_pin.sym} 380 400 0 0 {name=l74 sig_type=std_logic lab=up_state}
C {lab_pin.sym} 420 370 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {minimum} 340 445 0 0 0.15 0.15 {}
C {nfet.sym} 600 400 0 0 {name=NOU1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 1 {name=l77 sig_type=std_logic lab=up_inner}
C {lab_pin.sym} 580 400 0 0 {name=l78 sig_type=std_logic lab=up_state}
C {lab_pin.sym} 620 430 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {minimum} 540 445 0 0 0.15 0.15 {}
C {pfet.sym} 800 400 0 0 {name=NOU2p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 430 0 1 {name=l81 sig_type=std_logic lab=up}
C {lab_pin.sym} 780 400 0 0 {name=l82 sig_type=std_logic lab=up_inner}
C {lab_pin.sym} 820 370 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {4 pump gates of 2 fins} 740 445 0 0 0.15 0.15 {}
C {nfet.sym} 1000 400 0 0 {name=NOU2n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 370 0 1 {name=l85 sig_type=std_logic lab=up}
C {lab_pin.sym} 980 400 0 0 {name=l86 sig_type=std_logic lab=up_inner}
C {lab_pin.sym} 1020 430 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l88 sig_type=std_logic lab=vss}
T {4 pump gates of 2 fins} 940 445 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=NOU3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 370 0 1 {name=l89 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 1180 400 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l91 sig_type=std_logic lab=up_state}
C {lab_pin.sym} 1220 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {matches one inverter delay} 1140 445 0 0 0.15 0.15 {}
C {pfet.sym} 1400 400 0 0 {name=NOU4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 430 0 1 {name=l93 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 1380 400 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 370 0 1 {name=l95 sig_type=std_logic lab=up_state}
C {lab_pin.sym} 1420 400 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {matches one inverter delay} 1340 445 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=NOU5p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 630 0 1 {name=l97 sig_type=std_logic lab=upb}
C {lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 20 570 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {4 pump gates of 2 fins} -60 645 0 0 0.15 0.15 {}
C {nfet.sym} 200 600 0 0 {name=NOU5n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 570 0 1 {name=l101 sig_type=std_logic lab=upb}
C {lab_pin.sym} 180 600 0 0 {name=l102 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 220 630 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l104 sig_type=std_logic lab=vss}
T {4 pump gates of 2 fins} 140 645 0 0 0.15 0.15 {}
C {pfet.sym} 400 600 0 0 {name=NOU6p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 630 0 1 {name=l105 sig_type=std_logic lab=upb}
C {lab_pin.sym} 380 600 0 0 {name=l106 sig_type=std_logic lab=up}
C {lab_pin.sym} 420 570 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {weak, aligns crossings} 340 645 0 0 0.15 0.15 {}
C {nfet.sym} 600 600 0 0 {name=NOU6n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 1 {name=l109 sig_type=std_logic lab=upb}
C {lab_pin.sym} 580 600 0 0 {name=l110 sig_type=std_logic lab=up}
C {lab_pin.sym} 620 630 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l112 sig_type=std_logic lab=vss}
T {weak, aligns crossings} 540 645 0 0 0.15 0.15 {}
C {pfet.sym} 800 600 0 0 {name=NOU7p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 630 0 1 {name=l113 sig_type=std_logic lab=up}
C {lab_pin.sym} 780 600 0 0 {name=l114 sig_type=std_logic lab=upb}
C {lab_pin.sym} 820 570 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {weak, aligns crossings} 740 645 0 0 0.15 0.15 {}
C {nfet.sym} 1000 600 0 0 {name=NOU7n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 570 0 1 {name=l117 sig_type=std_logic lab=up}
C {lab_pin.sym} 980 600 0 0 {name=l118 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1020 630 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l120 sig_type=std_logic lab=vss}
T {weak, aligns crossings} 940 645 0 0 0.15 0.15 {}
C {nfet.sym} 1200 600 0 0 {name=NMD1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 1 {name=l121 sig_type=std_logic lab=dn_master}
C {lab_pin.sym} 1180 600 0 0 {name=l122 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1220 630 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l124 sig_type=std_logic lab=vss}
T {master clear} 1140 645 0 0 0.15 0.15 {}
C {nfet.sym} 1400 600 0 0 {name=NMD2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 570 0 1 {name=l125 sig_type=std_logic lab=dn_master}
C {lab_pin.sym} 1380 600 0 0 {name=l126 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1420 630 0 1 {name=l127 sig_type=std_logic lab=dn_master_stack}
C {lab_pin.sym} 1420 600 0 1 {name=l128 sig_type=std_logic lab=vss}
T {master hold, minimum} 1340 645 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=NMD3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l129 sig_type=std_logic lab=dn_master_stack}
C {lab_pin.sym} -20 800 0 0 {name=l130 sig_type=std_logic lab=dn_master_b}
C {lab_pin.sym} 20 830 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l132 sig_type=std_logic lab=vss}
T {master hold, minimum} -60 845 0 0 0.15 0.15 {}
C {pfet.sym} 200 800 0 0 {name=NMD4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 830 0 1 {name=l133 sig_type=std_logic lab=dn_master_pull}
C {lab_pin.sym} 180 800 0 0 {name=l134 sig_type=std_logic lab=fb}
C {lab_pin.sym} 220 770 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 800 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {master load, minimum} 140 845 0 0 0.15 0.15 {}
C {pfet.sym} 400 800 0 0 {name=NMD5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 830 0 1 {name=l137 sig_type=std_logic lab=dn_master_pull}
C {lab_pin.sym} 380 800 0 0 {name=l138 sig_type=std_logic lab=dn_master_b}
C {lab_pin.sym} 420 770 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {master load, minimum} 340 845 0 0 0.15 0.15 {}
C {pfet.sym} 600 800 0 0 {name=NMD6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 830 0 1 {name=l141 sig_type=std_logic lab=dn_master}
C {lab_pin.sym} 580 800 0 0 {name=l142 sig_type=std_logic lab=reset}
C {lab_pin.sym} 620 770 0 1 {name=l143 sig_type=std_logic lab=dn_master_pull}
C {lab_pin.sym} 620 800 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {master load, minimum} 540 845 0 0 0.15 0.15 {}
C {pfet.sym} 800 800 0 0 {name=NMD7p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 830 0 1 {name=l145 sig_type=std_logic lab=dn_master_b}
C {lab_pin.sym} 780 800 0 0 {name=l146 sig_type=std_logic lab=dn_master}
C {lab_pin.sym} 820 770 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {master feedback, minimum} 740 845 0 0 0.15 0.15 {}
C {nfet.sym} 1000 800 0 0 {name=NMD7n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 770 0 1 {name=l149 sig_type=std_logic lab=dn_master_b}
C {lab_pin.sym} 980 800 0 0 {name=l150 sig_type=std_logic lab=dn_master}
C {lab_pin.sym} 1020 830 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l152 sig_type=std_logic lab=vss}
T {master feedback, minimum} 940 845 0 0 0.15 0.15 {}
C {nfet.sym} 1200 800 0 0 {name=NSD1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 770 0 1 {name=l153 sig_type=std_logic lab=dn_state_b}
C {lab_pin.sym} 1180 800 0 0 {name=l154 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1220 830 0 1 {name=l155 sig_type=std_logic lab=dn_slave_stack}
C {lab_pin.sym} 1220 800 0 1 {name=l156 sig_type=std_logic lab=vss}
T {3 in series, so 3 fins} 1140 845 0 0 0.15 0.15 {}
C {nfet.sym} 1400 800 0 0 {name=NSD2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1420 770 0 1 {name=l157 sig_type=std_logic lab=dn_slave_stack}
C {lab_pin.sym} 1380 800 0 0 {name=l158 sig_type=std_logic lab=dn_master}
C {lab_pin.sym} 1420 830 0 1 {name=l159 sig_type=std_logic lab=dn_slave_foot}
C {lab_pin.sym} 1420 800 0 1 {name=l160 sig_type=std_logic lab=vss}
T {3 in series, so 3 fins} 1340 845 0 0 0.15 0.15 {}
C {nfet.sym} 0 1000 0 0 {name=NSD3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l161 sig_type=std_logic lab=dn_state_b}
C {lab_pin.sym} -20 1000 0 0 {name=l162 sig_type=std_logic lab=dn_state}
C {lab_pin.sym} 20 1030 0 1 {name=l163 sig_type=std_logic lab=dn_slave_foot}
C {lab_pin.sym} 20 1000 0 1 {name=l164 sig_type=std_logic lab=vss}
T {hold, minimum} -60 1045 0 0 0.15 0.15 {}
C {nfet.sym} 200 1000 0 0 {name=NSD4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 970 0 1 {name=l165 sig_type=std_logic lab=dn_slave_foot}
C {lab_pin.sym} 180 1000 0 0 {name=l166 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 220 1030 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l168 sig_type=std_logic lab=vss}
T {3 in series, so 3 fins} 140 1045 0 0 0.15 0.15 {}
C {pfet.sym} 400 1000 0 0 {name=NSD5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1030 0 1 {name=l169 sig_type=std_logic lab=dn_state_b}
C {lab_pin.sym} 380 1000 0 0 {name=l170 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 420 970 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1000 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {clear, sets reset speed} 340 1045 0 0 0.15 0.15 {}
C {pfet.sym} 600 1000 0 0 {name=NSD6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1030 0 1 {name=l173 sig_type=std_logic lab=dn_slave_pull}
C {lab_pin.sym} 580 1000 0 0 {name=l174 sig_type=std_logic lab=fb}
C {lab_pin.sym} 620 970 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1000 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {hold path, minimum} 540 1045 0 0 0.15 0.15 {}
C {pfet.sym} 800 1000 0 0 {name=NSD7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1030 0 1 {name=l177 sig_type=std_logic lab=dn_slave_pull}
C {lab_pin.sym} 780 1000 0 0 {name=l178 sig_type=std_logic lab=dn_master}
C {lab_pin.sym} 820 970 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1000 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {hold path, minimum} 740 1045 0 0 0.15 0.15 {}
C {pfet.sym} 1000 1000 0 0 {name=NSD8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 1030 0 1 {name=l181 sig_type=std_logic lab=dn_state_b}
C {lab_pin.sym} 980 1000 0 0 {name=l182 sig_type=std_logic lab=dn_state}
C {lab_pin.sym} 1020 970 0 1 {name=l183 sig_type=std_logic lab=dn_slave_pull}
C {lab_pin.sym} 1020 1000 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {hold path, minimum} 940 1045 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1000 0 0 {name=NSD9p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1030 0 1 {name=l185 sig_type=std_logic lab=dn_state}
C {lab_pin.sym} 1180 1000 0 0 {name=l186 sig_type=std_logic lab=dn_state_b}
C {lab_pin.sym} 1220 970 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {drives reset and output} 1140 1045 0 0 0.15 0.15 {}
C {nfet.sym} 1400 1000 0 0 {name=NSD9n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 970 0 1 {name=l189 sig_type=std_logic lab=dn_state}
C {lab_pin.sym} 1380 1000 0 0 {name=l190 sig_type=std_logic lab=dn_state_b}
C {lab_pin.sym} 1420 1030 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1000 0 1 {name=l192 sig_type=std_logic lab=vss}
T {drives reset and output} 1340 1045 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=NOD1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1230 0 1 {name=l193 sig_type=std_logic lab=dn_inner}
C {lab_pin.sym} -20 1200 0 0 {name=l194 sig_type=std_logic lab=dn_state}
C {lab_pin.sym} 20 1170 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {minimum} -60 1245 0 0 0.15 0.15 {}
C {nfet.sym} 200 1200 0 0 {name=NOD1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 1170 0 1 {name=l197 sig_type=std_logic lab=dn_inner}
C {lab_pin.sym} 180 1200 0 0 {name=l198 sig_type=std_logic lab=dn_state}
C {lab_pin.sym} 220 1230 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l200 sig_type=std_logic lab=vss}
T {minimum} 140 1245 0 0 0.15 0.15 {}
C {pfet.sym} 400 1200 0 0 {name=NOD2p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 1230 0 1 {name=l201 sig_type=std_logic lab=dn}
C {lab_pin.sym} 380 1200 0 0 {name=l202 sig_type=std_logic lab=dn_inner}
C {lab_pin.sym} 420 1170 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {4 pump gates of 2 fins} 340 1245 0 0 0.15 0.15 {}
C {nfet.sym} 600 1200 0 0 {name=NOD2n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 1170 0 1 {name=l205 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 1200 0 0 {name=l206 sig_type=std_logic lab=dn_inner}
C {lab_pin.sym} 620 1230 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l208 sig_type=std_logic lab=vss}
T {4 pump gates of 2 fins} 540 1245 0 0 0.15 0.15 {}
C {nfet.sym} 800 1200 0 0 {name=NOD3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1170 0 1 {name=l209 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 780 1200 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1230 0 1 {name=l211 sig_type=std_logic lab=dn_state}
C {lab_pin.sym} 820 1200 0 1 {name=l212 sig_type=std_logic lab=vss}
T {matches one inverter delay} 740 1245 0 0 0.15 0.15 {}
C {pfet.sym} 1000 1200 0 0 {name=NOD4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 1230 0 1 {name=l213 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 980 1200 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1170 0 1 {name=l215 sig_type=std_logic lab=dn_state}
C {lab_pin.sym} 1020 1200 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {matches one inverter delay} 940 1245 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1200 0 0 {name=NOD5p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 1230 0 1 {name=l217 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1180 1200 0 0 {name=l218 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 1220 1170 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {4 pump gates of 2 fins} 1140 1245 0 0 0.15 0.15 {}
C {nfet.sym} 1400 1200 0 0 {name=NOD5n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1420 1170 0 1 {name=l221 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1380 1200 0 0 {name=l222 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 1420 1230 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1200 0 1 {name=l224 sig_type=std_logic lab=vss}
T {4 pump gates of 2 fins} 1340 1245 0 0 0.15 0.15 {}
C {pfet.sym} 0 1400 0 0 {name=NOD6p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1430 0 1 {name=l225 sig_type=std_logic lab=dnb}
C {lab_pin.sym} -20 1400 0 0 {name=l226 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 1370 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {weak, aligns crossings} -60 1445 0 0 0.15 0.15 {}
C {nfet.sym} 200 1400 0 0 {name=NOD6n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1370 0 1 {name=l229 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 180 1400 0 0 {name=l230 sig_type=std_logic lab=dn}
C {lab_pin.sym} 220 1430 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1400 0 1 {name=l232 sig_type=std_logic lab=vss}
T {weak, aligns crossings} 140 1445 0 0 0.15 0.15 {}
C {pfet.sym} 400 1400 0 0 {name=NOD7p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1430 0 1 {name=l233 sig_type=std_logic lab=dn}
C {lab_pin.sym} 380 1400 0 0 {name=l234 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 420 1370 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1400 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {weak, aligns crossings} 340 1445 0 0 0.15 0.15 {}
C {nfet.sym} 600 1400 0 0 {name=NOD7n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1370 0 1 {name=l237 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 1400 0 0 {name=l238 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 620 1430 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l240 sig_type=std_logic lab=vss}
T {weak, aligns crossings} 540 1445 0 0 0.15 0.15 {}
C {pfet.sym} 800 1400 0 0 {name=NR1pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1430 0 1 {name=l241 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 780 1400 0 0 {name=l242 sig_type=std_logic lab=up_state}
C {lab_pin.sym} 820 1370 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1400 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {minimum} 740 1445 0 0 0.15 0.15 {}
C {pfet.sym} 1000 1400 0 0 {name=NR1pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 1430 0 1 {name=l245 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 980 1400 0 0 {name=l246 sig_type=std_logic lab=dn_state}
C {lab_pin.sym} 1020 1370 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1400 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {minimum} 940 1445 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1400 0 0 {name=NR1na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1370 0 1 {name=l249 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1180 1400 0 0 {name=l250 sig_type=std_logic lab=up_state}
C {lab_pin.sym} 1220 1430 0 1 {name=l251 sig_type=std_logic lab=both_stack}
C {lab_pin.sym} 1220 1400 0 1 {name=l252 sig_type=std_logic lab=vss}
T {minimum} 1140 1445 0 0 0.15 0.15 {}
C {nfet.sym} 1400 1400 0 0 {name=NR1nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1370 0 1 {name=l253 sig_type=std_logic lab=both_stack}
C {lab_pin.sym} 1380 1400 0 0 {name=l254 sig_type=std_logic lab=dn_state}
C {lab_pin.sym} 1420 1430 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1400 0 1 {name=l256 sig_type=std_logic lab=vss}
T {minimum} 1340 1445 0 0 0.15 0.15 {}
C {pfet.sym} 0 1600 0 0 {name=NR2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1630 0 1 {name=l257 sig_type=std_logic lab=reset_delay1}
C {lab_pin.sym} -20 1600 0 0 {name=l258 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 20 1570 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {sets the reset pulse} -60 1645 0 0 0.15 0.15 {}
C {nfet.sym} 200 1600 0 0 {name=NR2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1570 0 1 {name=l261 sig_type=std_logic lab=reset_delay1}
C {lab_pin.sym} 180 1600 0 0 {name=l262 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 220 1630 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1600 0 1 {name=l264 sig_type=std_logic lab=vss}
T {sets the reset pulse} 140 1645 0 0 0.15 0.15 {}
C {pfet.sym} 400 1600 0 0 {name=NR3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1630 0 1 {name=l265 sig_type=std_logic lab=reset_delay2}
C {lab_pin.sym} 380 1600 0 0 {name=l266 sig_type=std_logic lab=reset_delay1}
C {lab_pin.sym} 420 1570 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1600 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {sets the reset pulse} 340 1645 0 0 0.15 0.15 {}
C {nfet.sym} 600 1600 0 0 {name=NR3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1570 0 1 {name=l269 sig_type=std_logic lab=reset_delay2}
C {lab_pin.sym} 580 1600 0 0 {name=l270 sig_type=std_logic lab=reset_delay1}
C {lab_pin.sym} 620 1630 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1600 0 1 {name=l272 sig_type=std_logic lab=vss}
T {sets the reset pulse} 540 1645 0 0 0.15 0.15 {}
C {pfet.sym} 800 1600 0 0 {name=NR4p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1630 0 1 {name=l273 sig_type=std_logic lab=reset_delay3}
C {lab_pin.sym} 780 1600 0 0 {name=l274 sig_type=std_logic lab=reset_delay2}
C {lab_pin.sym} 820 1570 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1600 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {sets the reset pulse} 740 1645 0 0 0.15 0.15 {}
C {nfet.sym} 1000 1600 0 0 {name=NR4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1570 0 1 {name=l277 sig_type=std_logic lab=reset_delay3}
C {lab_pin.sym} 980 1600 0 0 {name=l278 sig_type=std_logic lab=reset_delay2}
C {lab_pin.sym} 1020 1630 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1600 0 1 {name=l280 sig_type=std_logic lab=vss}
T {sets the reset pulse} 940 1645 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1600 0 0 {name=NR5p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1630 0 1 {name=l281 sig_type=std_logic lab=reset_delay4}
C {lab_pin.sym} 1180 1600 0 0 {name=l282 sig_type=std_logic lab=reset_delay3}
C {lab_pin.sym} 1220 1570 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1600 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {sets the reset pulse} 1140 1645 0 0 0.15 0.15 {}
C {nfet.sym} 1400 1600 0 0 {name=NR5n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1570 0 1 {name=l285 sig_type=std_logic lab=reset_delay4}
C {lab_pin.sym} 1380 1600 0 0 {name=l286 sig_type=std_logic lab=reset_delay3}
C {lab_pin.sym} 1420 1630 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1600 0 1 {name=l288 sig_type=std_logic lab=vss}
T {sets the reset pulse} 1340 1645 0 0 0.15 0.15 {}
C {pfet.sym} 0 1800 0 0 {name=NR9pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1830 0 1 {name=l289 sig_type=std_logic lab=reset}
C {lab_pin.sym} -20 1800 0 0 {name=l290 sig_type=std_logic lab=reset_delay4}
C {lab_pin.sym} 20 1770 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l292 sig_type=std_logic lab=vdd}
T {drives 4 clears} -60 1845 0 0 0.15 0.15 {}
C {pfet.sym} 200 1800 0 0 {name=NR9pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 1830 0 1 {name=l293 sig_type=std_logic lab=reset}
C {lab_pin.sym} 180 1800 0 0 {name=l294 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1770 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1800 0 1 {name=l296 sig_type=std_logic lab=vdd}
T {drives 4 clears} 140 1845 0 0 0.15 0.15 {}
C {nfet.sym} 400 1800 0 0 {name=NR9na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1770 0 1 {name=l297 sig_type=std_logic lab=reset}
C {lab_pin.sym} 380 1800 0 0 {name=l298 sig_type=std_logic lab=reset_delay4}
C {lab_pin.sym} 420 1830 0 1 {name=l299 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 420 1800 0 1 {name=l300 sig_type=std_logic lab=vss}
T {drives 4 clears} 340 1845 0 0 0.15 0.15 {}
C {nfet.sym} 600 1800 0 0 {name=NR9nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1770 0 1 {name=l301 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 580 1800 0 0 {name=l302 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 1830 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l304 sig_type=std_logic lab=vss}
T {drives 4 clears} 540 1845 0 0 0.15 0.15 {}
C {pfet.sym} 800 1800 0 0 {name=NR10p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1830 0 1 {name=l305 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 780 1800 0 0 {name=l306 sig_type=std_logic lab=reset}
C {lab_pin.sym} 820 1770 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1800 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {drives 2 slave clears} 740 1845 0 0 0.15 0.15 {}
C {nfet.sym} 1000 1800 0 0 {name=NR10n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 1770 0 1 {name=l309 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 980 1800 0 0 {name=l310 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020 1830 0 1 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1800 0 1 {name=l312 sig_type=std_logic lab=vss}
T {drives 2 slave clears} 940 1845 0 0 0.15 0.15 {}
