v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -200 -260 0 0 0.4 0.4 {}
N -200 -160 300 -160 {lab=in}
N 0 -100 0 0 {lab=zero}
N 150 -160 150 0 {lab=in}
N 300 -100 550 -100 {lab=out}
N 450 -100 450 0 {lab=out}
N -200 60 450 60 {lab=vss}
C {iopin.sym} -200 60 2 0 {name=p0 lab=vss}
C {iopin.sym} -200 -160 2 0 {name=p1 lab=in}
C {iopin.sym} 550 -100 0 0 {name=p2 lab=out}
C {res.sym} 0 -130 0 0 {name=R1 value=\{27k*rscale\} m=1}
T {zero at 0.08 of the bandwidth} 20 -150 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 -50 0 0 {name=l1 lab=zero}
C {capa.sym} 0 30 0 0 {name=C1 value=\{50p*cscale\} m=1}
T {C1/C2 about 80} 20 10 0 0 0.15 0.15 {}
C {capa.sym} 150 30 0 0 {name=C2 value=\{0.58p*cscale\} m=1}
T {0.6 pF with the pump, ladder and amplifier inputs} 170 -30 0 0 0.15 0.15 {}
C {res.sym} 300 -130 0 0 {name=R3 value=\{80k*rscale\} m=1}
T {third pole near 10 MHz} 320 -150 0 0 0.15 0.15 {}
C {capa.sym} 450 30 0 0 {name=C3 value=\{0.18p*cscale\} m=1}
T {0.2 pF with the oscillator input} 470 10 0 0 0.15 0.15 {}
