v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=2 wp=2"}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 0 -20 {}
L 4 -20 20 0 20 {}
A 4 0 0 20 270 180 {}
A 4 25 0 5 180 360 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
T {@name} 8 -38 0 0 0.2 0.2 {}
T {@wp / @wn} 8 24 0 0 0.15 0.15 {}
T {a} -36 -22 0 0 0.12 0.12 {}
T {b} -36 -2 0 0 0.12 0.12 {}
