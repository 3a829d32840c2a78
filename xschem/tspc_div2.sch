v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flop fed back from its own qb} 220 -500 0 0 0.3 0.3 {}
T {output inverter} 560 -500 0 0 0.3 0.3 {}
T {wiring, 5 um} 780 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -460 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -430 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -400 0 0 {name=port3 lab=clk}
C {devices/ipin.sym} 80 -370 0 0 {name=port4 lab=rst}
C {devices/opin.sym} 60 -340 0 0 {name=port5 lab=q}
C {tspc_div2_flop.sym} 320 -360 0 0 {name=x1}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 250 -380 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 250 -360 0 0 {name=l4 lab=clk}
C {devices/lab_pin.sym} 250 -340 0 0 {name=l5 lab=rst}
C {devices/lab_pin.sym} 390 -360 0 1 {name=l6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=p1 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14/1.5'" nrs="'0.14/1.5'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l10 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=n1 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l12 lab=q}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l14 lab=vss}
C {devices/capa.sym} 820 -400 0 0 {name=Cq m=1 value=1f}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l15 lab=q}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l16 lab=vss}
