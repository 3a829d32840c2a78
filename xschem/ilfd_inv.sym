v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
L 4 25 0 40 0 {}
L 4 0 -30 0 -8.5 {}
L 4 0 8.5 0 30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdd dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
A 4 20 0 5 180 360 {}
T {@name} 10 -27.5 0 0 0.2 0.2 {}
T {@symname} 10 12.5 0 0 0.15 0.15 {}
T {in} -37.5 -12.5 0 0 0.15 0.15 {layer=7}
T {out} 37.5 -12.5 0 1 0.15 0.15 {layer=7}
