v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -440 -300 -100 -300 {lab=vdd}
N -100 -300 100 -300 {lab=vdd}
N 100 -300 280 -300 {lab=vdd}
N 280 -300 480 -300 {lab=vdd}
N -100 -230 -100 -300 {lab=vdd}
N 100 -230 100 -300 {lab=vdd}
N 280 -230 280 -300 {lab=vdd}
N 480 -230 480 -300 {lab=vdd}
N -440 320 -160 320 {lab=vss}
N -160 320 -80 320 {lab=vss}
N -80 320 0 320 {lab=vss}
N 0 320 280 320 {lab=vss}
N 280 320 360 320 {lab=vss}
N 360 320 480 320 {lab=vss}
N 480 320 660 320 {lab=vss}
N -160 270 -160 320 {lab=vss}
N -80 230 -80 320 {lab=vss}
N 0 130 0 320 {lab=vss}
N 280 130 280 320 {lab=vss}
N 360 90 360 320 {lab=vss}
N 480 130 480 320 {lab=vss}
N 660 40 660 320 {lab=vss}
N -440 100 -380 100 {lab=ref}
N -380 100 -340 100 {lab=ref}
N -380 100 -380 240 {lab=ref}
N -380 240 -200 240 {lab=ref}
N -260 100 -220 100 {lab=refb}
N -220 100 -200 100 {lab=refb}
N -160 130 -160 170 {lab=cb}
N -160 170 -160 210 {lab=cb}
N -160 170 -80 170 {lab=cb}
N -160 70 -160 40 {lab=nraw}
N -200 40 -160 40 {lab=nraw}
N -160 40 0 40 {lab=nraw}
N 0 40 100 40 {lab=nraw}
N 100 40 200 40 {lab=nraw}
N 0 40 0 70 {lab=nraw}
N 100 -10 100 40 {lab=nraw}
N 200 40 200 100 {lab=nraw}
N 200 100 240 100 {lab=nraw}
N -200 40 -200 -60 {lab=nraw}
N -200 -60 -140 -60 {lab=nraw}
N -100 -170 -100 -130 {lab=s}
N -100 -130 -100 -90 {lab=s}
N -100 -130 -60 -130 {lab=s}
N -60 -130 -60 -60 {lab=s}
N -60 -60 -40 -60 {lab=s}
N 100 -170 100 -120 {lab=b}
N 100 -120 100 -70 {lab=b}
N 0 -90 0 -120 {lab=b}
N 0 -120 100 -120 {lab=b}
N 100 -120 180 -120 {lab=b}
N 180 -120 180 -200 {lab=b}
N 140 -200 180 -200 {lab=b}
N 180 -200 200 -200 {lab=b}
N 200 -200 240 -200 {lab=b}
N 200 -200 200 -260 {lab=b}
N 200 -260 400 -260 {lab=b}
N 400 -260 400 -200 {lab=b}
N 400 -200 440 -200 {lab=b}
N 280 -170 280 -40 {lab=a}
N 280 -40 280 0 {lab=a}
N 280 0 280 70 {lab=a}
N 140 -40 280 -40 {lab=a}
N 280 0 360 0 {lab=a}
N 360 0 360 30 {lab=a}
N 480 -170 480 -20 {lab=d}
N 480 -20 480 20 {lab=d}
N 480 20 480 70 {lab=d}
N 480 20 420 20 {lab=d}
N 420 20 420 100 {lab=d}
N 420 100 440 100 {lab=d}
N 480 -20 530 -20 {lab=d}
N 590 -20 660 -20 {lab=nbias}
N 660 -20 760 -20 {lab=nbias}
C {iopin.sym} -440 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -440 320 0 1 {name=p2 lab=vss}
C {ipin.sym} -440 100 0 0 {name=p3 lab=ref}
C {opin.sym} 760 -20 0 0 {name=p4 lab=nbias}
T {Self-biased reference: the loop NN0, NF, NPB, NPA holds nraw at the gate voltage
at which NN0 carries the current that Cb draws from nraw, Cb x fref x V(nraw).
The current follows the band capacitors through Cb, and a gate voltage of slow
devices more than of fast ones, so the ring's current rises where its devices
are slow. It takes nothing from vdd but the mirrors' drain voltages.} -440 -520 0 0 0.2 0.2 {}
C {inv.sym} -300 100 0 0 {name=xinv wn=2 wp=2}
C {lab_pin.sym} -300 60 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -300 140 0 0 {name=l2 lab=vss}
T {2/2: drives one switch gate} -360 150 0 0 0.15 0.15 {}
C {nfet.sym} -180 100 0 0 {name=NSa model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} -160 100 0 1 {name=l3 lab=vss}
T {moves Cb onto nraw while ref is low; slvt and 16 fins
settle Cb to nraw within the half period at ss, -40 C} -440 -10 0 0 0.15 0.15 {}
C {nfet.sym} -180 240 0 0 {name=NSb model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} -160 240 0 1 {name=l4 lab=vss}
T {empties Cb while ref is high} -440 270 0 0 0.15 0.15 {}
C {capa.sym} -80 200 0 0 {name=Cb value=\{370f*cscale\} m=1}
T {the band bank's kind of capacitor: 370 fF draws
about 26 uA from nraw at 0.28 V at tt} -60 190 0 0 0.15 0.15 {}
C {lab_pin.sym} -160 170 0 0 {name=l5 lab=cb}
C {lab_pin.sym} -220 100 0 0 {name=l23 lab=refb}
C {capa.sym} 0 100 0 0 {name=Craw value=\{4p*cscale\} m=1}
T {keeps the step when Cb arrives to 8.5 % of nraw} 10 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 40 0 0 {name=l6 lab=nraw}
C {nfet.sym} 260 100 0 0 {name=NN0 model=nmos_slvt l=120n nfin=18}
C {lab_pin.sym} 280 100 0 1 {name=l7 lab=vss}
T {reference device: at this density its gate voltage,
0.28 V at tt, is 0.78 of that with fast devices at 125 C,
0.93 at -40 C, and 1.07 to 1.11 with slow devices
(runs of the bias alone); ring_gm's NN2 has 4 times its fins} 160 150 0 0 0.15 0.15 {}
C {nfet.sym} 120 -40 0 1 {name=NF model=nmos_slvt l=20n nfin=256}
C {lab_pin.sym} 100 -40 0 0 {name=l8 lab=vss}
T {follower that feeds Cb's current into nraw; 256 fins
hold its gate 0.13 V above nraw at tt, which leaves NPA
0.12 V of drain voltage with slow devices at 0.665 V, -40 C} 20 -20 0 0 0.15 0.15 {}
C {pfet.sym} 120 -200 0 1 {name=NPB model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 100 -200 0 0 {name=l9 lab=vdd}
C {pfet.sym} 260 -200 0 0 {name=NPA model=pmos_slvt l=80n nfin=16}
C {lab_pin.sym} 280 -200 0 1 {name=l10 lab=vdd}
T {unity mirror, twice the minimum
length for its flicker noise} 170 -360 0 0 0.15 0.15 {}
C {pfet.sym} 460 -200 0 0 {name=NPC model=pmos_slvt l=80n nfin=32}
C {lab_pin.sym} 480 -200 0 1 {name=l11 lab=vdd}
T {twice the reference current into ND, so that
Cnb charges in under 5 us from power-up at ss} 500 -250 0 0 0.15 0.15 {}
C {capa.sym} 360 60 0 0 {name=Ca value=\{16p*cscale\} m=1}
T {puts the loop's dominant pole on a:
it must hold more than Craw, or the
mirror's feedback rings} 370 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -40 0 1 {name=l12 lab=a}
C {lab_pin.sym} 180 -120 0 1 {name=l13 lab=b}
C {nfet.sym} 460 100 0 0 {name=ND model=nmos_slvt l=120n nfin=36}
C {lab_pin.sym} 480 100 0 1 {name=l14 lab=vss}
T {NN0's copy at the same density, which gives
ring_gm's NN2 its gate voltage} 500 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 20 0 1 {name=l15 lab=d}
C {res.sym} 560 -20 1 0 {name=Rf value=\{2.5k*rscale\} m=1}
C {capa.sym} 660 10 0 0 {name=Cnb value=\{130p*cscale\} m=1}
T {Rf and Cnb, with ND's own resistance, filter
NN2's gate at about 400 kHz; Rf stays at 2.5 kohm
because the mirrors carry its thermal noise
into the rail} 540 -110 0 0 0.15 0.15 {}
C {pfet.sym} -120 -200 0 0 {name=NSU1 model=pmos_rvt l=160n nfin=1}
C {lab_pin.sym} -140 -200 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -100 -200 0 1 {name=l17 lab=vdd}
C {nfet.sym} -120 -60 0 0 {name=NSU2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -100 -60 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -100 -30 0 1 {name=l19 lab=vss}
C {nfet.sym} -20 -60 0 0 {name=NSU3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 0 -60 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 0 -30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -60 -130 0 1 {name=l22 lab=s}
T {Start-up: while nraw sits near 0 V, the weak NSU1 holds s
high and NSU3 pulls b down, which starts the mirrors; once nraw
is up, NSU2 (8 fins) holds s under 30 mV at every corner
and NSU3, one rvt fin, is off} -440 -440 0 0 0.15 0.15 {}
