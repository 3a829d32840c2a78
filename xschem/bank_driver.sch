v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two inverters between a logic output and one bank switch.
The input stage is a light load for the logic, and the
output stage gives about 0.4 ns edges into the 0.25 pF
gate of the largest coarse switch.} 60 -700 0 0 0.3 0.3 {}
T {input stage, a light load for the logic} 240 -560 0 0 0.25 0.25 {}
T {output stage, about 0.4 ns edges into the
0.25 pF gate of the largest coarse switch} 520 -560 0 0 0.25 0.25 {}
T {wiring, 5 um between the stages} 800 -560 0 0 0.25 0.25 {}
C {devices/ipin.sym} 80 -500 0 0 {name=port1 lab=in}
C {devices/opin.sym} 60 -470 0 0 {name=port2 lab=out}
C {devices/iopin.sym} 60 -440 0 0 {name=port3 lab=vdd}
C {devices/iopin.sym} 60 -410 0 0 {name=port4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=mn1 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l6 lab=mid}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -460 0 0 {name=mp1 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l4 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 580 -340 0 0 {name=mn2 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -340 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 600 -340 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 600 -310 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 -460 0 0 {name=mp2 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -460 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 600 -490 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 600 -460 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l12 lab=out}
C {devices/capa.sym} 840 -400 0 0 {name=Cmid m=1 value=1f}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l17 lab=mid}
C {devices/lab_pin.sym} 840 -370 0 1 {name=l18 lab=vss}
