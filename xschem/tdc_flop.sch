v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc flop, q high when d is still low at the rising edge of clk
it does not regenerate, so an edge pair within about 2 ps of a tap threshold
can leave q between the rails} 200 -760 0 0 0.35 0.35 {}
T {q is driven only while clk is high and floats
on its wire load until the next rising edge} 960 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -560 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -530 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -500 0 0 {name=port3 lab=d}
C {devices/ipin.sym} 80 -470 0 0 {name=port4 lab=clk}
C {devices/opin.sym} 60 -440 0 0 {name=port5 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=p1 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l4 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=p2 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l6 lab=n1}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l8 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=n1 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l9 lab=d}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l10 lab=x}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -500 0 0 {name=p3 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l13 lab=clk}
C {devices/lab_pin.sym} 660 -530 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 660 -500 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 660 -470 0 1 {name=l16 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 640 -380 0 0 {name=n2 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 660 -410 0 1 {name=l18 lab=y}
C {devices/lab_pin.sym} 660 -380 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 660 -350 0 1 {name=l20 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 640 -260 0 0 {name=n3 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l21 lab=clk}
C {devices/lab_pin.sym} 660 -290 0 1 {name=l22 lab=n2}
C {devices/lab_pin.sym} 660 -260 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 -500 0 0 {name=p4 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -500 0 0 {name=l25 lab=y}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1000 -500 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1000 -470 0 1 {name=l28 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 980 -380 0 0 {name=n4 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 1000 -410 0 1 {name=l30 lab=q}
C {devices/lab_pin.sym} 1000 -380 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1000 -350 0 1 {name=l32 lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 980 -260 0 0 {name=n5 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -260 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} 1000 -290 0 1 {name=l34 lab=n3}
C {devices/lab_pin.sym} 1000 -260 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l36 lab=vss}
