v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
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
L 7 -70 -10 -50 -10 {}
L 7 -70 10 -50 10 {}
L 7 50 0 70 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -72.5 -12.5 -67.5 -7.5 {name=clk dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=restart dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=hold dir=out}
T {vdd} 5 -38 0 0 0.2 0.2 {}
T {vss} 5 26 0 0 0.2 0.2 {}
T {clk} -45 -17 0 0 0.2 0.2 {}
T {restart} -45 3 0 0 0.2 0.2 {}
T {hold} 45 -7 0 1 0.2 0.2 {}
T {@name} 55 -55 0 0 0.2 0.2 {}
T {@symname} -50 45 0 0 0.2 0.2 {}
