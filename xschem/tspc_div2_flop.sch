v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharged p stage, wide because it must settle
in one low phase at 3.3 GHz slow-cold} 200 -740 0 0 0.3 0.3 {}
T {evaluate stage
rst discharges b in the high phase, so the reset
is synchronous and sets qb high} 600 -660 0 0 0.3 0.3 {}
T {output latch} 1000 -660 0 0 0.3 0.3 {}
T {wiring, 5 um a net} 1300 -660 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -560 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -530 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -500 0 0 {name=port3 lab=clk}
C {devices/ipin.sym} 80 -470 0 0 {name=port4 lab=d}
C {devices/ipin.sym} 80 -440 0 0 {name=port5 lab=rst}
C {devices/opin.sym} 60 -410 0 0 {name=port6 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=p1 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l4 lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=p2 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l6 lab=s1}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l8 lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=n1 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l9 lab=d}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l10 lab=a}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=p3 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14/1.5'" nrs="'0.14/1.5'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l13 lab=clk}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l16 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 700 -380 0 0 {name=n2 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l18 lab=b}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l20 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 860 -380 0 0 {name=n3 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -380 0 0 {name=l21 lab=rst}
C {devices/lab_pin.sym} 880 -410 0 1 {name=l22 lab=b}
C {devices/lab_pin.sym} 880 -380 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 880 -350 0 1 {name=l24 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 700 -260 0 0 {name=n4 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l25 lab=clk}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l26 lab=s2}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=p5 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14/1.5'" nrs="'0.14/1.5'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l32 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -380 0 0 {name=n5 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -380 0 0 {name=l33 lab=b}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l34 lab=qb}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l36 lab=s3}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -260 0 0 {name=n6 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -260 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 1120 -290 0 1 {name=l38 lab=s3}
C {devices/lab_pin.sym} 1120 -260 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l40 lab=vss}
C {devices/capa.sym} 1340 -500 0 0 {name=Ca m=1 value=1f}
C {devices/lab_pin.sym} 1340 -530 0 0 {name=l41 lab=a}
C {devices/lab_pin.sym} 1340 -470 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 1440 -500 0 0 {name=Cb m=1 value=1f}
C {devices/lab_pin.sym} 1440 -530 0 0 {name=l43 lab=b}
C {devices/lab_pin.sym} 1440 -470 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 1540 -500 0 0 {name=Cqb m=1 value=1f}
C {devices/lab_pin.sym} 1540 -530 0 0 {name=l45 lab=qb}
C {devices/lab_pin.sym} 1540 -470 0 0 {name=l46 lab=vss}
