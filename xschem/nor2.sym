v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=2 wp=2"}
V {}
S {}
E {}
A 4 -40 0 28.28 315 90 {}
A 4 -10 -30 50 270 66.87 {}
A 4 -10 30 50 23.13 66.87 {}
A 4 15 0 5 180 360 {}
L 4 -40 -10 -16 -10 {}
L 4 -40 10 -16 10 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -16 {}
L 4 0 16 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
T {@name} 8 -38 0 0 0.2 0.2 {}
T {@wp / @wn} 8 24 0 0 0.15 0.15 {}
T {a} -36 -22 0 0 0.12 0.12 {}
T {b} -36 -2 0 0 0.12 0.12 {}
