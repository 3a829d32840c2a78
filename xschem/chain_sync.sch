v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flops run on the falling clk edge, so hold changes
in the low phase, clear of the evaluate edge of tspc_div2} 200 -640 0 0 0.3 0.3 {}
T {five flops, the first two against metastability,
the rest set the restart latency near one reference period} 560 -560 0 0 0.3 0.3 {}
T {hold is restart delayed,
the odd count of flops inverts it once more} 1000 -640 0 0 0.3 0.3 {}
T {wiring, 5 um a net and 30 um of clkb} 1300 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -460 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -430 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -400 0 0 {name=port3 lab=clk}
C {devices/ipin.sym} 80 -370 0 0 {name=port4 lab=restart}
C {devices/opin.sym} 60 -340 0 0 {name=port5 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=p1 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14/3'" nrs="'0.14/3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l4 lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=n1 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14/1.5'" nrs="'0.14/1.5'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l6 lab=clkb}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l8 lab=vss}
C {tspc_div2_flop.sym} 700 -380 0 0 {name=x[1:5]}
C {devices/lab_pin.sym} 700 -440 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 630 -400 0 0 {name=l11 lab=restart,hold1,hold2,hold3,hold4}
C {devices/lab_pin.sym} 630 -380 0 0 {name=l12 lab=clkb}
C {devices/lab_pin.sym} 630 -360 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 770 -380 0 1 {name=l14 lab=hold1,hold2,hold3,hold4,hold_b}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -440 0 0 {name=p2 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -440 0 0 {name=l15 lab=hold_b}
C {devices/lab_pin.sym} 1080 -470 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1080 -440 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1080 -410 0 1 {name=l18 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -320 0 0 {name=n2 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.14/0.5'" nrs="'0.14/0.5'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -320 0 0 {name=l19 lab=hold_b}
C {devices/lab_pin.sym} 1080 -350 0 1 {name=l20 lab=hold}
C {devices/lab_pin.sym} 1080 -320 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1080 -290 0 1 {name=l22 lab=vss}
C {devices/capa.sym} 1340 -420 0 0 {name=Cclkb m=1 value=6f}
C {devices/lab_pin.sym} 1340 -450 0 0 {name=l23 lab=clkb}
C {devices/lab_pin.sym} 1340 -390 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 1700 -420 0 0 {name=Chold[1:5] m=1 value=1f}
C {devices/lab_pin.sym} 1700 -450 0 0 {name=l25 lab=hold1,hold2,hold3,hold4,hold_b}
C {devices/lab_pin.sym} 1700 -390 0 0 {name=l26 lab=vss}
