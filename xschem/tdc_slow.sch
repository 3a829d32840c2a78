v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line stage as tdc_fast with a gate load} 200 -560 0 0 0.35 0.35 {}
T {gate load sets the step,
1.6 um gives 6.3 ps at tt} 520 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -460 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -430 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -400 0 0 {name=port3 lab=a}
C {devices/opin.sym} 60 -370 0 0 {name=port4 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=n W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l6 lab=y}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=p W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l4 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 560 -380 0 0 {name=load W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd="'0.14/1.6'" nrs="'0.14/1.6'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -380 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 580 -410 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 580 -380 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 580 -350 0 1 {name=l12 lab=vss}
