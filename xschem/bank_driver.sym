v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -30 -30 30 0 {}
L 4 30 0 -30 30 {}
L 4 -30 30 -30 -30 {}
L 7 -50 0 -30 0 {}
L 7 30 0 50 0 {}
L 7 0 -35 0 -15 {}
L 7 0 15 0 35 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=in dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=out dir=out}
B 5 -2.5 -37.5 2.5 -32.5 {name=vdd dir=inout}
B 5 -2.5 32.5 2.5 37.5 {name=vss dir=inout}
T {in} -25 -5 0 0 0.15 0.15 {}
T {out} 35 -15 0 0 0.15 0.15 {}
T {@name} 35 -40 0 0 0.2 0.2 {}
T {@symname} -30 40 0 0 0.2 0.2 {}
