v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=ab dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=b dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {a & b} -14 22 0 0 0.15 0.15 {}
T {a} -36 -26 0 0 0.12 0.12 {}
T {b} -36 -6 0 0 0.12 0.12 {}
T {ab} -36 14 0 0 0.12 0.12 {}
T {y} 28 -6 0 0 0.12 0.12 {}
