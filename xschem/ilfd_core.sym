v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
L 4 120 80 140 80 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vbn dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=injp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=injn dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=on0 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=on1 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=on2 dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=outp dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=outn dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=second dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=sink dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=amp dir=inout}
T {@name} -120 -185 0 0 0.25 0.25 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {vdd} 5 -135 0 0 0.2 0.2 {layer=7}
T {vss} 5 115 0 0 0.2 0.2 {layer=7}
T {vbn} -115 -110 0 0 0.2 0.2 {layer=7}
T {injp} -115 -70 0 0 0.2 0.2 {layer=7}
T {injn} -115 -30 0 0 0.2 0.2 {layer=7}
T {on0} -115 10 0 0 0.2 0.2 {layer=7}
T {on1} -115 50 0 0 0.2 0.2 {layer=7}
T {on2} -115 90 0 0 0.2 0.2 {layer=7}
T {outp} 115 -90 0 1 0.2 0.2 {layer=7}
T {outn} 115 -50 0 1 0.2 0.2 {layer=7}
T {second} 115 -10 0 1 0.2 0.2 {layer=7}
T {sink} 115 30 0 1 0.2 0.2 {layer=7}
T {amp} 115 70 0 1 0.2 0.2 {layer=7}
