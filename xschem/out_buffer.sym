v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
L 7 -90 -20 -70 -20 {}
L 7 -90 0 -70 0 {}
L 7 -90 40 -70 40 {}
L 7 70 -20 90 -20 {}
L 7 70 0 90 0 {}
L 7 70 40 90 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -92.5 37.5 -87.5 42.5 {name=vbn dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=inp dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=inn dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=clk_out_p dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=clk_out_n dir=out}
B 5 87.5 37.5 92.5 42.5 {name=fb_out dir=out}
T {vdd} 5 -58 0 0 0.2 0.2 {}
T {vss} 5 46 0 0 0.2 0.2 {}
T {inp} -65 -27 0 0 0.2 0.2 {}
T {inn} -65 -7 0 0 0.2 0.2 {}
T {vbn} -65 33 0 0 0.2 0.2 {}
T {clk_out_p} 65 -27 0 1 0.2 0.2 {}
T {clk_out_n} 65 -7 0 1 0.2 0.2 {}
T {fb_out} 65 33 0 1 0.2 0.2 {}
T {cml to cmos} -40 -50 0 0 0.25 0.25 {}
T {@name} 75 -75 0 0 0.2 0.2 {}
T {@symname} -70 65 0 0 0.2 0.2 {}
