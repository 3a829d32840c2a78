v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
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
L 7 -60 -10 -40 -10 {}
L 7 -60 10 -40 10 {}
L 7 40 0 60 0 {}
L 4 -40 5 -30 10 {}
L 4 -30 10 -40 15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=d dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=clk dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=q dir=out}
T {vdd} 5 -38 0 0 0.2 0.2 {}
T {vss} 5 26 0 0 0.2 0.2 {}
T {d} -35 -17 0 0 0.2 0.2 {}
T {clk} -25 3 0 0 0.2 0.2 {}
T {q} 35 -7 0 1 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
