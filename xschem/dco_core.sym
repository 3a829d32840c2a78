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
L 7 -20 -60 -20 -40 {}
L 7 -20 40 -20 60 {}
L 7 -70 0 -50 0 {}
L 7 50 -20 70 -20 {}
L 7 50 20 70 20 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
B 5 -72.5 -2.5 -67.5 2.5 {name=vbp dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=outp dir=inout}
B 5 67.5 17.5 72.5 22.5 {name=outn dir=inout}
T {vdd} -15 -38 0 0 0.2 0.2 {}
T {vss} -15 26 0 0 0.2 0.2 {}
T {vbp} -45 -7 0 0 0.2 0.2 {}
T {outp} 45 -27 0 1 0.2 0.2 {}
T {outn} 45 13 0 1 0.2 0.2 {}
T {@name} 55 -55 0 0 0.2 0.2 {}
T {@symname} -50 45 0 0 0.2 0.2 {}
