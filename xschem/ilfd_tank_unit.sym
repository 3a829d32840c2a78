v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -30 50 -30 {}
L 4 -50 30 50 30 {}
L 4 -50 -30 -50 30 {}
L 4 50 -30 50 30 {}
L 4 -70 0 -50 0 {}
L 4 50 0 70 0 {}
L 4 -40 30 -40 50 {}
L 4 0 30 0 50 {}
L 4 40 30 40 50 {}
L 4 -35 0 -7.5 0 {}
L 4 -7.5 -12.5 -7.5 12.5 {}
L 4 7.5 -12.5 7.5 12.5 {}
L 4 7.5 0 35 0 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=a dir=inout}
B 5 67.5 -2.5 72.5 2.5 {name=b dir=inout}
B 5 -42.5 47.5 -37.5 52.5 {name=on dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=off dir=in}
B 5 37.5 47.5 42.5 52.5 {name=vss dir=inout}
T {@name} -50 -50 0 0 0.2 0.2 {}
T {@symname} -45 -25 0 0 0.15 0.15 {}
T {a} -65 -12.5 0 0 0.15 0.15 {layer=7}
T {b} 65 -12.5 0 1 0.15 0.15 {layer=7}
T {on} -37.5 15 0 0 0.15 0.15 {layer=7}
T {off} 2.5 15 0 0 0.15 0.15 {layer=7}
T {vss} 37.5 15 0 1 0.15 0.15 {layer=7}
