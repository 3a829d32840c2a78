v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 20 0 {}
L 4 20 0 -20 20 {}
L 4 -20 20 -20 -20 {}
L 4 -10 -10 -10 10 {}
L 7 0 -40 0 -10 {}
L 7 0 10 0 40 {}
L 7 -40 0 -20 0 {}
L 7 20 0 40 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
T {@name} -5 -38 0 1 0.2 0.2 {}
T {@symname} -20 25 0 0 0.2 0.2 {}
