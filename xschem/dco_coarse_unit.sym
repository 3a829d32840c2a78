v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 7 -20 -50 -20 -30 {}
L 7 20 -50 20 -30 {}
L 7 -20 30 -20 50 {}
L 7 20 30 20 50 {}
L 4 -30 -5 -10 -5 {}
L 4 -30 5 -10 5 {}
L 4 10 -5 30 -5 {}
L 4 10 5 30 5 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=outp dir=inout}
B 5 17.5 -52.5 22.5 -47.5 {name=outn dir=inout}
B 5 -22.5 47.5 -17.5 52.5 {name=xp dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=xn dir=inout}
T {outp} -28 -28 0 0 0.15 0.15 {}
T {outn} 28 -28 0 1 0.15 0.15 {}
T {xp} -28 18 0 0 0.15 0.15 {}
T {xn} 28 18 0 1 0.15 0.15 {}
T {@name} 35 -45 0 0 0.2 0.2 {}
T {@symname} -30 55 0 0 0.2 0.2 {}
