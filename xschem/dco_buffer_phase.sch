v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One phase of the DCO buffer. The tank node is AC coupled onto a
self-biased inverter, and a wide inverter drives the ILFD injection
switch gate and the tap from it.} 60 -700 0 0 0.3 0.3 {}
T {ac coupling and self-biased inverter} 200 -560 0 0 0.25 0.25 {}
T {driver for the injection gate and the tap.
It drives the 64 um switch gates, which need
sharp edges at slow to lock.} 720 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -500 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -470 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -440 0 0 {name=port3 lab=in}
C {devices/opin.sym} 60 -410 0 0 {name=port4 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -440 0 0 {name=couple model=cap_mim_m3_1 W=6.85 L=6.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -470 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 240 -410 0 1 {name=l2 lab=a}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 -440 2 0 {name=bias L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -470 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 360 -410 0 1 {name=l4 lab=b}
C {devices/lab_pin.sym} 380 -440 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 -340 0 0 {name=n1 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14/3'" nrs="'0.14/3'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -340 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 540 -340 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 540 -310 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -460 0 0 {name=p1 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd="'0.14/6'" nrs="'0.14/6'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -460 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 540 -490 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 540 -460 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l9 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 760 -340 0 0 {name=n2 W=12 L=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6 nrd="'0.14/12'" nrs="'0.14/12'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -340 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 780 -370 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 780 -340 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 780 -310 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 -460 0 0 {name=p2 W=24 L=0.15 nf=4 ad=6.96 as=6.96 pd=48.6 ps=48.6 nrd="'0.14/24'" nrs="'0.14/24'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -460 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 780 -490 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 780 -460 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 780 -430 0 1 {name=l17 lab=out}
