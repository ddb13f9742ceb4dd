v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -320 0 -60 0 {lab=p}
N -320 20 -60 20 {lab=rst}
N -320 40 -60 40 {lab=clk}
N -200 40 -200 420 {lab=clk}
N -200 420 350 420 {lab=clk}
N 350 420 350 300 {lab=clk}
N 350 300 380 300 {lab=clk}
N 60 0 120 0 {lab=q1}
N 90 0 90 -120 {lab=q1}
N -100 -120 90 -120 {lab=q1}
N -100 -120 -100 -40 {lab=q1}
N -100 -40 -60 -40 {lab=q1}
N 200 0 360 0 {lab=q1b}
N 360 0 360 240 {lab=q1b}
N 360 240 380 240 {lab=q1b}
N -320 260 380 260 {lab=ext}
N -320 380 330 380 {lab=rstb}
N 330 380 330 280 {lab=rstb}
N 330 280 380 280 {lab=rstb}
N 500 260 640 260 {lab=modout}
N 580 260 580 -160 {lab=modout}
N -140 -160 580 -160 {lab=modout}
N -140 -160 -140 -20 {lab=modout}
N -140 -20 -60 -20 {lab=modout}
C {iopin.sym} -320 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -320 -200 0 1 {name=p2 lab=vss}
C {ipin.sym} -320 40 0 0 {name=p3 lab=clk}
C {ipin.sym} -320 0 0 0 {name=p4 lab=p}
C {ipin.sym} -320 260 0 0 {name=p5 lab=ext}
C {ipin.sym} -320 20 0 0 {name=p6 lab=rst}
C {ipin.sym} -320 380 0 0 {name=p7 lab=rstb}
C {opin.sym} 640 260 0 0 {name=p8 lab=modout}
C {tspc_aoi21.sym} 0 0 0 0 {name=xff1}
C {lab_pin.sym} 0 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 80 0 1 {name=l2 lab=vss}
T {swallows one clock cycle when p and
modout are both high} -60 90 0 0 0.15 0.15 {}
C {inv.sym} 160 0 0 0 {name=xi1 wn=2 wp=2}
C {lab_pin.sym} 160 -40 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 160 40 0 1 {name=l4 lab=vss}
T {2/2: loads only the flip-flop below} 120 -60 0 0 0.15 0.15 {}
C {tspc_nand2.sym} 440 260 0 0 {name=xff2}
C {lab_pin.sym} 440 180 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 340 0 1 {name=l6 lab=vss}
T {modout follows q1, and is held high
while ext is low: the cell then parks in
the state it has at every output edge} 400 350 0 0 0.15 0.15 {}
C {lab_wire.sym} 30 -120 0 0 {name=l7 lab=q1}
C {lab_wire.sym} 280 0 0 0 {name=l8 lab=q1b}
