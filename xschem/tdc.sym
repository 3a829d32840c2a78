v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 6 60 -20 80 -20 {}
L 7 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ref dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=fb dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q0,q1,q2,q3,q4,q5,q6,q7,q8,q9,q10,q11,q12,q13,q14,q15 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=sign dir=out}
T {vdd} 5 -58 0 0 0.2 0.2 {}
T {vss} 5 46 0 0 0.2 0.2 {}
T {ref} -55 -27 0 0 0.2 0.2 {}
T {fb} -55 13 0 0 0.2 0.2 {}
T {q0..q15} 55 -27 0 1 0.2 0.2 {}
T {sign} 55 13 0 1 0.2 0.2 {}
T {vernier} -30 -40 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
