v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -120 20 -120 {lab=reset_b}
N 20 -120 20 -90 {lab=reset_b}
N -200 -60 -20 -60 {lab=clk}
N -200 -60 -200 300 {lab=clk}
N -200 300 260 300 {lab=clk}
N 260 300 260 60 {lab=clk}
N 260 60 280 60 {lab=clk}
N -160 60 -20 60 {lab=reset}
N 20 -30 20 30 {lab=state}
N 20 0 240 0 {lab=state}
N 240 0 240 -140 {lab=state}
N 240 -60 280 -60 {lab=state}
N 240 -140 520 -140 {lab=state}
N 520 -140 520 180 {lab=state}
N 520 120 500 120 {lab=state}
N 520 180 360 180 {lab=state}
N 320 -30 320 30 {lab=qb}
N 320 0 420 0 {lab=qb}
N 320 90 320 150 {lab=armed_b}
N 460 150 320 150 {lab=armed_b}
C {iopin.sym} -200 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -200 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=clk}
C {ipin.sym} -160 60 0 0 {name=p4 lab=reset}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=reset_b}
C {opin.sym} 420 0 0 0 {name=p6 lab=qb}
C {pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
T {1 fin: arms state from reset_b
while clk is low, light clock load} -180 -180 0 0 0.15 0.15 {}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
T {1 fin: clears state} -60 110 0 0 0.15 0.15 {}
C {pfet.sym} 300 -60 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 -90 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l5 lab=vdd}
T {4 fins: lifts qb on reset and drives
the 4-fin output inverter} 540 -100 0 0 0.15 0.15 {}
C {nfet.sym} 300 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 60 0 1 {name=l6 lab=vss}
T {4 fins: qb falls on the clock edge} 340 10 0 0 0.15 0.15 {}
C {nfet.sym} 340 180 0 1 {name=N5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 210 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 180 0 0 {name=l8 lab=vss}
T {8 fins, twice N4: armed_b stays near ground
while qb discharges through it} 360 220 0 0 0.15 0.15 {}
C {pfet.sym} 480 120 0 1 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 460 120 0 0 {name=l10 lab=vdd}
T {1 fin: holds armed_b high while
state is low, so qb stays high} 540 80 0 0 0.15 0.15 {}
T {armed_b is driven by N5 and N6 as an inverter of state, not left as a stack node,
because a floating stack node under the clocked pull-down stops ngspice at ff} -200 340 0 0 0.15 0.15 {}
C {lab_wire.sym} 120 0 0 0 {name=l11 lab=state}
C {lab_wire.sym} 400 150 0 0 {name=l12 lab=armed_b}
