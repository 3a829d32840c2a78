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
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
L 7 -60 -20 -40 -20 {}
L 7 -60 20 -40 20 {}
L 7 40 -20 60 -20 {}
L 7 40 20 60 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=bufp dir=out}
B 5 57.5 17.5 62.5 22.5 {name=bufn dir=out}
T {vdd} 5 -38 0 0 0.2 0.2 {}
T {vss} 5 26 0 0 0.2 0.2 {}
T {inp} -35 -27 0 0 0.2 0.2 {}
T {inn} -35 13 0 0 0.2 0.2 {}
T {bufp} 35 -27 0 1 0.2 0.2 {}
T {bufn} 35 13 0 1 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
