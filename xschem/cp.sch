v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=up}
C {ipin.sym} -200 120 0 0 {name=p3 lab=upb}
C {ipin.sym} -200 160 0 0 {name=p4 lab=dn}
C {ipin.sym} -200 200 0 0 {name=p5 lab=dnb}
C {ipin.sym} -200 240 0 0 {name=p6 lab=code0}
C {ipin.sym} -200 280 0 0 {name=p7 lab=code1}
C {ipin.sym} -200 320 0 0 {name=p8 lab=code2}
C {ipin.sym} -200 360 0 0 {name=p9 lab=code3}
C {ipin.sym} -200 400 0 0 {name=p10 lab=hold}
C {iopin.sym} -200 440 0 0 {name=p11 lab=out}
C {res.sym} 0 0 0 0 {name=RBIAS value=\{400k*rscale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=nb}
T {about 1 uA into the tail mirrors} -40 45 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=NBN model=nmos_lvt l=100n nfin=2}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=nb}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l5 lab=vss}
T {tail mirror master} 260 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=NBPN model=nmos_lvt l=100n nfin=2}
C {lab_pin.sym} 620 -30 0 1 {name=l6 lab=pb}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 620 30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l9 lab=vss}
T {feeds the PMOS tail master} 560 45 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=NBP model=pmos_lvt l=100n nfin=2}
C {lab_pin.sym} 920 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 920 30 0 1 {name=l12 lab=pb}
C {lab_pin.sym} 920 0 0 1 {name=l13 lab=vdd}
T {PMOS tail mirror master} 860 45 0 0 0.15 0.15 {}
C {res.sym} 1200 0 0 0 {name=RDIVH value=\{1.2Meg*rscale\} m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l15 lab=half}
T {half supply, high value to keep its current small} 1160 45 0 0 0.15 0.15 {}
C {res.sym} 1500 0 0 0 {name=RDIVL value=\{1.2Meg*rscale\} m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l16 lab=half}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=vss}
T {half supply} 1460 45 0 0 0.15 0.15 {}
C {res.sym} 1800 0 0 0 {name=RREF value=\{420k*rscale\} m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1800 30 0 0 {name=l19 lab=refx}
T {sets 8 Iunit from vdd/2} 1760 45 0 0 0.15 0.15 {}
C {nfet.sym} 2100 0 0 0 {name=NREF model=nmos_lvt l=200n nfin=8}
C {lab_pin.sym} 2120 -30 0 1 {name=l20 lab=refx}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=refs}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=vss}
T {8 units, same as a sink unit array} 2060 45 0 0 0.15 0.15 {}
C {nfet.sym} 0 220 0 0 {name=NREFS model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 190 0 1 {name=l24 lab=refs}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=vss}
T {matches the code switch drop} -40 265 0 0 0.15 0.15 {}
C {nfet.sym} 300 220 0 0 {name=NREFAMPTN model=nmos_lvt l=100n nfin=1}
C {lab_pin.sym} 320 190 0 1 {name=l28 lab=refamp_tn}
C {lab_pin.sym} 280 220 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 320 250 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 320 220 0 1 {name=l31 lab=vss}
T {0.5 uA tail, loop is slow} 260 265 0 0 0.15 0.15 {}
C {nfet.sym} 600 220 0 0 {name=NREFAMPIN1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 620 190 0 1 {name=l32 lab=refamp_dn1}
C {lab_pin.sym} 580 220 0 0 {name=l33 lab=refx}
C {lab_pin.sym} 620 250 0 1 {name=l34 lab=refamp_tn}
C {lab_pin.sym} 620 220 0 1 {name=l35 lab=vss}
T {input pair, low offset at 0.5 uA} 560 265 0 0 0.15 0.15 {}
C {nfet.sym} 900 220 0 0 {name=NREFAMPIN2 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 920 190 0 1 {name=l36 lab=nbias}
C {lab_pin.sym} 880 220 0 0 {name=l37 lab=half}
C {lab_pin.sym} 920 250 0 1 {name=l38 lab=refamp_tn}
C {lab_pin.sym} 920 220 0 1 {name=l39 lab=vss}
T {input pair} 860 265 0 0 0.15 0.15 {}
C {pfet.sym} 1200 220 0 0 {name=NREFAMPLP1 model=pmos_lvt l=100n nfin=2}
C {lab_pin.sym} 1220 190 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1180 220 0 0 {name=l41 lab=refamp_dn1}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=refamp_dn1}
C {lab_pin.sym} 1220 220 0 1 {name=l43 lab=vdd}
T {long mirror load for gain} 1160 265 0 0 0.15 0.15 {}
C {pfet.sym} 1500 220 0 0 {name=NREFAMPLP2 model=pmos_lvt l=100n nfin=2}
C {lab_pin.sym} 1520 190 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1480 220 0 0 {name=l45 lab=refamp_dn1}
C {lab_pin.sym} 1520 250 0 1 {name=l46 lab=nbias}
C {lab_pin.sym} 1520 220 0 1 {name=l47 lab=vdd}
T {long mirror load for gain} 1460 265 0 0 0.15 0.15 {}
C {pfet.sym} 1800 220 0 0 {name=NREFAMPTP model=pmos_lvt l=100n nfin=1}
C {lab_pin.sym} 1820 190 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1780 220 0 0 {name=l49 lab=pb}
C {lab_pin.sym} 1820 250 0 1 {name=l50 lab=refamp_tp}
C {lab_pin.sym} 1820 220 0 1 {name=l51 lab=vdd}
T {0.5 uA tail, loop is slow} 1760 265 0 0 0.15 0.15 {}
C {pfet.sym} 2100 220 0 0 {name=NREFAMPIP1 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2120 190 0 1 {name=l52 lab=refamp_tp}
C {lab_pin.sym} 2080 220 0 0 {name=l53 lab=refx}
C {lab_pin.sym} 2120 250 0 1 {name=l54 lab=refamp_dp1}
C {lab_pin.sym} 2120 220 0 1 {name=l55 lab=vdd}
T {input pair for the low end of the window} 2060 265 0 0 0.15 0.15 {}
C {pfet.sym} 0 440 0 0 {name=NREFAMPIP2 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 410 0 1 {name=l56 lab=refamp_tp}
C {lab_pin.sym} -20 440 0 0 {name=l57 lab=half}
C {lab_pin.sym} 20 470 0 1 {name=l58 lab=nbias}
C {lab_pin.sym} 20 440 0 1 {name=l59 lab=vdd}
T {input pair} -40 485 0 0 0.15 0.15 {}
C {nfet.sym} 300 440 0 0 {name=NREFAMPLN1 model=nmos_lvt l=100n nfin=2}
C {lab_pin.sym} 320 410 0 1 {name=l60 lab=refamp_dp1}
C {lab_pin.sym} 280 440 0 0 {name=l61 lab=refamp_dp1}
C {lab_pin.sym} 320 470 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 320 440 0 1 {name=l63 lab=vss}
T {long mirror load for gain} 260 485 0 0 0.15 0.15 {}
C {nfet.sym} 600 440 0 0 {name=NREFAMPLN2 model=nmos_lvt l=100n nfin=2}
C {lab_pin.sym} 620 410 0 1 {name=l64 lab=nbias}
C {lab_pin.sym} 580 440 0 0 {name=l65 lab=refamp_dp1}
C {lab_pin.sym} 620 470 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 620 440 0 1 {name=l67 lab=vss}
T {long mirror load for gain} 560 485 0 0 0.15 0.15 {}
C {nfet.sym} 900 440 0 0 {name=NPMN model=nmos_lvt l=200n nfin=8}
C {lab_pin.sym} 920 410 0 1 {name=l68 lab=pbias}
C {lab_pin.sym} 880 440 0 0 {name=l69 lab=nbias}
C {lab_pin.sym} 920 470 0 1 {name=l70 lab=pms}
C {lab_pin.sym} 920 440 0 1 {name=l71 lab=vss}
T {copies the reference into the up master} 860 485 0 0 0.15 0.15 {}
C {nfet.sym} 1200 440 0 0 {name=NPMS model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 410 0 1 {name=l72 lab=pms}
C {lab_pin.sym} 1180 440 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1220 470 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1220 440 0 1 {name=l75 lab=vss}
T {always on} 1160 485 0 0 0.15 0.15 {}
C {pfet.sym} 1500 440 0 0 {name=NPM model=pmos_lvt l=200n nfin=8}
C {lab_pin.sym} 1520 410 0 1 {name=l76 lab=pmsw}
C {lab_pin.sym} 1480 440 0 0 {name=l77 lab=pbias}
C {lab_pin.sym} 1520 470 0 1 {name=l78 lab=pbias}
C {lab_pin.sym} 1520 440 0 1 {name=l79 lab=vdd}
T {up master, 8 units} 1460 485 0 0 0.15 0.15 {}
C {pfet.sym} 1800 440 0 0 {name=NPMSW model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1820 410 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1780 440 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1820 470 0 1 {name=l82 lab=pmsw}
C {lab_pin.sym} 1820 440 0 1 {name=l83 lab=vdd}
T {always on} 1760 485 0 0 0.15 0.15 {}
C {capa.sym} 2100 440 0 0 {name=CREF value=\{0.5p*cscale\} m=1}
C {lab_pin.sym} 2100 410 0 0 {name=l84 lab=nbias}
C {lab_pin.sym} 2100 470 0 0 {name=l85 lab=refx}
T {Miller cap across the reference device} 2060 485 0 0 0.15 0.15 {}
C {pfet.sym} 0 660 0 0 {name=NCP0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 630 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l87 lab=code0}
C {lab_pin.sym} 20 690 0 1 {name=l88 lab=codeb0}
C {lab_pin.sym} 20 660 0 1 {name=l89 lab=vdd}
T {static inverter} -40 705 0 0 0.15 0.15 {}
C {nfet.sym} 300 660 0 0 {name=NCN0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 630 0 1 {name=l90 lab=codeb0}
C {lab_pin.sym} 280 660 0 0 {name=l91 lab=code0}
C {lab_pin.sym} 320 690 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 320 660 0 1 {name=l93 lab=vss}
T {static inverter} 260 705 0 0 0.15 0.15 {}
C {pfet.sym} 600 660 0 0 {name=NCP1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 630 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 580 660 0 0 {name=l95 lab=code1}
C {lab_pin.sym} 620 690 0 1 {name=l96 lab=codeb1}
C {lab_pin.sym} 620 660 0 1 {name=l97 lab=vdd}
T {static inverter} 560 705 0 0 0.15 0.15 {}
C {nfet.sym} 900 660 0 0 {name=NCN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 630 0 1 {name=l98 lab=codeb1}
C {lab_pin.sym} 880 660 0 0 {name=l99 lab=code1}
C {lab_pin.sym} 920 690 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 920 660 0 1 {name=l101 lab=vss}
T {static inverter} 860 705 0 0 0.15 0.15 {}
C {pfet.sym} 1200 660 0 0 {name=NCP2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 630 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1180 660 0 0 {name=l103 lab=code2}
C {lab_pin.sym} 1220 690 0 1 {name=l104 lab=codeb2}
C {lab_pin.sym} 1220 660 0 1 {name=l105 lab=vdd}
T {static inverter} 1160 705 0 0 0.15 0.15 {}
C {nfet.sym} 1500 660 0 0 {name=NCN2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 630 0 1 {name=l106 lab=codeb2}
C {lab_pin.sym} 1480 660 0 0 {name=l107 lab=code2}
C {lab_pin.sym} 1520 690 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1520 660 0 1 {name=l109 lab=vss}
T {static inverter} 1460 705 0 0 0.15 0.15 {}
C {pfet.sym} 1800 660 0 0 {name=NCP3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 630 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1780 660 0 0 {name=l111 lab=code3}
C {lab_pin.sym} 1820 690 0 1 {name=l112 lab=codeb3}
C {lab_pin.sym} 1820 660 0 1 {name=l113 lab=vdd}
T {static inverter} 1760 705 0 0 0.15 0.15 {}
C {nfet.sym} 2100 660 0 0 {name=NCN3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 630 0 1 {name=l114 lab=codeb3}
C {lab_pin.sym} 2080 660 0 0 {name=l115 lab=code3}
C {lab_pin.sym} 2120 690 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 2120 660 0 1 {name=l117 lab=vss}
T {static inverter} 2060 705 0 0 0.15 0.15 {}
C {pfet.sym} 0 880 0 0 {name=NHP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 850 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l119 lab=hold}
C {lab_pin.sym} 20 910 0 1 {name=l120 lab=holdb}
C {lab_pin.sym} 20 880 0 1 {name=l121 lab=vdd}
T {static inverter} -40 925 0 0 0.15 0.15 {}
C {nfet.sym} 300 880 0 0 {name=NHN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 850 0 1 {name=l122 lab=holdb}
C {lab_pin.sym} 280 880 0 0 {name=l123 lab=hold}
C {lab_pin.sym} 320 910 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 320 880 0 1 {name=l125 lab=vss}
T {static inverter} 260 925 0 0 0.15 0.15 {}
C {nfet.sym} 600 880 0 0 {name=NDN16 model=nmos_rvt l=200n nfin=16}
C {lab_pin.sym} 620 850 0 1 {name=l126 lab=dnsrc}
C {lab_pin.sym} 580 880 0 0 {name=l127 lab=ndn}
C {lab_pin.sym} 620 910 0 1 {name=l128 lab=dns16}
C {lab_pin.sym} 620 880 0 1 {name=l129 lab=vss}
T {16 base units} 560 925 0 0 0.15 0.15 {}
C {nfet.sym} 900 880 0 0 {name=NDS16 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 920 850 0 1 {name=l130 lab=dns16}
C {lab_pin.sym} 880 880 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 920 910 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 920 880 0 1 {name=l133 lab=vss}
T {always on, drop equal to the code switches} 860 925 0 0 0.15 0.15 {}
C {pfet.sym} 1200 880 0 0 {name=NUP16 model=pmos_lvt l=200n nfin=16}
C {lab_pin.sym} 1220 850 0 1 {name=l134 lab=ups16}
C {lab_pin.sym} 1180 880 0 0 {name=l135 lab=pbias}
C {lab_pin.sym} 1220 910 0 1 {name=l136 lab=upsrc}
C {lab_pin.sym} 1220 880 0 1 {name=l137 lab=vdd}
T {16 base units} 1160 925 0 0 0.15 0.15 {}
C {pfet.sym} 1500 880 0 0 {name=NUS16 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1520 850 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1480 880 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1520 910 0 1 {name=l140 lab=ups16}
C {lab_pin.sym} 1520 880 0 1 {name=l141 lab=vdd}
T {always on, drop equal to the code switches} 1460 925 0 0 0.15 0.15 {}
C {nfet.sym} 1800 880 0 0 {name=NDN0 model=nmos_rvt l=200n nfin=1}
C {lab_pin.sym} 1820 850 0 1 {name=l142 lab=dnsrc}
C {lab_pin.sym} 1780 880 0 0 {name=l143 lab=ndn}
C {lab_pin.sym} 1820 910 0 1 {name=l144 lab=dnsb0}
C {lab_pin.sym} 1820 880 0 1 {name=l145 lab=vss}
T {code bit 0} 1760 925 0 0 0.15 0.15 {}
C {nfet.sym} 2100 880 0 0 {name=NDS0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 850 0 1 {name=l146 lab=dnsb0}
C {lab_pin.sym} 2080 880 0 0 {name=l147 lab=code0}
C {lab_pin.sym} 2120 910 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 2120 880 0 1 {name=l149 lab=vss}
T {code switch, fins follow the units} 2060 925 0 0 0.15 0.15 {}
C {pfet.sym} 0 1100 0 0 {name=NUP0 model=pmos_lvt l=200n nfin=1}
C {lab_pin.sym} 20 1070 0 1 {name=l150 lab=upsb0}
C {lab_pin.sym} -20 1100 0 0 {name=l151 lab=pbias}
C {lab_pin.sym} 20 1130 0 1 {name=l152 lab=upsrc}
C {lab_pin.sym} 20 1100 0 1 {name=l153 lab=vdd}
T {code bit 0} -40 1145 0 0 0.15 0.15 {}
C {pfet.sym} 300 1100 0 0 {name=NUS0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 1070 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l155 lab=codeb0}
C {lab_pin.sym} 320 1130 0 1 {name=l156 lab=upsb0}
C {lab_pin.sym} 320 1100 0 1 {name=l157 lab=vdd}
T {code switch, fins follow the units} 260 1145 0 0 0.15 0.15 {}
C {nfet.sym} 600 1100 0 0 {name=NDN1 model=nmos_rvt l=200n nfin=2}
C {lab_pin.sym} 620 1070 0 1 {name=l158 lab=dnsrc}
C {lab_pin.sym} 580 1100 0 0 {name=l159 lab=ndn}
C {lab_pin.sym} 620 1130 0 1 {name=l160 lab=dnsb1}
C {lab_pin.sym} 620 1100 0 1 {name=l161 lab=vss}
T {code bit 1} 560 1145 0 0 0.15 0.15 {}
C {nfet.sym} 900 1100 0 0 {name=NDS1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1070 0 1 {name=l162 lab=dnsb1}
C {lab_pin.sym} 880 1100 0 0 {name=l163 lab=code1}
C {lab_pin.sym} 920 1130 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 920 1100 0 1 {name=l165 lab=vss}
T {code switch, fins follow the units} 860 1145 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1100 0 0 {name=NUP1 model=pmos_lvt l=200n nfin=2}
C {lab_pin.sym} 1220 1070 0 1 {name=l166 lab=upsb1}
C {lab_pin.sym} 1180 1100 0 0 {name=l167 lab=pbias}
C {lab_pin.sym} 1220 1130 0 1 {name=l168 lab=upsrc}
C {lab_pin.sym} 1220 1100 0 1 {name=l169 lab=vdd}
T {code bit 1} 1160 1145 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1100 0 0 {name=NUS1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1070 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 1480 1100 0 0 {name=l171 lab=codeb1}
C {lab_pin.sym} 1520 1130 0 1 {name=l172 lab=upsb1}
C {lab_pin.sym} 1520 1100 0 1 {name=l173 lab=vdd}
T {code switch, fins follow the units} 1460 1145 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1100 0 0 {name=NDN2 model=nmos_rvt l=200n nfin=4}
C {lab_pin.sym} 1820 1070 0 1 {name=l174 lab=dnsrc}
C {lab_pin.sym} 1780 1100 0 0 {name=l175 lab=ndn}
C {lab_pin.sym} 1820 1130 0 1 {name=l176 lab=dnsb2}
C {lab_pin.sym} 1820 1100 0 1 {name=l177 lab=vss}
T {code bit 2} 1760 1145 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1100 0 0 {name=NDS2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 1070 0 1 {name=l178 lab=dnsb2}
C {lab_pin.sym} 2080 1100 0 0 {name=l179 lab=code2}
C {lab_pin.sym} 2120 1130 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 2120 1100 0 1 {name=l181 lab=vss}
T {code switch, fins follow the units} 2060 1145 0 0 0.15 0.15 {}
C {pfet.sym} 0 1320 0 0 {name=NUP2 model=pmos_lvt l=200n nfin=4}
C {lab_pin.sym} 20 1290 0 1 {name=l182 lab=upsb2}
C {lab_pin.sym} -20 1320 0 0 {name=l183 lab=pbias}
C {lab_pin.sym} 20 1350 0 1 {name=l184 lab=upsrc}
C {lab_pin.sym} 20 1320 0 1 {name=l185 lab=vdd}
T {code bit 2} -40 1365 0 0 0.15 0.15 {}
C {pfet.sym} 300 1320 0 0 {name=NUS2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 1290 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 280 1320 0 0 {name=l187 lab=codeb2}
C {lab_pin.sym} 320 1350 0 1 {name=l188 lab=upsb2}
C {lab_pin.sym} 320 1320 0 1 {name=l189 lab=vdd}
T {code switch, fins follow the units} 260 1365 0 0 0.15 0.15 {}
C {nfet.sym} 600 1320 0 0 {name=NDN3 model=nmos_rvt l=200n nfin=8}
C {lab_pin.sym} 620 1290 0 1 {name=l190 lab=dnsrc}
C {lab_pin.sym} 580 1320 0 0 {name=l191 lab=ndn}
C {lab_pin.sym} 620 1350 0 1 {name=l192 lab=dnsb3}
C {lab_pin.sym} 620 1320 0 1 {name=l193 lab=vss}
T {code bit 3} 560 1365 0 0 0.15 0.15 {}
C {nfet.sym} 900 1320 0 0 {name=NDS3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 1290 0 1 {name=l194 lab=dnsb3}
C {lab_pin.sym} 880 1320 0 0 {name=l195 lab=code3}
C {lab_pin.sym} 920 1350 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 920 1320 0 1 {name=l197 lab=vss}
T {code switch, fins follow the units} 860 1365 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1320 0 0 {name=NUP3 model=pmos_lvt l=200n nfin=8}
C {lab_pin.sym} 1220 1290 0 1 {name=l198 lab=upsb3}
C {lab_pin.sym} 1180 1320 0 0 {name=l199 lab=pbias}
C {lab_pin.sym} 1220 1350 0 1 {name=l200 lab=upsrc}
C {lab_pin.sym} 1220 1320 0 1 {name=l201 lab=vdd}
T {code bit 3} 1160 1365 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1320 0 0 {name=NUS3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 1290 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 1480 1320 0 0 {name=l203 lab=codeb3}
C {lab_pin.sym} 1520 1350 0 1 {name=l204 lab=upsb3}
C {lab_pin.sym} 1520 1320 0 1 {name=l205 lab=vdd}
T {code switch, fins follow the units} 1460 1365 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1320 0 0 {name=NUOP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1290 0 1 {name=l206 lab=upsrc}
C {lab_pin.sym} 1780 1320 0 0 {name=l207 lab=upb}
C {lab_pin.sym} 1820 1350 0 1 {name=l208 lab=upmid}
C {lab_pin.sym} 1820 1320 0 1 {name=l209 lab=vdd}
T {smallest gate load on the PFD} 1760 1365 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1320 0 0 {name=NUON model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1290 0 1 {name=l210 lab=upmid}
C {lab_pin.sym} 2080 1320 0 0 {name=l211 lab=up}
C {lab_pin.sym} 2120 1350 0 1 {name=l212 lab=upsrc}
C {lab_pin.sym} 2120 1320 0 1 {name=l213 lab=vss}
T {transmission gate for the whole window} 2060 1365 0 0 0.15 0.15 {}
C {pfet.sym} 0 1540 0 0 {name=NUDP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1510 0 1 {name=l214 lab=upsrc}
C {lab_pin.sym} -20 1540 0 0 {name=l215 lab=up}
C {lab_pin.sym} 20 1570 0 1 {name=l216 lab=dummy}
C {lab_pin.sym} 20 1540 0 1 {name=l217 lab=vdd}
T {mirror of the output gate} -40 1585 0 0 0.15 0.15 {}
C {nfet.sym} 300 1540 0 0 {name=NUDN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1510 0 1 {name=l218 lab=dummy}
C {lab_pin.sym} 280 1540 0 0 {name=l219 lab=upb}
C {lab_pin.sym} 320 1570 0 1 {name=l220 lab=upsrc}
C {lab_pin.sym} 320 1540 0 1 {name=l221 lab=vss}
T {mirror of the output gate} 260 1585 0 0 0.15 0.15 {}
C {nfet.sym} 600 1540 0 0 {name=NDON model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1510 0 1 {name=l222 lab=dnmid}
C {lab_pin.sym} 580 1540 0 0 {name=l223 lab=dn}
C {lab_pin.sym} 620 1570 0 1 {name=l224 lab=dnsrc}
C {lab_pin.sym} 620 1540 0 1 {name=l225 lab=vss}
T {smallest gate load on the PFD} 560 1585 0 0 0.15 0.15 {}
C {pfet.sym} 900 1540 0 0 {name=NDOP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1510 0 1 {name=l226 lab=dnsrc}
C {lab_pin.sym} 880 1540 0 0 {name=l227 lab=dnb}
C {lab_pin.sym} 920 1570 0 1 {name=l228 lab=dnmid}
C {lab_pin.sym} 920 1540 0 1 {name=l229 lab=vdd}
T {transmission gate for the whole window} 860 1585 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1540 0 0 {name=NDDN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1510 0 1 {name=l230 lab=dummy}
C {lab_pin.sym} 1180 1540 0 0 {name=l231 lab=dnb}
C {lab_pin.sym} 1220 1570 0 1 {name=l232 lab=dnsrc}
C {lab_pin.sym} 1220 1540 0 1 {name=l233 lab=vss}
T {mirror of the output gate} 1160 1585 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1540 0 0 {name=NDDP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1510 0 1 {name=l234 lab=dnsrc}
C {lab_pin.sym} 1480 1540 0 0 {name=l235 lab=dn}
C {lab_pin.sym} 1520 1570 0 1 {name=l236 lab=dummy}
C {lab_pin.sym} 1520 1540 0 1 {name=l237 lab=vdd}
T {mirror of the output gate} 1460 1585 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1540 0 0 {name=NUHP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 1510 0 1 {name=l238 lab=upmid}
C {lab_pin.sym} 1780 1540 0 0 {name=l239 lab=hold}
C {lab_pin.sym} 1820 1570 0 1 {name=l240 lab=out}
C {lab_pin.sym} 1820 1540 0 1 {name=l241 lab=vdd}
T {rvt, stacked for hold leakage} 1760 1585 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1540 0 0 {name=NUHN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2120 1510 0 1 {name=l242 lab=out}
C {lab_pin.sym} 2080 1540 0 0 {name=l243 lab=holdb}
C {lab_pin.sym} 2120 1570 0 1 {name=l244 lab=upmid}
C {lab_pin.sym} 2120 1540 0 1 {name=l245 lab=vss}
T {rvt, stacked for hold leakage} 2060 1585 0 0 0.15 0.15 {}
C {pfet.sym} 0 1760 0 0 {name=NDHP model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1730 0 1 {name=l246 lab=dnmid}
C {lab_pin.sym} -20 1760 0 0 {name=l247 lab=hold}
C {lab_pin.sym} 20 1790 0 1 {name=l248 lab=out}
C {lab_pin.sym} 20 1760 0 1 {name=l249 lab=vdd}
T {rvt, stacked for hold leakage} -40 1805 0 0 0.15 0.15 {}
C {nfet.sym} 300 1760 0 0 {name=NDHN model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 1730 0 1 {name=l250 lab=out}
C {lab_pin.sym} 280 1760 0 0 {name=l251 lab=holdb}
C {lab_pin.sym} 320 1790 0 1 {name=l252 lab=dnmid}
C {lab_pin.sym} 320 1760 0 1 {name=l253 lab=vss}
T {rvt, stacked for hold leakage} 260 1805 0 0 0.15 0.15 {}
C {nfet.sym} 600 1760 0 0 {name=NBUFAMPTN model=nmos_lvt l=100n nfin=24}
C {lab_pin.sym} 620 1730 0 1 {name=l254 lab=bufamp_tn}
C {lab_pin.sym} 580 1760 0 0 {name=l255 lab=nb}
C {lab_pin.sym} 620 1790 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 620 1760 0 1 {name=l257 lab=vss}
T {12 uA tail, so a held pump current needs little input offset} 560 1805 0 0 0.15 0.15 {}
C {nfet.sym} 900 1760 0 0 {name=NBUFAMPIN1 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 920 1730 0 1 {name=l258 lab=bufamp_dn1}
C {lab_pin.sym} 880 1760 0 0 {name=l259 lab=out}
C {lab_pin.sym} 920 1790 0 1 {name=l260 lab=bufamp_tn}
C {lab_pin.sym} 920 1760 0 1 {name=l261 lab=vss}
T {input pair, low offset at 0.5 uA} 860 1805 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1760 0 0 {name=NBUFAMPIN2 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1220 1730 0 1 {name=l262 lab=dummy}
C {lab_pin.sym} 1180 1760 0 0 {name=l263 lab=dummy}
C {lab_pin.sym} 1220 1790 0 1 {name=l264 lab=bufamp_tn}
C {lab_pin.sym} 1220 1760 0 1 {name=l265 lab=vss}
T {input pair} 1160 1805 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1760 0 0 {name=NBUFAMPLP1 model=pmos_lvt l=100n nfin=8}
C {lab_pin.sym} 1520 1730 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 1480 1760 0 0 {name=l267 lab=bufamp_dn1}
C {lab_pin.sym} 1520 1790 0 1 {name=l268 lab=bufamp_dn1}
C {lab_pin.sym} 1520 1760 0 1 {name=l269 lab=vdd}
T {long mirror load for gain} 1460 1805 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1760 0 0 {name=NBUFAMPLP2 model=pmos_lvt l=100n nfin=8}
C {lab_pin.sym} 1820 1730 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 1780 1760 0 0 {name=l271 lab=bufamp_dn1}
C {lab_pin.sym} 1820 1790 0 1 {name=l272 lab=dummy}
C {lab_pin.sym} 1820 1760 0 1 {name=l273 lab=vdd}
T {long mirror load for gain} 1760 1805 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1760 0 0 {name=NBUFAMPTP model=pmos_lvt l=100n nfin=24}
C {lab_pin.sym} 2120 1730 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 2080 1760 0 0 {name=l275 lab=pb}
C {lab_pin.sym} 2120 1790 0 1 {name=l276 lab=bufamp_tp}
C {lab_pin.sym} 2120 1760 0 1 {name=l277 lab=vdd}
T {12 uA tail, so a held pump current needs little input offset} 2060 1805 0 0 0.15 0.15 {}
C {pfet.sym} 0 1980 0 0 {name=NBUFAMPIP1 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 1950 0 1 {name=l278 lab=bufamp_tp}
C {lab_pin.sym} -20 1980 0 0 {name=l279 lab=out}
C {lab_pin.sym} 20 2010 0 1 {name=l280 lab=bufamp_dp1}
C {lab_pin.sym} 20 1980 0 1 {name=l281 lab=vdd}
T {input pair for the low end of the window} -40 2025 0 0 0.15 0.15 {}
C {pfet.sym} 300 1980 0 0 {name=NBUFAMPIP2 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 320 1950 0 1 {name=l282 lab=bufamp_tp}
C {lab_pin.sym} 280 1980 0 0 {name=l283 lab=dummy}
C {lab_pin.sym} 320 2010 0 1 {name=l284 lab=dummy}
C {lab_pin.sym} 320 1980 0 1 {name=l285 lab=vdd}
T {input pair} 260 2025 0 0 0.15 0.15 {}
C {nfet.sym} 600 1980 0 0 {name=NBUFAMPLN1 model=nmos_lvt l=100n nfin=8}
C {lab_pin.sym} 620 1950 0 1 {name=l286 lab=bufamp_dp1}
C {lab_pin.sym} 580 1980 0 0 {name=l287 lab=bufamp_dp1}
C {lab_pin.sym} 620 2010 0 1 {name=l288 lab=vss}
C {lab_pin.sym} 620 1980 0 1 {name=l289 lab=vss}
T {long mirror load for gain} 560 2025 0 0 0.15 0.15 {}
C {nfet.sym} 900 1980 0 0 {name=NBUFAMPLN2 model=nmos_lvt l=100n nfin=8}
C {lab_pin.sym} 920 1950 0 1 {name=l290 lab=dummy}
C {lab_pin.sym} 880 1980 0 0 {name=l291 lab=bufamp_dp1}
C {lab_pin.sym} 920 2010 0 1 {name=l292 lab=vss}
C {lab_pin.sym} 920 1980 0 1 {name=l293 lab=vss}
T {long mirror load for gain} 860 2025 0 0 0.15 0.15 {}
C {capa.sym} 1200 1980 0 0 {name=CDUMMY value=\{0.5p*cscale\} m=1}
C {lab_pin.sym} 1200 1950 0 0 {name=l294 lab=dummy}
C {lab_pin.sym} 1200 2010 0 0 {name=l295 lab=vss}
T {absorbs the steering steps} 1160 2025 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1980 0 0 {name=NRUP model=pmos_lvt l=200n nfin=12}
C {lab_pin.sym} 1520 1950 0 1 {name=l296 lab=repus}
C {lab_pin.sym} 1480 1980 0 0 {name=l297 lab=pbias}
C {lab_pin.sym} 1520 2010 0 1 {name=l298 lab=repup}
C {lab_pin.sym} 1520 1980 0 1 {name=l299 lab=vdd}
T {half of the 24 up units at code 8} 1460 2025 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1980 0 0 {name=NRUS model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1820 1950 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 1780 1980 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 1820 2010 0 1 {name=l302 lab=repus}
C {lab_pin.sym} 1820 1980 0 1 {name=l303 lab=vdd}
T {always on, same drop as the code switches} 1760 2025 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1980 0 0 {name=NRUOP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1950 0 1 {name=l304 lab=repup}
C {lab_pin.sym} 2080 1980 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 2120 2010 0 1 {name=l306 lab=repuh}
C {lab_pin.sym} 2120 1980 0 1 {name=l307 lab=vdd}
T {half of the output gate, so the drop matches} 2060 2025 0 0 0.15 0.15 {}
C {nfet.sym} 0 2200 0 0 {name=NRUON model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2170 0 1 {name=l308 lab=repuh}
C {lab_pin.sym} -20 2200 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l310 lab=repup}
C {lab_pin.sym} 20 2200 0 1 {name=l311 lab=vss}
T {half of the output gate} -40 2245 0 0 0.15 0.15 {}
C {pfet.sym} 300 2200 0 0 {name=NRUHP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 320 2170 0 1 {name=l312 lab=repuh}
C {lab_pin.sym} 280 2200 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 320 2230 0 1 {name=l314 lab=repmid}
C {lab_pin.sym} 320 2200 0 1 {name=l315 lab=vdd}
T {half of the hold gate} 260 2245 0 0 0.15 0.15 {}
C {nfet.sym} 600 2200 0 0 {name=NRUHN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 2170 0 1 {name=l316 lab=repmid}
C {lab_pin.sym} 580 2200 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 620 2230 0 1 {name=l318 lab=repuh}
C {lab_pin.sym} 620 2200 0 1 {name=l319 lab=vss}
T {half of the hold gate} 560 2245 0 0 0.15 0.15 {}
C {nfet.sym} 900 2200 0 0 {name=NRDHN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 2170 0 1 {name=l320 lab=repmid}
C {lab_pin.sym} 880 2200 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 920 2230 0 1 {name=l322 lab=repdh}
C {lab_pin.sym} 920 2200 0 1 {name=l323 lab=vss}
T {half of the hold gate} 860 2245 0 0 0.15 0.15 {}
C {pfet.sym} 1200 2200 0 0 {name=NRDHP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 2170 0 1 {name=l324 lab=repdh}
C {lab_pin.sym} 1180 2200 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 1220 2230 0 1 {name=l326 lab=repmid}
C {lab_pin.sym} 1220 2200 0 1 {name=l327 lab=vdd}
T {half of the hold gate} 1160 2245 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2200 0 0 {name=NRDON model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 2170 0 1 {name=l328 lab=repdh}
C {lab_pin.sym} 1480 2200 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 1520 2230 0 1 {name=l330 lab=repdn}
C {lab_pin.sym} 1520 2200 0 1 {name=l331 lab=vss}
T {half of the output gate} 1460 2245 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2200 0 0 {name=NRDOP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 2170 0 1 {name=l332 lab=repdn}
C {lab_pin.sym} 1780 2200 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 1820 2230 0 1 {name=l334 lab=repdh}
C {lab_pin.sym} 1820 2200 0 1 {name=l335 lab=vdd}
T {half of the output gate} 1760 2245 0 0 0.15 0.15 {}
C {nfet.sym} 2100 2200 0 0 {name=NRDN model=nmos_rvt l=200n nfin=12}
C {lab_pin.sym} 2120 2170 0 1 {name=l336 lab=repdn}
C {lab_pin.sym} 2080 2200 0 0 {name=l337 lab=ndn}
C {lab_pin.sym} 2120 2230 0 1 {name=l338 lab=repds}
C {lab_pin.sym} 2120 2200 0 1 {name=l339 lab=vss}
T {half of the 24 down units at code 8} 2060 2245 0 0 0.15 0.15 {}
C {nfet.sym} 0 2420 0 0 {name=NRDS model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 2390 0 1 {name=l340 lab=repds}
C {lab_pin.sym} -20 2420 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 20 2450 0 1 {name=l342 lab=vss}
C {lab_pin.sym} 20 2420 0 1 {name=l343 lab=vss}
T {always on} -40 2465 0 0 0.15 0.15 {}
C {nfet.sym} 300 2420 0 0 {name=NREPAMPTN model=nmos_lvt l=100n nfin=1}
C {lab_pin.sym} 320 2390 0 1 {name=l344 lab=repamp_tn}
C {lab_pin.sym} 280 2420 0 0 {name=l345 lab=nb}
C {lab_pin.sym} 320 2450 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 320 2420 0 1 {name=l347 lab=vss}
T {0.5 uA tail, loop is slow} 260 2465 0 0 0.15 0.15 {}
C {nfet.sym} 600 2420 0 0 {name=NREPAMPIN1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 620 2390 0 1 {name=l348 lab=repamp_dn1}
C {lab_pin.sym} 580 2420 0 0 {name=l349 lab=repmid}
C {lab_pin.sym} 620 2450 0 1 {name=l350 lab=repamp_tn}
C {lab_pin.sym} 620 2420 0 1 {name=l351 lab=vss}
T {input pair, low offset at 0.5 uA} 560 2465 0 0 0.15 0.15 {}
C {nfet.sym} 900 2420 0 0 {name=NREPAMPIN2 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 920 2390 0 1 {name=l352 lab=ndn}
C {lab_pin.sym} 880 2420 0 0 {name=l353 lab=out}
C {lab_pin.sym} 920 2450 0 1 {name=l354 lab=repamp_tn}
C {lab_pin.sym} 920 2420 0 1 {name=l355 lab=vss}
T {input pair} 860 2465 0 0 0.15 0.15 {}
C {pfet.sym} 1200 2420 0 0 {name=NREPAMPLP1 model=pmos_lvt l=100n nfin=2}
C {lab_pin.sym} 1220 2390 0 1 {name=l356 lab=vdd}
C {lab_pin.sym} 1180 2420 0 0 {name=l357 lab=repamp_dn1}
C {lab_pin.sym} 1220 2450 0 1 {name=l358 lab=repamp_dn1}
C {lab_pin.sym} 1220 2420 0 1 {name=l359 lab=vdd}
T {long mirror load for gain} 1160 2465 0 0 0.15 0.15 {}
C {pfet.sym} 1500 2420 0 0 {name=NREPAMPLP2 model=pmos_lvt l=100n nfin=2}
C {lab_pin.sym} 1520 2390 0 1 {name=l360 lab=vdd}
C {lab_pin.sym} 1480 2420 0 0 {name=l361 lab=repamp_dn1}
C {lab_pin.sym} 1520 2450 0 1 {name=l362 lab=ndn}
C {lab_pin.sym} 1520 2420 0 1 {name=l363 lab=vdd}
T {long mirror load for gain} 1460 2465 0 0 0.15 0.15 {}
C {pfet.sym} 1800 2420 0 0 {name=NREPAMPTP model=pmos_lvt l=100n nfin=1}
C {lab_pin.sym} 1820 2390 0 1 {name=l364 lab=vdd}
C {lab_pin.sym} 1780 2420 0 0 {name=l365 lab=pb}
C {lab_pin.sym} 1820 2450 0 1 {name=l366 lab=repamp_tp}
C {lab_pin.sym} 1820 2420 0 1 {name=l367 lab=vdd}
T {0.5 uA tail, loop is slow} 1760 2465 0 0 0.15 0.15 {}
C {pfet.sym} 2100 2420 0 0 {name=NREPAMPIP1 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2120 2390 0 1 {name=l368 lab=repamp_tp}
C {lab_pin.sym} 2080 2420 0 0 {name=l369 lab=repmid}
C {lab_pin.sym} 2120 2450 0 1 {name=l370 lab=repamp_dp1}
C {lab_pin.sym} 2120 2420 0 1 {name=l371 lab=vdd}
T {input pair for the low end of the window} 2060 2465 0 0 0.15 0.15 {}
C {pfet.sym} 0 2640 0 0 {name=NREPAMPIP2 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 2610 0 1 {name=l372 lab=repamp_tp}
C {lab_pin.sym} -20 2640 0 0 {name=l373 lab=out}
C {lab_pin.sym} 20 2670 0 1 {name=l374 lab=ndn}
C {lab_pin.sym} 20 2640 0 1 {name=l375 lab=vdd}
T {input pair} -40 2685 0 0 0.15 0.15 {}
C {nfet.sym} 300 2640 0 0 {name=NREPAMPLN1 model=nmos_lvt l=100n nfin=2}
C {lab_pin.sym} 320 2610 0 1 {name=l376 lab=repamp_dp1}
C {lab_pin.sym} 280 2640 0 0 {name=l377 lab=repamp_dp1}
C {lab_pin.sym} 320 2670 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 320 2640 0 1 {name=l379 lab=vss}
T {long mirror load for gain} 260 2685 0 0 0.15 0.15 {}
C {nfet.sym} 600 2640 0 0 {name=NREPAMPLN2 model=nmos_lvt l=100n nfin=2}
C {lab_pin.sym} 620 2610 0 1 {name=l380 lab=ndn}
C {lab_pin.sym} 580 2640 0 0 {name=l381 lab=repamp_dp1}
C {lab_pin.sym} 620 2670 0 1 {name=l382 lab=vss}
C {lab_pin.sym} 620 2640 0 1 {name=l383 lab=vss}
T {long mirror load for gain} 560 2685 0 0 0.15 0.15 {}
C {capa.sym} 900 2640 0 0 {name=CREP value=\{0.5p*cscale\} m=1}
C {lab_pin.sym} 900 2610 0 0 {name=l384 lab=ndn}
C {lab_pin.sym} 900 2670 0 0 {name=l385 lab=repmid}
T {Miller cap across the replica sink} 860 2685 0 0 0.15 0.15 {}
