v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lock window} -400 -660 0 0 0.4 0.4 {}
T {wide rises Tw after the start of an up or dn pulse and is read on the rising reference edge.
It is cleared about 130 ps after each rising reference edge, unless a pulse is then still wider than Tw.
Tw is the gate capacitance of N3 charged through R1 and N1. R1 follows the resistor spread, while N3 and N1
follow the transistors, so Tw stays within 1.0 to 1.5 ns at tt, ss and ff and with the passives taken against
the transistors. Ideal R and C alone would spread 2.25 to 1, more than the window's 2 to 1.} -400 -610 0 0 0.2 0.2 {}
N -400 -210 -240 -210 {lab=up}
N -400 -190 -240 -190 {lab=dn}
N -160 -200 -60 -200 {lab=pulse_b}
N -60 -260 -60 -200 {lab=pulse_b}
N -60 -200 -60 -60 {lab=pulse_b}
N -60 -260 -20 -260 {lab=pulse_b}
N -60 -60 -20 -60 {lab=pulse_b}
N 20 -230 20 -200 {lab=top}
N 20 -140 20 -120 {lab=line}
N 20 -120 20 -90 {lab=line}
N 20 -120 240 -120 {lab=line}
N 80 -120 80 -60 {lab=line}
N 320 -120 400 -120 {lab=late_b}
N -100 -200 -100 -360 {lab=pulse_b}
N -100 -360 360 -360 {lab=pulse_b}
N 360 -360 360 -140 {lab=pulse_b}
N 360 -140 400 -140 {lab=pulse_b}
N 480 -130 560 -130 {lab=set}
N 640 -120 680 -120 {lab=held_b}
N 760 -120 880 -120 {lab=wide}
N -400 220 -240 220 {lab=ref}
N -160 220 -90 220 {lab=ref_b}
N -30 220 50 220 {lab=start}
N 0 220 0 250 {lab=start}
N 110 220 240 220 {lab=stop}
N 160 220 160 250 {lab=stop}
N 20 220 20 140 {lab=start}
N 20 140 40 140 {lab=start}
N 120 140 260 140 {lab=started}
N 260 140 260 150 {lab=started}
N 260 150 280 150 {lab=started}
N 240 220 240 170 {lab=stop}
N 240 170 280 170 {lab=stop}
N 360 160 520 160 {lab=clear_b}
N 520 160 520 -110 {lab=clear_b}
N 520 -110 560 -110 {lab=clear_b}
C {iopin.sym} -400 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 220 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=up}
C {ipin.sym} -400 -190 0 0 {name=p5 lab=dn}
C {opin.sym} 880 -120 0 0 {name=p6 lab=wide}
C {nor2.sym} -200 -200 0 0 {name=xpulse wn=1 wp=1}
C {lab_pin.sym} -200 -240 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -200 -160 0 1 {name=l2 lab=vss}
T {1/1: light load on the pump drive} -300 -140 0 0 0.15 0.15 {}
C {pfet.sym} 0 -260 0 0 {name=N1 model=pmos_lvt l=500n nfin=1}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=vdd}
T {1 fin, 500 nm: a weak pull-up whose
resistance adds to R1} 60 -310 0 0 0.15 0.15 {}
C {res.sym} 20 -170 0 0 {name=R1 value=\{280k*rscale\} m=1}
T {sets Tw with N1 and N3,
1.16 ns at tt} 100 -190 0 0 0.15 0.15 {}
C {nfet.sym} 0 -60 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=vss}
T {4 fins: empties the line within
0.2 ns after each pulse} -120 -10 0 0 0.15 0.15 {}
C {nfet.sym} 100 -60 0 0 {name=N3 model=nmos_lvt l=300n nfin=28}
C {lab_pin.sym} 120 -90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 -60 0 1 {name=l9 lab=vss}
T {gate capacitor, 28 fins of 300 nm:
larger at ff, smaller at ss} 100 -10 0 0 0.15 0.15 {}
C {inv.sym} 280 -120 0 0 {name=xlate wn=1 wp=1}
C {lab_pin.sym} 280 -160 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 280 -80 0 1 {name=l11 lab=vss}
T {1/1: reads the line at half the supply} 240 -60 0 0 0.15 0.15 {}
C {nor2.sym} 440 -130 0 0 {name=xset wn=1 wp=1}
C {lab_pin.sym} 440 -170 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 440 -90 0 1 {name=l13 lab=vss}
T {1/1: set is the pulse ANDed
with its copy delayed by Tw} 420 -230 0 0 0.15 0.15 {}
C {dynamic_set_latch.sym} 600 -120 0 0 {name=xhold}
C {lab_pin.sym} 600 -160 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 600 -80 0 1 {name=l15 lab=vss}
T {set wins over the clear, so a stopped
feedback clock keeps wide high} 560 -60 0 0 0.15 0.15 {}
C {inv.sym} 720 -120 0 0 {name=xwide wn=1 wp=1}
C {lab_pin.sym} 720 -160 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 720 -80 0 1 {name=l17 lab=vss}
T {1/1: one flip-flop input; a slower
edge also keeps the solver's step long} 700 -230 0 0 0.15 0.15 {}
C {inv.sym} -200 220 0 0 {name=xref_bar wn=1 wp=1}
C {lab_pin.sym} -200 180 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -200 260 0 1 {name=l19 lab=vss}
T {1/1} -220 280 0 0 0.15 0.15 {}
C {res.sym} -60 220 1 0 {name=R2 value=\{40k*rscale\} m=1}
C {capa.sym} 0 280 0 0 {name=C1 value=\{2f*cscale\} m=1}
C {lab_pin.sym} 0 310 0 1 {name=l20 lab=vss}
T {R2 and C1 start the clear
about 130 ps after the reference
edge, past the control logic's hold} -120 340 0 0 0.15 0.15 {}
C {res.sym} 80 220 1 0 {name=R3 value=\{100k*rscale\} m=1}
C {capa.sym} 160 280 0 0 {name=C2 value=\{2f*cscale\} m=1}
C {lab_pin.sym} 160 310 0 1 {name=l21 lab=vss}
T {R3 and C2 end it about 0.4 ns
after the edge, well before Tw} 120 340 0 0 0.15 0.15 {}
C {inv.sym} 80 140 0 0 {name=xstart wn=1 wp=1}
C {lab_pin.sym} 80 100 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 80 180 0 1 {name=l23 lab=vss}
C {nand2.sym} 320 160 0 0 {name=xclear wn=1 wp=1}
C {lab_pin.sym} 320 120 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 320 200 0 1 {name=l25 lab=vss}
T {1/1: clear_b is low between
the two delayed edges} 300 220 0 0 0.15 0.15 {}
C {lab_wire.sym} -120 -200 0 0 {name=l26 lab=pulse_b}
C {lab_wire.sym} 20 -215 0 1 {name=l27 lab=top}
C {lab_wire.sym} 180 -120 0 0 {name=l28 lab=line}
C {lab_wire.sym} 360 -120 0 0 {name=l29 lab=late_b}
C {lab_wire.sym} 520 -130 0 0 {name=l30 lab=set}
C {lab_wire.sym} 660 -120 0 0 {name=l31 lab=held_b}
C {lab_wire.sym} -120 220 0 0 {name=l32 lab=ref_b}
C {lab_wire.sym} 40 220 0 0 {name=l33 lab=start}
C {lab_wire.sym} 200 220 0 0 {name=l34 lab=stop}
C {lab_wire.sym} 200 140 0 0 {name=l35 lab=started}
C {lab_wire.sym} 440 160 0 0 {name=l36 lab=clear_b}
