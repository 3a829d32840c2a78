v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One unit of the fine thermometer bank. An NMOS varactor on each tank
node, coupled through a small series MIM so that one unit moves the DCO
by about 120 kHz. ctl low inverts the varactor (more capacitance, lower
frequency), and ctl high depletes it.} 60 -700 0 0 0.3 0.3 {}
T {series mim of 9.2 fF brings the
varactor step down to about 120 kHz} 200 -560 0 0 0.25 0.25 {}
T {nmos varactor, inverted with ctl low
and depleted with ctl high} 460 -560 0 0 0.25 0.25 {}
T {gate bias to vdd through 148 kohm of poly,
which has no junction to rectify the swing,
settles in 2.1 ns and costs the tank little} 740 -560 0 0 0.25 0.25 {}
T {wiring, 5 um a gate net} 1060 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -500 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -470 0 0 {name=port2 lab=vss}
C {devices/iopin.sym} 60 -440 0 0 {name=port3 lab=outp}
C {devices/iopin.sym} 60 -410 0 0 {name=port4 lab=outn}
C {devices/ipin.sym} 80 -380 0 0 {name=port5 lab=ctl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -460 0 0 {name=csp model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -490 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 240 -430 0 1 {name=l2 lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -340 0 0 {name=csn model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -370 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 240 -310 0 1 {name=l4 lab=an}
C {sky130_fd_pr/nfet_01v8.sym} 520 -460 0 0 {name=mvp W=0.42 L=0.265 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -460 0 0 {name=l5 lab=ap}
C {devices/lab_pin.sym} 540 -490 0 1 {name=l6 lab=ctl}
C {devices/lab_pin.sym} 540 -460 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l8 lab=ctl}
C {sky130_fd_pr/nfet_01v8.sym} 520 -340 0 0 {name=mvn W=0.42 L=0.265 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -340 0 0 {name=l9 lab=an}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l10 lab=ctl}
C {devices/lab_pin.sym} 540 -340 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 -310 0 1 {name=l12 lab=ctl}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -460 2 0 {name=rbp L=148 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -490 0 1 {name=l13 lab=ap}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 820 -460 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -340 2 0 {name=rbn L=148 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l16 lab=an}
C {devices/lab_pin.sym} 800 -310 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l18 lab=vss}
C {devices/capa.sym} 1080 -460 0 0 {name=Cwap m=1 value=1f}
C {devices/lab_pin.sym} 1080 -490 0 1 {name=l19 lab=ap}
C {devices/lab_pin.sym} 1080 -430 0 1 {name=l20 lab=vss}
C {devices/capa.sym} 1080 -340 0 0 {name=Cwan m=1 value=1f}
C {devices/lab_pin.sym} 1080 -370 0 1 {name=l21 lab=an}
C {devices/lab_pin.sym} 1080 -310 0 1 {name=l22 lab=vss}
