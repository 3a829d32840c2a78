v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist sky130_fd_pr__ind_03_90"
template="name=L1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 0 0 20 0 {}
L 4 -20 0 -10 0 {}
A 4 0 -22.5 7.5 270 180 {}
A 4 0 -7.5 7.5 270 180 {}
A 4 0 7.5 7.5 270 180 {}
A 4 0 22.5 7.5 270 180 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=a dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=b dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=ct dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=sub dir=inout}
T {a} 5 -45 0 0 0.15 0.15 {}
T {b} 5 32 0 0 0.15 0.15 {}
T {ct} 12 -12 0 0 0.15 0.15 {}
T {sub} -22 -12 0 0 0.15 0.15 {}
T {@name} 15 -35 0 0 0.2 0.2 {}
T {ind_03_90} 15 15 0 0 0.2 0.2 {}
