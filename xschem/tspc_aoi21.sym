v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -40 32 -30 40 {}
L 4 -30 40 -40 48 {}
L 4 40 0 60 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=clk dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=b dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=c dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=rst dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=q dir=out}
T {@name} 45 -75 0 0 0.2 0.2 {}
T {TSPC} -14 -55 0 0 0.15 0.15 {}
T {q+ = !(ab+c)} -34 48 0 0 0.12 0.12 {}
T {c} -36 -46 0 0 0.12 0.12 {}
T {b} -36 -26 0 0 0.12 0.12 {}
T {a} -36 -6 0 0 0.12 0.12 {}
T {rst} -36 14 0 0 0.12 0.12 {}
T {q} 28 -6 0 0 0.12 0.12 {}
