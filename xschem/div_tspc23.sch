v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider 2/3 cell} -400 -120 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=modin}
C {ipin.sym} -400 160 0 0 {name=p5 lab=p}
C {ipin.sym} -400 200 0 0 {name=p6 lab=en}
C {ipin.sym} -400 240 0 0 {name=p7 lab=enb}
C {ipin.sym} -400 280 0 0 {name=p8 lab=rst}
C {ipin.sym} -400 320 0 0 {name=p9 lab=rstb}
C {ipin.sym} -400 360 0 0 {name=p10 lab=r2}
C {opin.sym} -400 400 0 0 {name=p11 lab=q1}
C {opin.sym} -400 440 0 0 {name=p12 lab=modout}
C {pfet.sym} 0 0 0 0 {name=Ng1_pa model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=g1_x1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {three-high pull-up stack, widened against the slow pmos} 60 40 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=Ng1_pb model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=g1_x1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=q2}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=g1_x2}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {three-high pull-up stack, widened against the slow pmos} 360 40 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=Ng1_pc model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=g1_x2}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {three-high pull-up stack, widened against the slow pmos} 660 40 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=Ng1_nq1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=q1}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {two fins, parallel pull-down} 960 40 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=Ng1_nq2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=q2}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {two fins, parallel pull-down} 1260 40 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=Ng1_nenb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {two fins, parallel pull-down} 1560 40 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=Ng2_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=q1}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=d2b}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {two fins, parallel pull-up} 1860 40 0 0 0.15 0.15 {}
C {pfet.sym} 2100 0 0 0 {name=Ng2_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=modin}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=d2b}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {two fins, parallel pull-up} 2160 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=Ng2_pc model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=p}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=d2b}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {two fins, parallel pull-up} 60 240 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=Ng2_na model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=d2b}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=q1}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=g2_x1}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
T {three fins in the stack to keep the fall fast} 360 240 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=Ng2_nb model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=g2_x1}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=modin}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=g2_x2}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
T {three fins in the stack to keep the fall fast} 660 240 0 0 0.15 0.15 {}
C {nfet.sym} 900 200 0 0 {name=Ng2_nc model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=g2_x2}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=p}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vss}
T {three fins in the stack to keep the fall fast} 960 240 0 0 0.15 0.15 {}
C {pfet.sym} 1200 200 0 0 {name=Ng2i_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=d2b}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=d2}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vdd}
T {two fins, light local load} 1260 240 0 0 0.15 0.15 {}
C {nfet.sym} 1500 200 0 0 {name=Ng2i_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=d2}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=d2b}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vss}
T {two fins, light local load} 1560 240 0 0 0.15 0.15 {}
C {pfet.sym} 1800 200 0 0 {name=Ng3_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=endb}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vdd}
T {two fins, light local load} 1860 240 0 0 0.15 0.15 {}
C {pfet.sym} 2100 200 0 0 {name=Ng3_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=modin}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=endb}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vdd}
T {two fins, light local load} 2160 240 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=Ng3_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=endb}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=q1}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=g3_x}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
T {two fins, light local load} 60 440 0 0 0.15 0.15 {}
C {nfet.sym} 300 400 0 0 {name=Ng3_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=g3_x}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=modin}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vss}
T {two fins, light local load} 360 440 0 0 0.15 0.15 {}
C {pfet.sym} 600 400 0 0 {name=Ng4_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=endb}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=dm}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vdd}
T {two fins, light local load} 660 440 0 0 0.15 0.15 {}
C {pfet.sym} 900 400 0 0 {name=Ng4_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=en}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=dm}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vdd}
T {two fins, light local load} 960 440 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=Ng4_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=dm}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=endb}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=g4_x}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vss}
T {two fins, light local load} 1260 440 0 0 0.15 0.15 {}
C {nfet.sym} 1500 400 0 0 {name=Ng4_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=g4_x}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=en}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vss}
T {two fins, light local load} 1560 440 0 0 0.15 0.15 {}
C {pfet.sym} 1800 400 0 0 {name=Nf1_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=d1}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=f1_s1}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vdd}
T {two fins, input stage} 1860 440 0 0 0.15 0.15 {}
C {pfet.sym} 2100 400 0 0 {name=Nf1_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=f1_s1}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=f1_a}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vdd}
T {two fins, input stage} 2160 440 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=Nf1_n3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=f1_a}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=d1}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {two fins, input stage} 60 640 0 0 0.15 0.15 {}
C {pfet.sym} 300 600 0 0 {name=Nf1_p4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 320 630 0 0 {name=l103 lab=f1_b}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=vdd}
T {two fins, precharge} 360 640 0 0 0.15 0.15 {}
C {nfet.sym} 600 600 0 0 {name=Nf1_n5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=f1_b}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=f1_a}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=f1_s2}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 660 640 0 0 0.15 0.15 {}
C {nfet.sym} 900 600 0 0 {name=Nf1_n6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=f1_s2}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 960 640 0 0 0.15 0.15 {}
C {pfet.sym} 1200 600 0 0 {name=Nf1_p7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=f1_b}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=f1_c}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=vdd}
T {three fins, output stage pull-up} 1260 640 0 0 0.15 0.15 {}
C {nfet.sym} 1500 600 0 0 {name=Nf1_n9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=f1_c}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=f1_s4}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vss}
T {three fins, three-high stack} 1560 640 0 0 0.15 0.15 {}
C {nfet.sym} 1800 600 0 0 {name=Nf1_n10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=f1_s4}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=f1_b}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=f1_s5}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vss}
T {three fins, three-high stack} 1860 640 0 0 0.15 0.15 {}
C {nfet.sym} 2100 600 0 0 {name=Nf1_n11 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=f1_s5}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=rstb}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=vss}
T {three fins, three-high stack} 2160 640 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=Nf1_p12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=rstb}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=f1_c}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vdd}
T {two fins, static force during reset} 60 840 0 0 0.15 0.15 {}
C {pfet.sym} 300 800 0 0 {name=Nf1_qi_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 770 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=f1_c}
C {lab_pin.sym} 320 830 0 0 {name=l135 lab=q1}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=vdd}
T {sized for the fan-out of q} 360 840 0 0 0.15 0.15 {}
C {nfet.sym} 600 800 0 0 {name=Nf1_qi_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=q1}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=f1_c}
C {lab_pin.sym} 620 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=vss}
T {sized for the fan-out of q} 660 840 0 0 0.15 0.15 {}
C {pfet.sym} 900 800 0 0 {name=Nf2_rvi_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=r2}
C {lab_pin.sym} 920 830 0 0 {name=l143 lab=f2_rvb}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=vdd}
T {two fins, light local load} 960 840 0 0 0.15 0.15 {}
C {nfet.sym} 1200 800 0 0 {name=Nf2_rvi_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 770 0 0 {name=l145 lab=f2_rvb}
C {lab_pin.sym} 1180 800 0 0 {name=l146 lab=r2}
C {lab_pin.sym} 1220 830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l148 lab=vss}
T {two fins, light local load} 1260 840 0 0 0.15 0.15 {}
C {pfet.sym} 1500 800 0 0 {name=Nf2_sg_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 770 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=rst}
C {lab_pin.sym} 1520 830 0 0 {name=l151 lab=f2_setb}
C {lab_pin.sym} 1520 800 0 0 {name=l152 lab=vdd}
T {two fins, light local load} 1560 840 0 0 0.15 0.15 {}
C {pfet.sym} 1800 800 0 0 {name=Nf2_sg_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 770 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l154 lab=f2_rvb}
C {lab_pin.sym} 1820 830 0 0 {name=l155 lab=f2_setb}
C {lab_pin.sym} 1820 800 0 0 {name=l156 lab=vdd}
T {two fins, light local load} 1860 840 0 0 0.15 0.15 {}
C {nfet.sym} 2100 800 0 0 {name=Nf2_sg_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 770 0 0 {name=l157 lab=f2_setb}
C {lab_pin.sym} 2080 800 0 0 {name=l158 lab=rst}
C {lab_pin.sym} 2120 830 0 0 {name=l159 lab=f2_sg_x}
C {lab_pin.sym} 2120 800 0 0 {name=l160 lab=vss}
T {two fins, light local load} 2160 840 0 0 0.15 0.15 {}
C {nfet.sym} 0 1000 0 0 {name=Nf2_sg_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=f2_sg_x}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=f2_rvb}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vss}
T {two fins, light local load} 60 1040 0 0 0.15 0.15 {}
C {pfet.sym} 300 1000 0 0 {name=Nf2_cg_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 970 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l166 lab=rst}
C {lab_pin.sym} 320 1030 0 0 {name=l167 lab=f2_clrb}
C {lab_pin.sym} 320 1000 0 0 {name=l168 lab=vdd}
T {two fins, light local load} 360 1040 0 0 0.15 0.15 {}
C {pfet.sym} 600 1000 0 0 {name=Nf2_cg_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 970 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l170 lab=r2}
C {lab_pin.sym} 620 1030 0 0 {name=l171 lab=f2_clrb}
C {lab_pin.sym} 620 1000 0 0 {name=l172 lab=vdd}
T {two fins, light local load} 660 1040 0 0 0.15 0.15 {}
C {nfet.sym} 900 1000 0 0 {name=Nf2_cg_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 970 0 0 {name=l173 lab=f2_clrb}
C {lab_pin.sym} 880 1000 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 920 1030 0 0 {name=l175 lab=f2_cg_x}
C {lab_pin.sym} 920 1000 0 0 {name=l176 lab=vss}
T {two fins, light local load} 960 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1000 0 0 {name=Nf2_cg_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 970 0 0 {name=l177 lab=f2_cg_x}
C {lab_pin.sym} 1180 1000 0 0 {name=l178 lab=r2}
C {lab_pin.sym} 1220 1030 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l180 lab=vss}
T {two fins, light local load} 1260 1040 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1000 0 0 {name=Nf2_ci_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 970 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=f2_clrb}
C {lab_pin.sym} 1520 1030 0 0 {name=l183 lab=f2_clr}
C {lab_pin.sym} 1520 1000 0 0 {name=l184 lab=vdd}
T {two fins, light local load} 1560 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1000 0 0 {name=Nf2_ci_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 970 0 0 {name=l185 lab=f2_clr}
C {lab_pin.sym} 1780 1000 0 0 {name=l186 lab=f2_clrb}
C {lab_pin.sym} 1820 1030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l188 lab=vss}
T {two fins, light local load} 1860 1040 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1000 0 0 {name=Nf2_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 970 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2080 1000 0 0 {name=l190 lab=d2}
C {lab_pin.sym} 2120 1030 0 0 {name=l191 lab=f2_s1}
C {lab_pin.sym} 2120 1000 0 0 {name=l192 lab=vdd}
T {two fins, input stage} 2160 1040 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=Nf2_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=f2_s1}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=clk}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=f2_a}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vdd}
T {two fins, input stage} 60 1240 0 0 0.15 0.15 {}
C {nfet.sym} 300 1200 0 0 {name=Nf2_n3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1170 0 0 {name=l197 lab=f2_a}
C {lab_pin.sym} 280 1200 0 0 {name=l198 lab=d2}
C {lab_pin.sym} 320 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l200 lab=vss}
T {two fins, input stage} 360 1240 0 0 0.15 0.15 {}
C {pfet.sym} 600 1200 0 0 {name=Nf2_p4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1170 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l202 lab=clk}
C {lab_pin.sym} 620 1230 0 0 {name=l203 lab=f2_b}
C {lab_pin.sym} 620 1200 0 0 {name=l204 lab=vdd}
T {two fins, precharge} 660 1240 0 0 0.15 0.15 {}
C {nfet.sym} 900 1200 0 0 {name=Nf2_n5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 1170 0 0 {name=l205 lab=f2_b}
C {lab_pin.sym} 880 1200 0 0 {name=l206 lab=f2_a}
C {lab_pin.sym} 920 1230 0 0 {name=l207 lab=f2_s2}
C {lab_pin.sym} 920 1200 0 0 {name=l208 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 960 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1200 0 0 {name=Nf2_n6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 1170 0 0 {name=l209 lab=f2_s2}
C {lab_pin.sym} 1180 1200 0 0 {name=l210 lab=clk}
C {lab_pin.sym} 1220 1230 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l212 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 1260 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1200 0 0 {name=Nf2_p7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 1170 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l214 lab=f2_b}
C {lab_pin.sym} 1520 1230 0 0 {name=l215 lab=f2_s3}
C {lab_pin.sym} 1520 1200 0 0 {name=l216 lab=vdd}
T {three fins, series with the reset cut-off} 1560 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1200 0 0 {name=Nf2_p8 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 1170 0 0 {name=l217 lab=f2_s3}
C {lab_pin.sym} 1780 1200 0 0 {name=l218 lab=f2_clr}
C {lab_pin.sym} 1820 1230 0 0 {name=l219 lab=f2_c}
C {lab_pin.sym} 1820 1200 0 0 {name=l220 lab=vdd}
T {three fins, series with the data pull-up} 1860 1240 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1200 0 0 {name=Nf2_n13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1170 0 0 {name=l221 lab=f2_c}
C {lab_pin.sym} 2080 1200 0 0 {name=l222 lab=f2_clr}
C {lab_pin.sym} 2120 1230 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l224 lab=vss}
T {two fins, static force during reset} 2160 1240 0 0 0.15 0.15 {}
C {nfet.sym} 0 1400 0 0 {name=Nf2_n9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=f2_c}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=clk}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=f2_s4}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=vss}
T {three fins, three-high stack} 60 1440 0 0 0.15 0.15 {}
C {nfet.sym} 300 1400 0 0 {name=Nf2_n10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 1370 0 0 {name=l229 lab=f2_s4}
C {lab_pin.sym} 280 1400 0 0 {name=l230 lab=f2_b}
C {lab_pin.sym} 320 1430 0 0 {name=l231 lab=f2_s5}
C {lab_pin.sym} 320 1400 0 0 {name=l232 lab=vss}
T {three fins, three-high stack} 360 1440 0 0 0.15 0.15 {}
C {nfet.sym} 600 1400 0 0 {name=Nf2_n11 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 1370 0 0 {name=l233 lab=f2_s5}
C {lab_pin.sym} 580 1400 0 0 {name=l234 lab=f2_setb}
C {lab_pin.sym} 620 1430 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l236 lab=vss}
T {three fins, three-high stack} 660 1440 0 0 0.15 0.15 {}
C {pfet.sym} 900 1400 0 0 {name=Nf2_p12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1370 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 880 1400 0 0 {name=l238 lab=f2_setb}
C {lab_pin.sym} 920 1430 0 0 {name=l239 lab=f2_c}
C {lab_pin.sym} 920 1400 0 0 {name=l240 lab=vdd}
T {two fins, static force during reset} 960 1440 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1400 0 0 {name=Nf2_qi_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1370 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l242 lab=f2_c}
C {lab_pin.sym} 1220 1430 0 0 {name=l243 lab=q2}
C {lab_pin.sym} 1220 1400 0 0 {name=l244 lab=vdd}
T {two fins, light local load} 1260 1440 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1400 0 0 {name=Nf2_qi_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1370 0 0 {name=l245 lab=q2}
C {lab_pin.sym} 1480 1400 0 0 {name=l246 lab=f2_c}
C {lab_pin.sym} 1520 1430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l248 lab=vss}
T {two fins, light local load} 1560 1440 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1400 0 0 {name=Nfm_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1370 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1780 1400 0 0 {name=l250 lab=dm}
C {lab_pin.sym} 1820 1430 0 0 {name=l251 lab=fm_s1}
C {lab_pin.sym} 1820 1400 0 0 {name=l252 lab=vdd}
T {two fins, input stage} 1860 1440 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1400 0 0 {name=Nfm_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1370 0 0 {name=l253 lab=fm_s1}
C {lab_pin.sym} 2080 1400 0 0 {name=l254 lab=clk}
C {lab_pin.sym} 2120 1430 0 0 {name=l255 lab=fm_a}
C {lab_pin.sym} 2120 1400 0 0 {name=l256 lab=vdd}
T {two fins, input stage} 2160 1440 0 0 0.15 0.15 {}
C {nfet.sym} 0 1600 0 0 {name=Nfm_n3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=fm_a}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=dm}
C {lab_pin.sym} 20 1630 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l260 lab=vss}
T {two fins, input stage} 60 1640 0 0 0.15 0.15 {}
C {pfet.sym} 300 1600 0 0 {name=Nfm_p4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1570 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l262 lab=clk}
C {lab_pin.sym} 320 1630 0 0 {name=l263 lab=fm_b}
C {lab_pin.sym} 320 1600 0 0 {name=l264 lab=vdd}
T {two fins, precharge} 360 1640 0 0 0.15 0.15 {}
C {nfet.sym} 600 1600 0 0 {name=Nfm_n5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 1570 0 0 {name=l265 lab=fm_b}
C {lab_pin.sym} 580 1600 0 0 {name=l266 lab=fm_a}
C {lab_pin.sym} 620 1630 0 0 {name=l267 lab=fm_s2}
C {lab_pin.sym} 620 1600 0 0 {name=l268 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 660 1640 0 0 0.15 0.15 {}
C {nfet.sym} 900 1600 0 0 {name=Nfm_n6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 1570 0 0 {name=l269 lab=fm_s2}
C {lab_pin.sym} 880 1600 0 0 {name=l270 lab=clk}
C {lab_pin.sym} 920 1630 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l272 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 960 1640 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1600 0 0 {name=Nfm_p7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 1570 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l274 lab=fm_b}
C {lab_pin.sym} 1220 1630 0 0 {name=l275 lab=fm_s3}
C {lab_pin.sym} 1220 1600 0 0 {name=l276 lab=vdd}
T {three fins, series with the reset cut-off} 1260 1640 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1600 0 0 {name=Nfm_p8 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 1570 0 0 {name=l277 lab=fm_s3}
C {lab_pin.sym} 1480 1600 0 0 {name=l278 lab=rst}
C {lab_pin.sym} 1520 1630 0 0 {name=l279 lab=fm_c}
C {lab_pin.sym} 1520 1600 0 0 {name=l280 lab=vdd}
T {three fins, series with the data pull-up} 1560 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1600 0 0 {name=Nfm_n13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1570 0 0 {name=l281 lab=fm_c}
C {lab_pin.sym} 1780 1600 0 0 {name=l282 lab=rst}
C {lab_pin.sym} 1820 1630 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l284 lab=vss}
T {two fins, static force during reset} 1860 1640 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1600 0 0 {name=Nfm_n9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2120 1570 0 0 {name=l285 lab=fm_c}
C {lab_pin.sym} 2080 1600 0 0 {name=l286 lab=clk}
C {lab_pin.sym} 2120 1630 0 0 {name=l287 lab=fm_s4}
C {lab_pin.sym} 2120 1600 0 0 {name=l288 lab=vss}
T {three fins, output stage pull-down} 2160 1640 0 0 0.15 0.15 {}
C {nfet.sym} 0 1800 0 0 {name=Nfm_n10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1770 0 0 {name=l289 lab=fm_s4}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=fm_b}
C {lab_pin.sym} 20 1830 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l292 lab=vss}
T {three fins, output stage pull-down} 60 1840 0 0 0.15 0.15 {}
C {pfet.sym} 300 1800 0 0 {name=Nfm_qi_p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 1770 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=l294 lab=fm_c}
C {lab_pin.sym} 320 1830 0 0 {name=l295 lab=modout}
C {lab_pin.sym} 320 1800 0 0 {name=l296 lab=vdd}
T {sized for the fan-out of q} 360 1840 0 0 0.15 0.15 {}
C {nfet.sym} 600 1800 0 0 {name=Nfm_qi_n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 1770 0 0 {name=l297 lab=modout}
C {lab_pin.sym} 580 1800 0 0 {name=l298 lab=fm_c}
C {lab_pin.sym} 620 1830 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l300 lab=vss}
T {sized for the fan-out of q} 660 1840 0 0 0.15 0.15 {}
