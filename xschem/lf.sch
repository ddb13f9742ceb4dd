v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p1 lab=in}
C {iopin.sym} -200 80 0 0 {name=p2 lab=out}
C {res.sym} 0 0 0 0 {name=R1 value=\{27k*rscale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=zero}
T {zero at 0.08 of the bandwidth} -40 45 0 0 0.15 0.15 {}
C {capa.sym} 300 0 0 0 {name=C1 value=\{50p*cscale\} m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l2 lab=zero}
C {lab_pin.sym} 300 30 0 0 {name=l3 lab=vss}
T {C1/C2 about 80} 260 45 0 0 0.15 0.15 {}
C {capa.sym} 600 0 0 0 {name=C2 value=\{0.58p*cscale\} m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l4 lab=in}
C {lab_pin.sym} 600 30 0 0 {name=l5 lab=vss}
T {0.6 pF with the pump, ladder and amplifier inputs} 560 45 0 0 0.15 0.15 {}
C {res.sym} 900 0 0 0 {name=R3 value=\{80k*rscale\} m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l6 lab=in}
C {lab_pin.sym} 900 30 0 0 {name=l7 lab=out}
T {third pole near 10 MHz} 860 45 0 0 0.15 0.15 {}
C {capa.sym} 1200 0 0 0 {name=C3 value=\{0.18p*cscale\} m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l8 lab=out}
C {lab_pin.sym} 1200 30 0 0 {name=l9 lab=vss}
T {0.2 pF with the oscillator input} 1160 45 0 0 0.15 0.15 {}
