v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter, small so the pad edge
is not slowed further} 220 -560 0 0 0.3 0.3 {}
T {driver for the tdc start line
and the logic clock} 560 -560 0 0 0.3 0.3 {}
T {wiring, 50 um from the pad
and 10 um inside} 880 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -460 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -430 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -400 0 0 {name=port3 lab=ref_in}
C {devices/opin.sym} 60 -370 0 0 {name=port4 lab=ref_clk}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=p1 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l1 lab=ref_in}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l4 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=n1 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l5 lab=ref_in}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l6 lab=mid}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 -440 0 0 {name=p2 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -440 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 640 -470 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 640 -440 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 640 -410 0 1 {name=l12 lab=ref_clk}
C {sky130_fd_pr/nfet_01v8.sym} 620 -320 0 0 {name=n2 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 640 -350 0 1 {name=l14 lab=ref_clk}
C {devices/lab_pin.sym} 640 -320 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l16 lab=vss}
C {devices/capa.sym} 920 -420 0 0 {name=Cin m=1 value=10f}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l17 lab=ref_in}
C {devices/lab_pin.sym} 920 -390 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 1040 -420 0 0 {name=Cmid m=1 value=2f}
C {devices/lab_pin.sym} 1040 -450 0 0 {name=l19 lab=mid}
C {devices/lab_pin.sym} 1040 -390 0 0 {name=l20 lab=vss}
