v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=2 wp=2"}
V {}
S {}
E {}
L 4 -20 -15 -20 15 {}
L 4 -20 -15 20 15 {}
L 4 -20 15 20 -15 {}
L 4 20 -15 20 15 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -22 {}
L 4 0 22 0 40 {}
A 4 0 -26 4 0 360 {}
L 4 -30 -40 -30 -50 {}
L 4 30 -40 30 -50 {}
B 5 -32.5 -52.5 -27.5 -47.5 {name=vdd dir=inout}
B 5 27.5 -52.5 32.5 -47.5 {name=vss dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=en dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=enb dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
T {@name} 8 -36 0 0 0.2 0.2 {}
T {@wp / @wn} 8 22 0 0 0.15 0.15 {}
