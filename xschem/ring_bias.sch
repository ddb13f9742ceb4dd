v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -200 20 -200 {lab=vdd}
N 20 -200 20 -130 {lab=vdd}
N 20 -70 20 -50 {lab=cb}
N 20 -50 20 -30 {lab=cb}
N 20 -50 100 -50 {lab=cb}
N 100 -50 100 80 {lab=cb}
N -240 0 -60 0 {lab=ref}
N -60 0 -20 0 {lab=ref}
N -60 0 -60 -100 {lab=ref}
N -60 -100 -20 -100 {lab=ref}
N 20 30 20 60 {lab=nraw}
N 20 60 160 60 {lab=nraw}
N 160 60 200 60 {lab=nraw}
N 200 60 200 70 {lab=nraw}
N 160 60 160 100 {lab=nraw}
N 200 60 300 60 {lab=nraw}
N 300 60 300 80 {lab=nraw}
N 300 60 370 60 {lab=nraw}
N 430 60 480 60 {lab=nbias}
N 480 60 480 80 {lab=nbias}
N 480 60 560 60 {lab=nbias}
N 100 140 100 200 {lab=vss}
N 200 130 200 200 {lab=vss}
N 300 140 300 200 {lab=vss}
N 480 140 480 200 {lab=vss}
N -240 200 100 200 {lab=vss}
N 100 200 200 200 {lab=vss}
N 200 200 300 200 {lab=vss}
N 300 200 480 200 {lab=vss}
C {iopin.sym} -240 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -240 0 0 0 {name=p3 lab=ref}
C {opin.sym} 560 60 0 0 {name=p4 lab=nbias}
C {pfet.sym} 0 -100 0 0 {name=NSa model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
T {charges Cb to vdd while ref is low,
8 fins settle it well inside the half period at ss} -260 -170 0 0 0.15 0.15 {}
C {nfet.sym} 0 0 0 0 {name=NSb model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vss}
T {dumps Cb into the diode while ref is high} -260 30 0 0 0.15 0.15 {}
C {capa.sym} 100 110 0 0 {name=Cb value=\{195f*cscale\} m=1}
T {a capacitor of the band bank's kind, so that
Cb x vdd x fref (about 30 uA) follows the ring's load} 40 -120 0 0 0.15 0.15 {}
C {nfet.sym} 180 100 0 0 {name=NN0 model=nmos_slvt l=40n nfin=64}
C {lab_pin.sym} 200 100 0 1 {name=l3 lab=vss}
T {deep weak inversion holds the diode near 0.18 V,
lower when hot, so Cb sees nearly all of vdd} 130 230 0 0 0.15 0.15 {}
C {capa.sym} 300 110 0 0 {name=Craw value=\{4p*cscale\} m=1}
C {res.sym} 400 60 1 0 {name=Rf value=\{2.5k*rscale\} m=1}
C {capa.sym} 480 110 0 0 {name=Cnb value=\{130p*cscale\} m=1}
T {Craw and the Rf-Cnb filter hold the mirror gate to under
0.1 mV of ripple at 250 MHz. Rf is kept at 2.5 kohm because the
mirrors carry its thermal noise into the rail; with the diode's
own resistance in series, 130 pF keeps the corner near 300 kHz
and the settling from power-up near 4.6 us at ss} 280 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 -50 0 1 {name=l4 lab=cb}
C {lab_pin.sym} 300 60 0 1 {name=l5 lab=nraw}
