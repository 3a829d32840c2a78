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
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
L 7 -70 -20 -50 -20 {}
L 7 -70 0 -50 0 {}
L 7 -70 20 -50 20 {}
L 7 50 0 70 0 {}
L 4 -50 -5 -40 0 {}
L 4 -40 0 -50 5 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -72.5 -2.5 -67.5 2.5 {name=clk dir=in}
B 5 -72.5 -22.5 -67.5 -17.5 {name=d dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=rst dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=qb dir=out}
T {vdd} 5 -38 0 0 0.2 0.2 {}
T {vss} 5 26 0 0 0.2 0.2 {}
T {d} -45 -27 0 0 0.2 0.2 {}
T {clk} -35 -7 0 0 0.2 0.2 {}
T {rst} -45 13 0 0 0.2 0.2 {}
T {qb} 45 -7 0 1 0.2 0.2 {}
T {@name} 55 -55 0 0 0.2 0.2 {}
T {@symname} -50 45 0 0 0.2 0.2 {}
