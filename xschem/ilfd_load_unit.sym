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
L 4 0 -50 0 -30 {}
L 4 -40 30 -40 50 {}
L 4 0 30 0 50 {}
L 4 40 30 40 50 {}
L 4 0 -30 0 -20 {}
L 4 -12.5 -20 12.5 -20 {}
L 4 -12.5 -12.5 12.5 -12.5 {}
L 4 0 -12.5 0 -2.5 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=top dir=inout}
B 5 -42.5 47.5 -37.5 52.5 {name=on dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=off dir=in}
B 5 37.5 47.5 42.5 52.5 {name=vss dir=inout}
T {@name} 10 -50 0 0 0.2 0.2 {}
T {@symname} -45 0 0 0 0.15 0.15 {}
T {top} 5 -42.5 0 0 0.15 0.15 {layer=7}
T {on} -37.5 15 0 0 0.15 0.15 {layer=7}
T {off} 2.5 15 0 0 0.15 0.15 {layer=7}
T {vss} 37.5 15 0 1 0.15 0.15 {layer=7}
