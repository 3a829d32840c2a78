v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input stage of the tap. The DCO buffer's phase is AC coupled onto a
self-biased inverter, which restores a clock of reduced swing or skewed
duty, and a second inverter drives the first divide-by-2 stage.
Low-threshold devices keep gain at 3.3 GHz in the slow-cold corner.} 60 -700 0 0 0.3 0.3 {}
T {ac coupling and the bias resistor} 200 -540 0 0 0.25 0.25 {}
T {self-biased inverter, low threshold
for gain at 3.3 GHz slow-cold} 460 -540 0 0 0.25 0.25 {}
T {output inverter} 700 -540 0 0 0.25 0.25 {}
T {wiring, 5 um a net,
mim bottom plate on the input} 920 -540 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -500 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -470 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -440 0 0 {name=port3 lab=in}
C {devices/opin.sym} 60 -410 0 0 {name=port4 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -440 0 0 {name=c model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -470 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 240 -410 0 1 {name=l2 lab=a}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 -440 2 0 {name=r L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -470 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 360 -410 0 1 {name=l4 lab=b}
C {devices/lab_pin.sym} 380 -440 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -460 0 0 {name=p1 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -460 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 540 -490 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 540 -460 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l9 lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -340 0 0 {name=n1 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -340 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 540 -340 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 540 -310 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -460 0 0 {name=p2 W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd="'0.14/6'" nrs="'0.14/6'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -460 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 760 -490 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 760 -460 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 760 -430 0 1 {name=l17 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -340 0 0 {name=n2 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14/1.5'" nrs="'0.14/1.5'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -340 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 760 -370 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 760 -340 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 760 -310 0 1 {name=l21 lab=vss}
C {devices/capa.sym} 940 -400 0 0 {name=Cin m=1 value=10f}
C {devices/lab_pin.sym} 940 -430 0 1 {name=l22 lab=in}
C {devices/lab_pin.sym} 940 -370 0 1 {name=l23 lab=vss}
C {devices/capa.sym} 1020 -400 0 0 {name=Ca m=1 value=1f}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l24 lab=a}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l25 lab=vss}
C {devices/capa.sym} 1100 -400 0 0 {name=Cb m=1 value=1f}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l26 lab=b}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l27 lab=vss}
C {devices/capa.sym} 1180 -400 0 0 {name=Cout m=1 value=1f}
C {devices/lab_pin.sym} 1180 -430 0 1 {name=l28 lab=out}
C {devices/lab_pin.sym} 1180 -370 0 1 {name=l29 lab=vss}
