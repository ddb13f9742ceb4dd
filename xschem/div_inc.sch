v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider N plus mod} -400 -120 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=n0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=n1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=n2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=n3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=m}
C {opin.sym} -400 280 0 0 {name=p8 lab=p0}
C {opin.sym} -400 320 0 0 {name=p9 lab=p1}
C {opin.sym} -400 360 0 0 {name=p10 lab=p2e}
C {opin.sym} -400 400 0 0 {name=p11 lab=ext}
C {opin.sym} -400 440 0 0 {name=p12 lab=extb}
C {pfet.sym} 0 0 0 0 {name=Nx0_ai_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=n0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x0_ab}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {two fins, light local load} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=Nx0_ai_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=x0_ab}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=n0}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {two fins, light local load} 360 40 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=Nx0_ci_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=x0_cb}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {two fins, light local load} 660 40 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=Nx0_ci_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=x0_cb}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=m}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {two fins, light local load} 960 40 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=Nx0_t0_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=p0}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=x0_cb}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=n0}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {two fins, pass gate into a gate load} 1260 40 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=Nx0_t0_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=n0}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=m}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=p0}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {two fins, pass gate into a gate load} 1560 40 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=Nx0_t1_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=p0}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=m}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=x0_ab}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {two fins, pass gate into a gate load} 1860 40 0 0 0.15 0.15 {}
C {pfet.sym} 2100 0 0 0 {name=Nx0_t1_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=x0_ab}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=x0_cb}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=p0}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {two fins, pass gate into a gate load} 2160 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=Nk1_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=n0}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=c1b}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {two fins, light local load} 60 240 0 0 0.15 0.15 {}
C {pfet.sym} 300 200 0 0 {name=Nk1_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=m}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=c1b}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vdd}
T {two fins, light local load} 360 240 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=Nk1_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=c1b}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=n0}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=k1_x}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
T {two fins, light local load} 660 240 0 0 0.15 0.15 {}
C {nfet.sym} 900 200 0 0 {name=Nk1_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=k1_x}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=m}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vss}
T {two fins, light local load} 960 240 0 0 0.15 0.15 {}
C {pfet.sym} 1200 200 0 0 {name=Nk1i_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=c1b}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=c1}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vdd}
T {two fins, light local load} 1260 240 0 0 0.15 0.15 {}
C {nfet.sym} 1500 200 0 0 {name=Nk1i_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=c1}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=c1b}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vss}
T {two fins, light local load} 1560 240 0 0 0.15 0.15 {}
C {pfet.sym} 1800 200 0 0 {name=Nx1_ai_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=n1}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=x1_ab}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vdd}
T {two fins, light local load} 1860 240 0 0 0.15 0.15 {}
C {nfet.sym} 2100 200 0 0 {name=Nx1_ai_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=x1_ab}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=n1}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vss}
T {two fins, light local load} 2160 240 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=Nx1_ci_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=c1}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=x1_cb}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
T {two fins, light local load} 60 440 0 0 0.15 0.15 {}
C {nfet.sym} 300 400 0 0 {name=Nx1_ci_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=x1_cb}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=c1}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vss}
T {two fins, light local load} 360 440 0 0 0.15 0.15 {}
C {nfet.sym} 600 400 0 0 {name=Nx1_t0_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=p1}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=x1_cb}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vss}
T {two fins, pass gate into a gate load} 660 440 0 0 0.15 0.15 {}
C {pfet.sym} 900 400 0 0 {name=Nx1_t0_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=n1}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=c1}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=p1}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vdd}
T {two fins, pass gate into a gate load} 960 440 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=Nx1_t1_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=p1}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=c1}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=x1_ab}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vss}
T {two fins, pass gate into a gate load} 1260 440 0 0 0.15 0.15 {}
C {pfet.sym} 1500 400 0 0 {name=Nx1_t1_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=x1_ab}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=x1_cb}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=p1}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vdd}
T {two fins, pass gate into a gate load} 1560 440 0 0 0.15 0.15 {}
C {pfet.sym} 1800 400 0 0 {name=Nk2_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=n1}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=c2b}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vdd}
T {two fins, light local load} 1860 440 0 0 0.15 0.15 {}
C {pfet.sym} 2100 400 0 0 {name=Nk2_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=c1}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=c2b}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vdd}
T {two fins, light local load} 2160 440 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=Nk2_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=c2b}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=n1}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=k2_x}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {two fins, light local load} 60 640 0 0 0.15 0.15 {}
C {nfet.sym} 300 600 0 0 {name=Nk2_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=k2_x}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=c1}
C {lab_pin.sym} 320 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=vss}
T {two fins, light local load} 360 640 0 0 0.15 0.15 {}
C {pfet.sym} 600 600 0 0 {name=Nk2i_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=c2b}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=c2}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vdd}
T {two fins, light local load} 660 640 0 0 0.15 0.15 {}
C {nfet.sym} 900 600 0 0 {name=Nk2i_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=c2}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=c2b}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=vss}
T {two fins, light local load} 960 640 0 0 0.15 0.15 {}
C {pfet.sym} 1200 600 0 0 {name=Nx2_ai_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=n2}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=x2_ab}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=vdd}
T {two fins, light local load} 1260 640 0 0 0.15 0.15 {}
C {nfet.sym} 1500 600 0 0 {name=Nx2_ai_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=x2_ab}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=n2}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vss}
T {two fins, light local load} 1560 640 0 0 0.15 0.15 {}
C {pfet.sym} 1800 600 0 0 {name=Nx2_ci_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=c2}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=x2_cb}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vdd}
T {two fins, light local load} 1860 640 0 0 0.15 0.15 {}
C {nfet.sym} 2100 600 0 0 {name=Nx2_ci_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=x2_cb}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=c2}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=vss}
T {two fins, light local load} 2160 640 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=Nx2_t0_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=r2}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=x2_cb}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=n2}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
T {two fins, pass gate into a gate load} 60 840 0 0 0.15 0.15 {}
C {pfet.sym} 300 800 0 0 {name=Nx2_t0_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 770 0 0 {name=l133 lab=n2}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=c2}
C {lab_pin.sym} 320 830 0 0 {name=l135 lab=r2}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=vdd}
T {two fins, pass gate into a gate load} 360 840 0 0 0.15 0.15 {}
C {nfet.sym} 600 800 0 0 {name=Nx2_t1_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=r2}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=c2}
C {lab_pin.sym} 620 830 0 0 {name=l139 lab=x2_ab}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=vss}
T {two fins, pass gate into a gate load} 660 840 0 0 0.15 0.15 {}
C {pfet.sym} 900 800 0 0 {name=Nx2_t1_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=x2_ab}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=x2_cb}
C {lab_pin.sym} 920 830 0 0 {name=l143 lab=r2}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=vdd}
T {two fins, pass gate into a gate load} 960 840 0 0 0.15 0.15 {}
C {pfet.sym} 1200 800 0 0 {name=Nk3_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l146 lab=n2}
C {lab_pin.sym} 1220 830 0 0 {name=l147 lab=c3b}
C {lab_pin.sym} 1220 800 0 0 {name=l148 lab=vdd}
T {two fins, light local load} 1260 840 0 0 0.15 0.15 {}
C {pfet.sym} 1500 800 0 0 {name=Nk3_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 770 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=c2}
C {lab_pin.sym} 1520 830 0 0 {name=l151 lab=c3b}
C {lab_pin.sym} 1520 800 0 0 {name=l152 lab=vdd}
T {two fins, light local load} 1560 840 0 0 0.15 0.15 {}
C {nfet.sym} 1800 800 0 0 {name=Nk3_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 770 0 0 {name=l153 lab=c3b}
C {lab_pin.sym} 1780 800 0 0 {name=l154 lab=n2}
C {lab_pin.sym} 1820 830 0 0 {name=l155 lab=k3_x}
C {lab_pin.sym} 1820 800 0 0 {name=l156 lab=vss}
T {two fins, light local load} 1860 840 0 0 0.15 0.15 {}
C {nfet.sym} 2100 800 0 0 {name=Nk3_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 770 0 0 {name=l157 lab=k3_x}
C {lab_pin.sym} 2080 800 0 0 {name=l158 lab=c2}
C {lab_pin.sym} 2120 830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l160 lab=vss}
T {two fins, light local load} 2160 840 0 0 0.15 0.15 {}
C {pfet.sym} 0 1000 0 0 {name=Nk3i_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=c3b}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=c3}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vdd}
T {two fins, light local load} 60 1040 0 0 0.15 0.15 {}
C {nfet.sym} 300 1000 0 0 {name=Nk3i_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 970 0 0 {name=l165 lab=c3}
C {lab_pin.sym} 280 1000 0 0 {name=l166 lab=c3b}
C {lab_pin.sym} 320 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l168 lab=vss}
T {two fins, light local load} 360 1040 0 0 0.15 0.15 {}
C {pfet.sym} 600 1000 0 0 {name=Nx3_ai_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 970 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l170 lab=n3}
C {lab_pin.sym} 620 1030 0 0 {name=l171 lab=x3_ab}
C {lab_pin.sym} 620 1000 0 0 {name=l172 lab=vdd}
T {two fins, light local load} 660 1040 0 0 0.15 0.15 {}
C {nfet.sym} 900 1000 0 0 {name=Nx3_ai_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 970 0 0 {name=l173 lab=x3_ab}
C {lab_pin.sym} 880 1000 0 0 {name=l174 lab=n3}
C {lab_pin.sym} 920 1030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l176 lab=vss}
T {two fins, light local load} 960 1040 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1000 0 0 {name=Nx3_ci_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 970 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l178 lab=c3}
C {lab_pin.sym} 1220 1030 0 0 {name=l179 lab=x3_cb}
C {lab_pin.sym} 1220 1000 0 0 {name=l180 lab=vdd}
T {two fins, light local load} 1260 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1000 0 0 {name=Nx3_ci_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 970 0 0 {name=l181 lab=x3_cb}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=c3}
C {lab_pin.sym} 1520 1030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l184 lab=vss}
T {two fins, light local load} 1560 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1000 0 0 {name=Nx3_t0_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 970 0 0 {name=l185 lab=ext}
C {lab_pin.sym} 1780 1000 0 0 {name=l186 lab=x3_cb}
C {lab_pin.sym} 1820 1030 0 0 {name=l187 lab=n3}
C {lab_pin.sym} 1820 1000 0 0 {name=l188 lab=vss}
T {two fins, pass gate into a gate load} 1860 1040 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1000 0 0 {name=Nx3_t0_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 970 0 0 {name=l189 lab=n3}
C {lab_pin.sym} 2080 1000 0 0 {name=l190 lab=c3}
C {lab_pin.sym} 2120 1030 0 0 {name=l191 lab=ext}
C {lab_pin.sym} 2120 1000 0 0 {name=l192 lab=vdd}
T {two fins, pass gate into a gate load} 2160 1040 0 0 0.15 0.15 {}
C {nfet.sym} 0 1200 0 0 {name=Nx3_t1_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=ext}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=c3}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=x3_ab}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vss}
T {two fins, pass gate into a gate load} 60 1240 0 0 0.15 0.15 {}
C {pfet.sym} 300 1200 0 0 {name=Nx3_t1_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1170 0 0 {name=l197 lab=x3_ab}
C {lab_pin.sym} 280 1200 0 0 {name=l198 lab=x3_cb}
C {lab_pin.sym} 320 1230 0 0 {name=l199 lab=ext}
C {lab_pin.sym} 320 1200 0 0 {name=l200 lab=vdd}
T {two fins, pass gate into a gate load} 360 1240 0 0 0.15 0.15 {}
C {pfet.sym} 600 1200 0 0 {name=Ne_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1170 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l202 lab=ext}
C {lab_pin.sym} 620 1230 0 0 {name=l203 lab=extb}
C {lab_pin.sym} 620 1200 0 0 {name=l204 lab=vdd}
T {two fins, light local load} 660 1240 0 0 0.15 0.15 {}
C {nfet.sym} 900 1200 0 0 {name=Ne_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1170 0 0 {name=l205 lab=extb}
C {lab_pin.sym} 880 1200 0 0 {name=l206 lab=ext}
C {lab_pin.sym} 920 1230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l208 lab=vss}
T {two fins, light local load} 960 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1200 0 0 {name=Na2_pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1170 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l210 lab=r2}
C {lab_pin.sym} 1220 1230 0 0 {name=l211 lab=p2eb}
C {lab_pin.sym} 1220 1200 0 0 {name=l212 lab=vdd}
T {two fins, light local load} 1260 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1200 0 0 {name=Na2_pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1170 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l214 lab=ext}
C {lab_pin.sym} 1520 1230 0 0 {name=l215 lab=p2eb}
C {lab_pin.sym} 1520 1200 0 0 {name=l216 lab=vdd}
T {two fins, light local load} 1560 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1200 0 0 {name=Na2_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1170 0 0 {name=l217 lab=p2eb}
C {lab_pin.sym} 1780 1200 0 0 {name=l218 lab=r2}
C {lab_pin.sym} 1820 1230 0 0 {name=l219 lab=a2_x}
C {lab_pin.sym} 1820 1200 0 0 {name=l220 lab=vss}
T {two fins, light local load} 1860 1240 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1200 0 0 {name=Na2_nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1170 0 0 {name=l221 lab=a2_x}
C {lab_pin.sym} 2080 1200 0 0 {name=l222 lab=ext}
C {lab_pin.sym} 2120 1230 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l224 lab=vss}
T {two fins, light local load} 2160 1240 0 0 0.15 0.15 {}
C {pfet.sym} 0 1400 0 0 {name=Na2i_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=p2eb}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=p2e}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=vdd}
T {two fins, light local load} 60 1440 0 0 0.15 0.15 {}
C {nfet.sym} 300 1400 0 0 {name=Na2i_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1370 0 0 {name=l229 lab=p2e}
C {lab_pin.sym} 280 1400 0 0 {name=l230 lab=p2eb}
C {lab_pin.sym} 320 1430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l232 lab=vss}
T {two fins, light local load} 360 1440 0 0 0.15 0.15 {}
