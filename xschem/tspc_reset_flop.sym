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
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -40 -28 -30 -20 {}
L 4 -30 -20 -40 -12 {}
L 4 40 0 60 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=clk dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=reset dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=reset_b dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=qb dir=out}
T {@name} 45 -75 0 0 0.2 0.2 {}
T {TSPC} -14 -55 0 0 0.15 0.15 {}
T {d = 1} -14 -40 0 0 0.12 0.12 {}
T {clk} -26 -26 0 0 0.12 0.12 {}
T {reset_b} -36 14 0 0 0.12 0.12 {}
T {reset} -36 34 0 0 0.12 0.12 {}
T {qb} 24 -6 0 0 0.12 0.12 {}
