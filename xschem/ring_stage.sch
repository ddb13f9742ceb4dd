v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -200 20 -200 {lab=vr}
N 20 -200 140 -200 {lab=vr}
N 20 -200 20 -150 {lab=vr}
N 140 -200 140 -150 {lab=vr}
N 20 -90 20 -60 {lab=out}
N 140 -90 140 -60 {lab=out}
N 20 -60 140 -60 {lab=out}
N 20 -60 20 -30 {lab=out}
N 140 -60 300 -60 {lab=out}
N 300 -60 400 -60 {lab=out}
N 400 -60 500 -60 {lab=out}
N 500 -60 600 -60 {lab=out}
N 600 -60 700 -60 {lab=out}
N 700 -60 800 -60 {lab=out}
N 20 30 20 70 {lab=mid}
N 20 130 20 300 {lab=vss}
N -200 -40 -60 -40 {lab=in}
N -60 -40 -60 -120 {lab=in}
N -60 -120 -20 -120 {lab=in}
N -60 -40 -60 0 {lab=in}
N -60 0 -20 0 {lab=in}
N -200 100 -100 100 {lab=en}
N -100 100 -20 100 {lab=en}
N -100 100 -100 -170 {lab=en}
N -100 -170 80 -170 {lab=en}
N 80 -170 80 -120 {lab=en}
N 80 -120 100 -120 {lab=en}
N 300 -60 300 -10 {lab=out}
N 300 50 300 300 {lab=vss}
N 400 -60 400 -10 {lab=out}
N 400 50 400 90 {lab=bank0}
N 400 150 400 300 {lab=vss}
N 500 -60 500 -10 {lab=out}
N 500 50 500 90 {lab=bank1}
N 500 150 500 300 {lab=vss}
N 600 -60 600 -10 {lab=out}
N 600 50 600 90 {lab=bank2}
N 600 150 600 300 {lab=vss}
N 700 -60 700 -10 {lab=out}
N 700 50 700 90 {lab=bank3}
N 700 150 700 300 {lab=vss}
N -200 300 20 300 {lab=vss}
N 20 300 300 300 {lab=vss}
N 300 300 400 300 {lab=vss}
N 400 300 500 300 {lab=vss}
N 500 300 600 300 {lab=vss}
N 600 300 700 300 {lab=vss}
N -200 200 340 200 {lab=sel0}
N 340 200 340 120 {lab=sel0}
N 340 120 360 120 {lab=sel0}
N -200 220 440 220 {lab=sel1}
N 440 220 440 120 {lab=sel1}
N 440 120 460 120 {lab=sel1}
N -200 240 540 240 {lab=sel2}
N 540 240 540 120 {lab=sel2}
N 540 120 560 120 {lab=sel2}
N -200 260 640 260 {lab=sel3}
N 640 260 640 120 {lab=sel3}
N 640 120 660 120 {lab=sel3}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=vr}
C {iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=in}
C {ipin.sym} -200 100 0 0 {name=p4 lab=en}
C {opin.sym} 800 -60 0 0 {name=p5 lab=out}
C {ipin.sym} -200 200 0 0 {name=p6 lab=sel0}
C {ipin.sym} -200 220 0 0 {name=p7 lab=sel1}
C {ipin.sym} -200 240 0 0 {name=p8 lab=sel2}
C {ipin.sym} -200 260 0 0 {name=p9 lab=sel3}
C {pfet.sym} 0 -120 0 0 {name=NP1 model=pmos_slvt l=20n nfin=400}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=vr}
T {pull-up sized so the rail settles near 0.4 V at 3 mA} -180 -260 0 0 0.15 0.15 {}
C {pfet.sym} 120 -120 0 0 {name=NP2 model=pmos_slvt l=20n nfin=400}
C {lab_pin.sym} 140 -120 0 1 {name=l2 lab=vr}
T {matches NP1 so both NAND inputs load alike} 160 -140 0 0 0.15 0.15 {}
C {nfet.sym} 0 0 0 0 {name=NN1 model=nmos_slvt l=20n nfin=800}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
T {stacked pull-down, twice NP1 to balance edges} 40 -30 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=mid}
C {nfet.sym} 0 100 0 0 {name=NN2 model=nmos_slvt l=20n nfin=800}
C {lab_pin.sym} 20 100 0 1 {name=l5 lab=vss}
T {enable device, on in every stage but the stop stage} 40 120 0 0 0.15 0.15 {}
C {capa.sym} 300 20 0 0 {name=C0 value=\{360f*cscale\} m=1}
T {fixed load, sets the step between the top bands} 240 -110 0 0 0.15 0.15 {}
C {capa.sym} 400 20 0 0 {name=C1 value=\{45f*cscale\} m=1}
C {capa.sym} 500 20 0 0 {name=C2 value=\{90f*cscale\} m=1}
C {capa.sym} 600 20 0 0 {name=C3 value=\{180f*cscale\} m=1}
C {capa.sym} 700 20 0 0 {name=C4 value=\{360f*cscale\} m=1}
C {lab_pin.sym} 400 70 0 1 {name=l6 lab=bank0}
C {lab_pin.sym} 500 70 0 1 {name=l7 lab=bank1}
C {lab_pin.sym} 600 70 0 1 {name=l8 lab=bank2}
C {lab_pin.sym} 700 70 0 1 {name=l9 lab=bank3}
C {nfet.sym} 380 120 0 0 {name=NS0 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 400 120 0 1 {name=l10 lab=vss}
T {switch RC near 1.5 ps, off capacitance small beside C1} 300 320 0 0 0.15 0.15 {}
C {nfet.sym} 480 120 0 0 {name=NS1 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 500 120 0 1 {name=l11 lab=vss}
C {nfet.sym} 580 120 0 0 {name=NS2 model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 600 120 0 1 {name=l12 lab=vss}
C {nfet.sym} 680 120 0 0 {name=NS3 model=nmos_lvt l=20n nfin=320}
C {lab_pin.sym} 700 120 0 1 {name=l13 lab=vss}
T {switches scaled with their capacitors} 480 170 0 0 0.15 0.15 {}
