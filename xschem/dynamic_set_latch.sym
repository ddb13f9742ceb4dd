v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -20 -30 20 -30 {}
L 4 20 -30 20 30 {}
L 4 20 30 -20 30 {}
L 4 -20 30 -20 -30 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 20 0 40 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -42.5 -12.5 -37.5 -7.5 {name=set dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=clear_b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=qb dir=out}
T {@name} 8 -48 0 0 0.2 0.2 {}
T {S} -16 -17 0 0 0.12 0.12 {}
T {Rb} -16 3 0 0 0.12 0.12 {}
T {qb} 4 -7 0 0 0.12 0.12 {}
