v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 0 {}
L 4 40 0 -40 30 {}
L 4 -40 30 -40 -30 {}
L 7 0 -60 0 -15 {}
L 7 0 15 0 60 {}
L 7 -60 0 -40 0 {}
L 7 40 0 60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=ref_in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=ref_clk dir=out}
T {vdd} 5 -45 0 0 0.2 0.2 {}
T {vss} 5 33 0 0 0.2 0.2 {}
T {ref_in} -60 -20 0 0 0.2 0.2 {}
T {ref_clk} 60 -20 0 1 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
