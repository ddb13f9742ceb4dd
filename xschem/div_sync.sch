v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider mod capture and output} -400 -120 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=m0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=mod}
C {ipin.sym} -400 200 0 0 {name=p6 lab=rst}
C {opin.sym} -400 240 0 0 {name=p7 lab=rstb}
C {opin.sym} -400 280 0 0 {name=p8 lab=out}
C {opin.sym} -400 320 0 0 {name=p9 lab=mreg}
C {pfet.sym} 0 0 0 0 {name=Nri_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {four fins, drives the reset gates of every flip-flop} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=Nri_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=rstb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {four fins, drives the reset gates of every flip-flop} 360 40 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=Ns1_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=m0}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=s1_s1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {two fins, input stage} 660 40 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=Ns1_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=s1_s1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=s1_a}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {two fins, input stage} 960 40 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=Ns1_n3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=s1_a}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=m0}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {two fins, input stage} 1260 40 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=Ns1_p4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=s1_b}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {two fins, precharge} 1560 40 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=Ns1_n5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=s1_b}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=s1_a}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=s1_s2}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 1860 40 0 0 0.15 0.15 {}
C {nfet.sym} 2100 0 0 0 {name=Ns1_n6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=s1_s2}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 2160 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=Ns1_p7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=s1_b}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=s1_c}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {three fins, output stage pull-up} 60 240 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=Ns1_n9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=s1_c}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=s1_s4}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
T {three fins, three-high stack} 360 240 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=Ns1_n10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=s1_s4}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=s1_b}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=s1_s5}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
T {three fins, three-high stack} 660 240 0 0 0.15 0.15 {}
C {nfet.sym} 900 200 0 0 {name=Ns1_n11 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=s1_s5}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vss}
T {three fins, three-high stack} 960 240 0 0 0.15 0.15 {}
C {pfet.sym} 1200 200 0 0 {name=Ns1_p12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=s1_c}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vdd}
T {two fins, static force during reset} 1260 240 0 0 0.15 0.15 {}
C {pfet.sym} 1500 200 0 0 {name=Ns1_qi_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=s1_c}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=t1}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vdd}
T {two fins, light local load} 1560 240 0 0 0.15 0.15 {}
C {nfet.sym} 1800 200 0 0 {name=Ns1_qi_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=t1}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=s1_c}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vss}
T {two fins, light local load} 1860 240 0 0 0.15 0.15 {}
C {pfet.sym} 2100 200 0 0 {name=Ns2_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=t1}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=s2_s1}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vdd}
T {two fins, input stage} 2160 240 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=Ns2_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=s2_s1}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=s2_a}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
T {two fins, input stage} 60 440 0 0 0.15 0.15 {}
C {nfet.sym} 300 400 0 0 {name=Ns2_n3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=s2_a}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=t1}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vss}
T {two fins, input stage} 360 440 0 0 0.15 0.15 {}
C {pfet.sym} 600 400 0 0 {name=Ns2_p4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=s2_b}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vdd}
T {two fins, precharge} 660 440 0 0 0.15 0.15 {}
C {nfet.sym} 900 400 0 0 {name=Ns2_n5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=s2_b}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=s2_a}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=s2_s2}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 960 440 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=Ns2_n6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=s2_s2}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 1260 440 0 0 0.15 0.15 {}
C {pfet.sym} 1500 400 0 0 {name=Ns2_p7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=s2_b}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=s2_c}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vdd}
T {three fins, output stage pull-up} 1560 440 0 0 0.15 0.15 {}
C {nfet.sym} 1800 400 0 0 {name=Ns2_n9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=s2_c}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=s2_s4}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vss}
T {three fins, three-high stack} 1860 440 0 0 0.15 0.15 {}
C {nfet.sym} 2100 400 0 0 {name=Ns2_n10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=s2_s4}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=s2_b}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=s2_s5}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vss}
T {three fins, three-high stack} 2160 440 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=Ns2_n11 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=s2_s5}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=rstb}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {three fins, three-high stack} 60 640 0 0 0.15 0.15 {}
C {pfet.sym} 300 600 0 0 {name=Ns2_p12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=rstb}
C {lab_pin.sym} 320 630 0 0 {name=l103 lab=s2_c}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=vdd}
T {two fins, static force during reset} 360 640 0 0 0.15 0.15 {}
C {pfet.sym} 600 600 0 0 {name=Ns2_qi_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=s2_c}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=t2}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vdd}
T {two fins, light local load} 660 640 0 0 0.15 0.15 {}
C {nfet.sym} 900 600 0 0 {name=Ns2_qi_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=t2}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=s2_c}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=vss}
T {two fins, light local load} 960 640 0 0 0.15 0.15 {}
C {pfet.sym} 1200 600 0 0 {name=Ns3_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=t2}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=s3_s1}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=vdd}
T {two fins, input stage} 1260 640 0 0 0.15 0.15 {}
C {pfet.sym} 1500 600 0 0 {name=Ns3_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=s3_s1}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=s3_a}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vdd}
T {two fins, input stage} 1560 640 0 0 0.15 0.15 {}
C {nfet.sym} 1800 600 0 0 {name=Ns3_n3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=s3_a}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=t2}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vss}
T {two fins, input stage} 1860 640 0 0 0.15 0.15 {}
C {pfet.sym} 2100 600 0 0 {name=Ns3_p4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=s3_b}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=vdd}
T {two fins, precharge} 2160 640 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=Ns3_n5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=s3_b}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=s3_a}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=s3_s2}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 60 840 0 0 0.15 0.15 {}
C {nfet.sym} 300 800 0 0 {name=Ns3_n6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 770 0 0 {name=l133 lab=s3_s2}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 320 830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 360 840 0 0 0.15 0.15 {}
C {pfet.sym} 600 800 0 0 {name=Ns3_p7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=s3_b}
C {lab_pin.sym} 620 830 0 0 {name=l139 lab=s3_c}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=vdd}
T {three fins, output stage pull-up} 660 840 0 0 0.15 0.15 {}
C {nfet.sym} 900 800 0 0 {name=Ns3_n9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=s3_c}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=clk}
C {lab_pin.sym} 920 830 0 0 {name=l143 lab=s3_s4}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=vss}
T {three fins, three-high stack} 960 840 0 0 0.15 0.15 {}
C {nfet.sym} 1200 800 0 0 {name=Ns3_n10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 770 0 0 {name=l145 lab=s3_s4}
C {lab_pin.sym} 1180 800 0 0 {name=l146 lab=s3_b}
C {lab_pin.sym} 1220 830 0 0 {name=l147 lab=s3_s5}
C {lab_pin.sym} 1220 800 0 0 {name=l148 lab=vss}
T {three fins, three-high stack} 1260 840 0 0 0.15 0.15 {}
C {nfet.sym} 1500 800 0 0 {name=Ns3_n11 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 770 0 0 {name=l149 lab=s3_s5}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=rstb}
C {lab_pin.sym} 1520 830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l152 lab=vss}
T {three fins, three-high stack} 1560 840 0 0 0.15 0.15 {}
C {pfet.sym} 1800 800 0 0 {name=Ns3_p12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 770 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l154 lab=rstb}
C {lab_pin.sym} 1820 830 0 0 {name=l155 lab=s3_c}
C {lab_pin.sym} 1820 800 0 0 {name=l156 lab=vdd}
T {two fins, static force during reset} 1860 840 0 0 0.15 0.15 {}
C {pfet.sym} 2100 800 0 0 {name=Ns3_qi_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 770 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l158 lab=s3_c}
C {lab_pin.sym} 2120 830 0 0 {name=l159 lab=t3}
C {lab_pin.sym} 2120 800 0 0 {name=l160 lab=vdd}
T {two fins, light local load} 2160 840 0 0 0.15 0.15 {}
C {nfet.sym} 0 1000 0 0 {name=Ns3_qi_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=t3}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=s3_c}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vss}
T {two fins, light local load} 60 1040 0 0 0.15 0.15 {}
C {pfet.sym} 300 1000 0 0 {name=Ns4_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 970 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l166 lab=t3}
C {lab_pin.sym} 320 1030 0 0 {name=l167 lab=s4_s1}
C {lab_pin.sym} 320 1000 0 0 {name=l168 lab=vdd}
T {two fins, input stage} 360 1040 0 0 0.15 0.15 {}
C {pfet.sym} 600 1000 0 0 {name=Ns4_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 970 0 0 {name=l169 lab=s4_s1}
C {lab_pin.sym} 580 1000 0 0 {name=l170 lab=clk}
C {lab_pin.sym} 620 1030 0 0 {name=l171 lab=s4_a}
C {lab_pin.sym} 620 1000 0 0 {name=l172 lab=vdd}
T {two fins, input stage} 660 1040 0 0 0.15 0.15 {}
C {nfet.sym} 900 1000 0 0 {name=Ns4_n3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 970 0 0 {name=l173 lab=s4_a}
C {lab_pin.sym} 880 1000 0 0 {name=l174 lab=t3}
C {lab_pin.sym} 920 1030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l176 lab=vss}
T {two fins, input stage} 960 1040 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1000 0 0 {name=Ns4_p4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 970 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l178 lab=clk}
C {lab_pin.sym} 1220 1030 0 0 {name=l179 lab=s4_b}
C {lab_pin.sym} 1220 1000 0 0 {name=l180 lab=vdd}
T {two fins, precharge} 1260 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1000 0 0 {name=Ns4_n5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 970 0 0 {name=l181 lab=s4_b}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=s4_a}
C {lab_pin.sym} 1520 1030 0 0 {name=l183 lab=s4_s2}
C {lab_pin.sym} 1520 1000 0 0 {name=l184 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 1560 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1000 0 0 {name=Ns4_n6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 970 0 0 {name=l185 lab=s4_s2}
C {lab_pin.sym} 1780 1000 0 0 {name=l186 lab=clk}
C {lab_pin.sym} 1820 1030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l188 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 1860 1040 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1000 0 0 {name=Ns4_p7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2120 970 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2080 1000 0 0 {name=l190 lab=s4_b}
C {lab_pin.sym} 2120 1030 0 0 {name=l191 lab=s4_c}
C {lab_pin.sym} 2120 1000 0 0 {name=l192 lab=vdd}
T {three fins, output stage pull-up} 2160 1040 0 0 0.15 0.15 {}
C {nfet.sym} 0 1200 0 0 {name=Ns4_n9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=s4_c}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=clk}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=s4_s4}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vss}
T {three fins, three-high stack} 60 1240 0 0 0.15 0.15 {}
C {nfet.sym} 300 1200 0 0 {name=Ns4_n10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 1170 0 0 {name=l197 lab=s4_s4}
C {lab_pin.sym} 280 1200 0 0 {name=l198 lab=s4_b}
C {lab_pin.sym} 320 1230 0 0 {name=l199 lab=s4_s5}
C {lab_pin.sym} 320 1200 0 0 {name=l200 lab=vss}
T {three fins, three-high stack} 360 1240 0 0 0.15 0.15 {}
C {nfet.sym} 600 1200 0 0 {name=Ns4_n11 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 1170 0 0 {name=l201 lab=s4_s5}
C {lab_pin.sym} 580 1200 0 0 {name=l202 lab=rstb}
C {lab_pin.sym} 620 1230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l204 lab=vss}
T {three fins, three-high stack} 660 1240 0 0 0.15 0.15 {}
C {pfet.sym} 900 1200 0 0 {name=Ns4_p12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1170 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l206 lab=rstb}
C {lab_pin.sym} 920 1230 0 0 {name=l207 lab=s4_c}
C {lab_pin.sym} 920 1200 0 0 {name=l208 lab=vdd}
T {two fins, static force during reset} 960 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1200 0 0 {name=Ns4_qi_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1170 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l210 lab=s4_c}
C {lab_pin.sym} 1220 1230 0 0 {name=l211 lab=t4}
C {lab_pin.sym} 1220 1200 0 0 {name=l212 lab=vdd}
T {two fins, light local load} 1260 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1200 0 0 {name=Ns4_qi_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1170 0 0 {name=l213 lab=t4}
C {lab_pin.sym} 1480 1200 0 0 {name=l214 lab=s4_c}
C {lab_pin.sym} 1520 1230 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l216 lab=vss}
T {two fins, light local load} 1560 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1200 0 0 {name=Nsm_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1170 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l218 lab=mod}
C {lab_pin.sym} 1820 1230 0 0 {name=l219 lab=sm_s1}
C {lab_pin.sym} 1820 1200 0 0 {name=l220 lab=vdd}
T {two fins, input stage} 1860 1240 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1200 0 0 {name=Nsm_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1170 0 0 {name=l221 lab=sm_s1}
C {lab_pin.sym} 2080 1200 0 0 {name=l222 lab=t4}
C {lab_pin.sym} 2120 1230 0 0 {name=l223 lab=sm_a}
C {lab_pin.sym} 2120 1200 0 0 {name=l224 lab=vdd}
T {two fins, input stage} 2160 1240 0 0 0.15 0.15 {}
C {nfet.sym} 0 1400 0 0 {name=Nsm_n3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=sm_a}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=mod}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=vss}
T {two fins, input stage} 60 1440 0 0 0.15 0.15 {}
C {pfet.sym} 300 1400 0 0 {name=Nsm_p4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1370 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=l230 lab=t4}
C {lab_pin.sym} 320 1430 0 0 {name=l231 lab=sm_b}
C {lab_pin.sym} 320 1400 0 0 {name=l232 lab=vdd}
T {two fins, precharge} 360 1440 0 0 0.15 0.15 {}
C {nfet.sym} 600 1400 0 0 {name=Nsm_n5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 1370 0 0 {name=l233 lab=sm_b}
C {lab_pin.sym} 580 1400 0 0 {name=l234 lab=sm_a}
C {lab_pin.sym} 620 1430 0 0 {name=l235 lab=sm_s2}
C {lab_pin.sym} 620 1400 0 0 {name=l236 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 660 1440 0 0 0.15 0.15 {}
C {nfet.sym} 900 1400 0 0 {name=Nsm_n6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 1370 0 0 {name=l237 lab=sm_s2}
C {lab_pin.sym} 880 1400 0 0 {name=l238 lab=t4}
C {lab_pin.sym} 920 1430 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l240 lab=vss}
T {three fins, evaluation within half a 4 GHz cycle} 960 1440 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1400 0 0 {name=Nsm_p7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 1370 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l242 lab=sm_b}
C {lab_pin.sym} 1220 1430 0 0 {name=l243 lab=sm_c}
C {lab_pin.sym} 1220 1400 0 0 {name=l244 lab=vdd}
T {three fins, output stage pull-up} 1260 1440 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1400 0 0 {name=Nsm_n9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 1370 0 0 {name=l245 lab=sm_c}
C {lab_pin.sym} 1480 1400 0 0 {name=l246 lab=t4}
C {lab_pin.sym} 1520 1430 0 0 {name=l247 lab=sm_s4}
C {lab_pin.sym} 1520 1400 0 0 {name=l248 lab=vss}
T {three fins, three-high stack} 1560 1440 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1400 0 0 {name=Nsm_n10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 1370 0 0 {name=l249 lab=sm_s4}
C {lab_pin.sym} 1780 1400 0 0 {name=l250 lab=sm_b}
C {lab_pin.sym} 1820 1430 0 0 {name=l251 lab=sm_s5}
C {lab_pin.sym} 1820 1400 0 0 {name=l252 lab=vss}
T {three fins, three-high stack} 1860 1440 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1400 0 0 {name=Nsm_n11 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2120 1370 0 0 {name=l253 lab=sm_s5}
C {lab_pin.sym} 2080 1400 0 0 {name=l254 lab=rstb}
C {lab_pin.sym} 2120 1430 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2120 1400 0 0 {name=l256 lab=vss}
T {three fins, three-high stack} 2160 1440 0 0 0.15 0.15 {}
C {pfet.sym} 0 1600 0 0 {name=Nsm_p12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=rstb}
C {lab_pin.sym} 20 1630 0 0 {name=l259 lab=sm_c}
C {lab_pin.sym} 20 1600 0 0 {name=l260 lab=vdd}
T {two fins, static force during reset} 60 1640 0 0 0.15 0.15 {}
C {pfet.sym} 300 1600 0 0 {name=Nsm_qi_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1570 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l262 lab=sm_c}
C {lab_pin.sym} 320 1630 0 0 {name=l263 lab=mreg}
C {lab_pin.sym} 320 1600 0 0 {name=l264 lab=vdd}
T {two fins, light local load} 360 1640 0 0 0.15 0.15 {}
C {nfet.sym} 600 1600 0 0 {name=Nsm_qi_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1570 0 0 {name=l265 lab=mreg}
C {lab_pin.sym} 580 1600 0 0 {name=l266 lab=sm_c}
C {lab_pin.sym} 620 1630 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l268 lab=vss}
T {two fins, light local load} 660 1640 0 0 0.15 0.15 {}
C {pfet.sym} 900 1600 0 0 {name=No1_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1570 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 880 1600 0 0 {name=l270 lab=m0}
C {lab_pin.sym} 920 1630 0 0 {name=l271 lab=m0b}
C {lab_pin.sym} 920 1600 0 0 {name=l272 lab=vdd}
T {two fins, keeps the load on m0 small} 960 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1600 0 0 {name=No1_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1570 0 0 {name=l273 lab=m0b}
C {lab_pin.sym} 1180 1600 0 0 {name=l274 lab=m0}
C {lab_pin.sym} 1220 1630 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l276 lab=vss}
T {two fins, keeps the load on m0 small} 1260 1640 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1600 0 0 {name=No2_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 1570 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 1480 1600 0 0 {name=l278 lab=m0b}
C {lab_pin.sym} 1520 1630 0 0 {name=l279 lab=out}
C {lab_pin.sym} 1520 1600 0 0 {name=l280 lab=vdd}
T {six fins, drives the feedback, modulator and counter loads} 1560 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1600 0 0 {name=No2_n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1820 1570 0 0 {name=l281 lab=out}
C {lab_pin.sym} 1780 1600 0 0 {name=l282 lab=m0b}
C {lab_pin.sym} 1820 1630 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l284 lab=vss}
T {six fins, drives the feedback, modulator and counter loads} 1860 1640 0 0 0.15 0.15 {}
