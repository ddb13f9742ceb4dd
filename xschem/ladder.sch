v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=force0}
C {ipin.sym} -200 120 0 0 {name=p3 lab=force1}
C {iopin.sym} -200 160 0 0 {name=p4 lab=out}
C {pfet.sym} 0 0 0 0 {name=NF0P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=force0}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=force0b}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
T {static inverter} -40 45 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=NF0N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=force0b}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=force0}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
T {static inverter} 260 45 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=NF1P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=force1}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=force1b}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd}
T {static inverter} 560 45 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=NF1N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=force1b}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=force1}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
T {static inverter} 860 45 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=NENP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=force0}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=enablebmid}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vdd}
T {NOR of the force bits} 1160 45 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=NENP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=enablebmid}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=force1}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=enableb}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
T {NOR of the force bits} 1460 45 0 0 0.15 0.15 {}
C {nfet.sym} 1800 0 0 0 {name=NENN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l24 lab=enableb}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=force0}
C {lab_pin.sym} 1820 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l27 lab=vss}
T {NOR of the force bits} 1760 45 0 0 0.15 0.15 {}
C {nfet.sym} 2100 0 0 0 {name=NENN2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l28 lab=enableb}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=force1}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l31 lab=vss}
T {NOR of the force bits} 2060 45 0 0 0.15 0.15 {}
C {pfet.sym} 0 220 0 0 {name=NENIP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 190 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l33 lab=enableb}
C {lab_pin.sym} 20 250 0 1 {name=l34 lab=enable}
C {lab_pin.sym} 20 220 0 1 {name=l35 lab=vdd}
T {static inverter} -40 265 0 0 0.15 0.15 {}
C {nfet.sym} 300 220 0 0 {name=NENIN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 190 0 1 {name=l36 lab=enable}
C {lab_pin.sym} 280 220 0 0 {name=l37 lab=enableb}
C {lab_pin.sym} 320 250 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 320 220 0 1 {name=l39 lab=vss}
T {static inverter} 260 265 0 0 0.15 0.15 {}
C {pfet.sym} 600 220 0 0 {name=NTOP model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 620 190 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 580 220 0 0 {name=l41 lab=enableb}
C {lab_pin.sym} 620 250 0 1 {name=l42 lab=top}
C {lab_pin.sym} 620 220 0 1 {name=l43 lab=vdd}
T {header drop under 30 mV at 58 uA} 560 265 0 0 0.15 0.15 {}
C {nfet.sym} 900 220 0 0 {name=NBOT model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 920 190 0 1 {name=l44 lab=bottom}
C {lab_pin.sym} 880 220 0 0 {name=l45 lab=enable}
C {lab_pin.sym} 920 250 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 920 220 0 1 {name=l47 lab=vss}
T {footer matched to the header so the drops cancel at mid tap} 860 265 0 0 0.15 0.15 {}
C {res.sym} 1200 220 0 0 {name=RLAD1 value=\{4.2k*rscale\} m=1}
C {lab_pin.sym} 1200 190 0 0 {name=l48 lab=tap35}
C {lab_pin.sym} 1200 250 0 0 {name=l49 lab=bottom}
T {0.35 of the string} 1160 265 0 0 0.15 0.15 {}
C {res.sym} 1500 220 0 0 {name=RLAD2 value=\{1.8k*rscale\} m=1}
C {lab_pin.sym} 1500 190 0 0 {name=l50 lab=tap50}
C {lab_pin.sym} 1500 250 0 0 {name=l51 lab=tap35}
T {0.15 of the string} 1460 265 0 0 0.15 0.15 {}
C {res.sym} 1800 220 0 0 {name=RLAD3 value=\{1.8k*rscale\} m=1}
C {lab_pin.sym} 1800 190 0 0 {name=l52 lab=tap65}
C {lab_pin.sym} 1800 250 0 0 {name=l53 lab=tap50}
T {0.15 of the string} 1760 265 0 0 0.15 0.15 {}
C {res.sym} 2100 220 0 0 {name=RLAD4 value=\{4.2k*rscale\} m=1}
C {lab_pin.sym} 2100 190 0 0 {name=l54 lab=top}
C {lab_pin.sym} 2100 250 0 0 {name=l55 lab=tap65}
T {0.35 of the string} 2060 265 0 0 0.15 0.15 {}
C {pfet.sym} 0 440 0 0 {name=NS35P1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 410 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l57 lab=force0b}
C {lab_pin.sym} 20 470 0 1 {name=l58 lab=sel35mid}
C {lab_pin.sym} 20 440 0 1 {name=l59 lab=vdd}
T {NOR decode} -40 485 0 0 0.15 0.15 {}
C {pfet.sym} 300 440 0 0 {name=NS35P2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 410 0 1 {name=l60 lab=sel35mid}
C {lab_pin.sym} 280 440 0 0 {name=l61 lab=force1}
C {lab_pin.sym} 320 470 0 1 {name=l62 lab=sel35}
C {lab_pin.sym} 320 440 0 1 {name=l63 lab=vdd}
T {NOR decode} 260 485 0 0 0.15 0.15 {}
C {nfet.sym} 600 440 0 0 {name=NS35N1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 410 0 1 {name=l64 lab=sel35}
C {lab_pin.sym} 580 440 0 0 {name=l65 lab=force0b}
C {lab_pin.sym} 620 470 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 620 440 0 1 {name=l67 lab=vss}
T {NOR decode} 560 485 0 0 0.15 0.15 {}
C {nfet.sym} 900 440 0 0 {name=NS35N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 410 0 1 {name=l68 lab=sel35}
C {lab_pin.sym} 880 440 0 0 {name=l69 lab=force1}
C {lab_pin.sym} 920 470 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 920 440 0 1 {name=l71 lab=vss}
T {NOR decode} 860 485 0 0 0.15 0.15 {}
C {pfet.sym} 1200 440 0 0 {name=NS35IP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 410 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1180 440 0 0 {name=l73 lab=sel35}
C {lab_pin.sym} 1220 470 0 1 {name=l74 lab=sel35b}
C {lab_pin.sym} 1220 440 0 1 {name=l75 lab=vdd}
T {static inverter} 1160 485 0 0 0.15 0.15 {}
C {nfet.sym} 1500 440 0 0 {name=NS35IN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 410 0 1 {name=l76 lab=sel35b}
C {lab_pin.sym} 1480 440 0 0 {name=l77 lab=sel35}
C {lab_pin.sym} 1520 470 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1520 440 0 1 {name=l79 lab=vss}
T {static inverter} 1460 485 0 0 0.15 0.15 {}
C {nfet.sym} 1800 440 0 0 {name=NG35N model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 410 0 1 {name=l80 lab=out}
C {lab_pin.sym} 1780 440 0 0 {name=l81 lab=sel35}
C {lab_pin.sym} 1820 470 0 1 {name=l82 lab=tap35}
C {lab_pin.sym} 1820 440 0 1 {name=l83 lab=vss}
T {rvt for low leakage while released} 1760 485 0 0 0.15 0.15 {}
C {pfet.sym} 2100 440 0 0 {name=NG35P model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2120 410 0 1 {name=l84 lab=tap35}
C {lab_pin.sym} 2080 440 0 0 {name=l85 lab=sel35b}
C {lab_pin.sym} 2120 470 0 1 {name=l86 lab=out}
C {lab_pin.sym} 2120 440 0 1 {name=l87 lab=vdd}
T {rvt for low leakage while released} 2060 485 0 0 0.15 0.15 {}
C {pfet.sym} 0 660 0 0 {name=NS50P1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 630 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l89 lab=force0}
C {lab_pin.sym} 20 690 0 1 {name=l90 lab=sel50mid}
C {lab_pin.sym} 20 660 0 1 {name=l91 lab=vdd}
T {NOR decode} -40 705 0 0 0.15 0.15 {}
C {pfet.sym} 300 660 0 0 {name=NS50P2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 630 0 1 {name=l92 lab=sel50mid}
C {lab_pin.sym} 280 660 0 0 {name=l93 lab=force1b}
C {lab_pin.sym} 320 690 0 1 {name=l94 lab=sel50}
C {lab_pin.sym} 320 660 0 1 {name=l95 lab=vdd}
T {NOR decode} 260 705 0 0 0.15 0.15 {}
C {nfet.sym} 600 660 0 0 {name=NS50N1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 630 0 1 {name=l96 lab=sel50}
C {lab_pin.sym} 580 660 0 0 {name=l97 lab=force0}
C {lab_pin.sym} 620 690 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 620 660 0 1 {name=l99 lab=vss}
T {NOR decode} 560 705 0 0 0.15 0.15 {}
C {nfet.sym} 900 660 0 0 {name=NS50N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 630 0 1 {name=l100 lab=sel50}
C {lab_pin.sym} 880 660 0 0 {name=l101 lab=force1b}
C {lab_pin.sym} 920 690 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 920 660 0 1 {name=l103 lab=vss}
T {NOR decode} 860 705 0 0 0.15 0.15 {}
C {pfet.sym} 1200 660 0 0 {name=NS50IP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 630 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1180 660 0 0 {name=l105 lab=sel50}
C {lab_pin.sym} 1220 690 0 1 {name=l106 lab=sel50b}
C {lab_pin.sym} 1220 660 0 1 {name=l107 lab=vdd}
T {static inverter} 1160 705 0 0 0.15 0.15 {}
C {nfet.sym} 1500 660 0 0 {name=NS50IN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 630 0 1 {name=l108 lab=sel50b}
C {lab_pin.sym} 1480 660 0 0 {name=l109 lab=sel50}
C {lab_pin.sym} 1520 690 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1520 660 0 1 {name=l111 lab=vss}
T {static inverter} 1460 705 0 0 0.15 0.15 {}
C {nfet.sym} 1800 660 0 0 {name=NG50N model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 630 0 1 {name=l112 lab=out}
C {lab_pin.sym} 1780 660 0 0 {name=l113 lab=sel50}
C {lab_pin.sym} 1820 690 0 1 {name=l114 lab=tap50}
C {lab_pin.sym} 1820 660 0 1 {name=l115 lab=vss}
T {rvt for low leakage while released} 1760 705 0 0 0.15 0.15 {}
C {pfet.sym} 2100 660 0 0 {name=NG50P model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2120 630 0 1 {name=l116 lab=tap50}
C {lab_pin.sym} 2080 660 0 0 {name=l117 lab=sel50b}
C {lab_pin.sym} 2120 690 0 1 {name=l118 lab=out}
C {lab_pin.sym} 2120 660 0 1 {name=l119 lab=vdd}
T {rvt for low leakage while released} 2060 705 0 0 0.15 0.15 {}
C {pfet.sym} 0 880 0 0 {name=NS65P1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 850 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l121 lab=force0b}
C {lab_pin.sym} 20 910 0 1 {name=l122 lab=sel65mid}
C {lab_pin.sym} 20 880 0 1 {name=l123 lab=vdd}
T {NOR decode} -40 925 0 0 0.15 0.15 {}
C {pfet.sym} 300 880 0 0 {name=NS65P2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 850 0 1 {name=l124 lab=sel65mid}
C {lab_pin.sym} 280 880 0 0 {name=l125 lab=force1b}
C {lab_pin.sym} 320 910 0 1 {name=l126 lab=sel65}
C {lab_pin.sym} 320 880 0 1 {name=l127 lab=vdd}
T {NOR decode} 260 925 0 0 0.15 0.15 {}
C {nfet.sym} 600 880 0 0 {name=NS65N1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 850 0 1 {name=l128 lab=sel65}
C {lab_pin.sym} 580 880 0 0 {name=l129 lab=force0b}
C {lab_pin.sym} 620 910 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 620 880 0 1 {name=l131 lab=vss}
T {NOR decode} 560 925 0 0 0.15 0.15 {}
C {nfet.sym} 900 880 0 0 {name=NS65N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 850 0 1 {name=l132 lab=sel65}
C {lab_pin.sym} 880 880 0 0 {name=l133 lab=force1b}
C {lab_pin.sym} 920 910 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 920 880 0 1 {name=l135 lab=vss}
T {NOR decode} 860 925 0 0 0.15 0.15 {}
C {pfet.sym} 1200 880 0 0 {name=NS65IP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 850 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1180 880 0 0 {name=l137 lab=sel65}
C {lab_pin.sym} 1220 910 0 1 {name=l138 lab=sel65b}
C {lab_pin.sym} 1220 880 0 1 {name=l139 lab=vdd}
T {static inverter} 1160 925 0 0 0.15 0.15 {}
C {nfet.sym} 1500 880 0 0 {name=NS65IN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 850 0 1 {name=l140 lab=sel65b}
C {lab_pin.sym} 1480 880 0 0 {name=l141 lab=sel65}
C {lab_pin.sym} 1520 910 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1520 880 0 1 {name=l143 lab=vss}
T {static inverter} 1460 925 0 0 0.15 0.15 {}
C {nfet.sym} 1800 880 0 0 {name=NG65N model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 850 0 1 {name=l144 lab=out}
C {lab_pin.sym} 1780 880 0 0 {name=l145 lab=sel65}
C {lab_pin.sym} 1820 910 0 1 {name=l146 lab=tap65}
C {lab_pin.sym} 1820 880 0 1 {name=l147 lab=vss}
T {rvt for low leakage while released} 1760 925 0 0 0.15 0.15 {}
C {pfet.sym} 2100 880 0 0 {name=NG65P model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2120 850 0 1 {name=l148 lab=tap65}
C {lab_pin.sym} 2080 880 0 0 {name=l149 lab=sel65b}
C {lab_pin.sym} 2120 910 0 1 {name=l150 lab=out}
C {lab_pin.sym} 2120 880 0 1 {name=l151 lab=vdd}
T {rvt for low leakage while released} 2060 925 0 0 0.15 0.15 {}
