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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 -20 -80 -20 -60 {}
L 7 -20 60 -20 80 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 0 -60 0 {}
L 7 -80 40 -60 40 {}
L 7 60 -20 80 -20 {}
L 7 60 20 80 20 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vbp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=c[0:6] dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=f[0:63] dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=inout}
T {vdd} -15 -58 0 0 0.2 0.2 {}
T {vss} -15 46 0 0 0.2 0.2 {}
T {vbp} -55 -47 0 0 0.2 0.2 {}
T {c[0:6]} -55 -7 0 0 0.2 0.2 {}
T {f[0:63]} -55 33 0 0 0.2 0.2 {}
T {outp} 55 -27 0 1 0.2 0.2 {}
T {outn} 55 13 0 1 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
