v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} -320 -520 0 0 0.4 0.4 {}
T {en low holds both flip-flops in reset. The reset path from upb and dnb back to the flip-flops
is about 60 ps at tt, so that both pump switches turn fully on at zero phase error.} -320 -470 0 0 0.2 0.2 {}
N -320 -260 -60 -260 {lab=ref}
N -320 260 -60 260 {lab=fdiv}
N 60 -240 120 -240 {lab=up_state_b}
N 200 -240 280 -240 {lab=up}
N 240 -240 240 -340 {lab=up}
N 240 -340 560 -340 {lab=up}
N 360 -240 560 -240 {lab=upb}
N 60 240 120 240 {lab=dn_state_b}
N 200 240 280 240 {lab=dn}
N 240 240 240 340 {lab=dn}
N 240 340 560 340 {lab=dn}
N 360 240 560 240 {lab=dnb}
N 500 -240 500 -10 {lab=upb}
N 500 -10 480 -10 {lab=upb}
N 500 240 500 10 {lab=dnb}
N 500 10 480 10 {lab=dnb}
N 400 0 360 0 {lab=both}
N 280 0 240 0 {lab=delay1}
N 160 0 120 0 {lab=delay2}
N 40 0 0 0 {lab=delay3}
N -320 100 20 100 {lab=en}
N 20 100 20 20 {lab=en}
N 20 20 0 20 {lab=en}
N -80 10 -120 10 {lab=reset}
N -100 10 -100 -200 {lab=reset}
N -100 -200 -60 -200 {lab=reset}
N -100 10 -100 200 {lab=reset}
N -100 200 -60 200 {lab=reset}
N -200 10 -200 -220 {lab=reset_b}
N -200 -220 -60 -220 {lab=reset_b}
N -200 10 -200 220 {lab=reset_b}
N -200 220 -60 220 {lab=reset_b}
C {iopin.sym} -320 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -320 -360 0 1 {name=p2 lab=vss}
C {ipin.sym} -320 -260 0 0 {name=p3 lab=ref}
C {ipin.sym} -320 260 0 0 {name=p4 lab=fdiv}
C {ipin.sym} -320 100 0 0 {name=p5 lab=en}
C {opin.sym} 560 -340 0 0 {name=p6 lab=up}
C {opin.sym} 560 -240 0 0 {name=p7 lab=upb}
C {opin.sym} 560 340 0 0 {name=p8 lab=dn}
C {opin.sym} 560 240 0 0 {name=p9 lab=dnb}
C {tspc_reset_flop.sym} 0 -240 0 0 {name=xup}
C {lab_pin.sym} 0 -320 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -160 0 1 {name=l2 lab=vss}
T {6 FinFETs: up_state_b falls
on the reference edge} 45 -150 0 0 0.15 0.15 {}
C {tspc_reset_flop.sym} 0 240 2 1 {name=xdn}
C {lab_pin.sym} 0 320 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 160 0 1 {name=l4 lab=vss}
T {drawn mirrored, reset side
toward the AND} 45 120 0 0 0.15 0.15 {}
C {inv.sym} 160 -240 0 0 {name=xup_drive wn=4 wp=4}
C {lab_pin.sym} 160 -280 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 160 -200 0 1 {name=l6 lab=vss}
T {4/4: two 2-fin pump switches,
the lock window and xup_bar} 120 -185 0 0 0.15 0.15 {}
C {inv.sym} 320 -240 0 0 {name=xup_bar wn=4 wp=4}
C {lab_pin.sym} 320 -280 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vss}
T {4/4: two 2-fin pump switches;
upb trails up by one sharp edge} 300 -185 0 0 0.15 0.15 {}
C {inv.sym} 160 240 0 0 {name=xdn_drive wn=4 wp=4}
C {lab_pin.sym} 160 200 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 160 280 0 1 {name=l10 lab=vss}
T {4/4, as xup_drive} 120 295 0 0 0.15 0.15 {}
C {inv.sym} 320 240 0 0 {name=xdn_bar wn=4 wp=4}
C {lab_pin.sym} 320 200 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 280 0 1 {name=l12 lab=vss}
T {4/4, as xup_bar} 300 295 0 0 0.15 0.15 {}
C {nor2.sym} 440 0 0 1 {name=xboth wn=1 wp=1}
C {lab_pin.sym} 440 -40 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 440 40 0 1 {name=l14 lab=vss}
T {1/1: light load on upb and dnb} 400 50 0 0 0.15 0.15 {}
C {inv.sym} 320 0 0 1 {name=xdelay1 wn=5 wp=5}
C {lab_pin.sym} 320 -40 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 40 0 1 {name=l16 lab=vss}
T {5/5: ten fins of gate on the
1-fin NOR stretch the delay} 260 60 0 0 0.15 0.15 {}
C {inv.sym} 200 0 0 1 {name=xdelay2 wn=1 wp=1}
C {lab_pin.sym} 200 -40 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 200 40 0 1 {name=l18 lab=vss}
T {1/1: drives xdelay3 slowly} 150 85 0 0 0.15 0.15 {}
C {inv.sym} 80 0 0 1 {name=xdelay3 wn=5 wp=5}
C {lab_pin.sym} 80 -40 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 80 40 0 1 {name=l20 lab=vss}
T {5/5, as xdelay1} 60 60 0 0 0.15 0.15 {}
C {nand2.sym} -40 10 0 1 {name=xreset wn=1 wp=1}
C {lab_pin.sym} -40 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -40 50 0 1 {name=l22 lab=vss}
T {1/1: four 1-fin gates} -80 60 0 0 0.15 0.15 {}
C {inv.sym} -160 10 0 1 {name=xreset_bar wn=1 wp=1}
C {lab_pin.sym} -160 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -160 50 0 1 {name=l24 lab=vss}
T {1/1: feeds the state
pull-ups of both flip-flops} -300 40 0 0 0.15 0.15 {}
C {lab_wire.sym} 90 -240 0 0 {name=l25 lab=up_state_b}
C {lab_wire.sym} 90 240 0 0 {name=l26 lab=dn_state_b}
C {lab_wire.sym} 380 0 0 0 {name=l27 lab=both}
C {lab_wire.sym} 260 0 0 0 {name=l28 lab=delay1}
C {lab_wire.sym} 140 0 0 0 {name=l29 lab=delay2}
C {lab_wire.sym} 20 0 0 0 {name=l30 lab=delay3}
C {lab_wire.sym} -100 -100 0 0 {name=l31 lab=reset}
C {lab_wire.sym} -200 -100 0 0 {name=l32 lab=reset_b}
