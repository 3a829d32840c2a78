v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 0 {}
L 4 30 0 -30 30 {}
L 4 -30 30 -30 -30 {}
L 7 0 -40 0 -15 {}
L 7 0 15 0 40 {}
L 7 -50 0 -30 0 {}
L 7 30 0 50 0 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -52.5 -2.5 -47.5 2.5 {name=in dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=out dir=out}
T {in} -25 -5 0 0 0.15 0.15 {}
T {@name} 35 -40 0 0 0.2 0.2 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
