v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {odd taps fall on both lines, so each reaches a rising-edge flop through its own inverter} 200 -720 0 0 0.35 0.35 {}
T {the start inverter drives the four clk gates of the flop and the stop inverter its two d gates,
and each presents about the gate area of an even tap's flop to its line
the stop inverter is a little wider than that ratio, which centres the odd thresholds
between their neighbours at tt and within 1 ps at the cold corners} 200 -660 0 0 0.3 0.3 {}
T {wire, 2 um to the flop} 960 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -500 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -470 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -440 0 0 {name=port3 lab=s}
C {devices/ipin.sym} 80 -410 0 0 {name=port4 lab=t}
C {devices/opin.sym} 60 -380 0 0 {name=port5 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=sn W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l5 lab=s}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l6 lab=sr}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=sp W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd="'0.14/1.68'" nrs="'0.14/1.68'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l1 lab=s}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l4 lab=sr}
C {sky130_fd_pr/nfet_01v8.sym} 540 -320 0 0 {name=tn W=0.55 L=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd="'0.14/0.55'" nrs="'0.14/0.55'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l13 lab=t}
C {devices/lab_pin.sym} 560 -350 0 1 {name=l14 lab=tr}
C {devices/lab_pin.sym} 560 -320 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 560 -290 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 -440 0 0 {name=tp W=1.1 L=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd="'0.14/1.1'" nrs="'0.14/1.1'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -440 0 0 {name=l9 lab=t}
C {devices/lab_pin.sym} 560 -470 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 560 -440 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 560 -410 0 1 {name=l12 lab=tr}
C {tdc_flop.sym} 800 -380 0 0 {name=xflop}
C {devices/lab_pin.sym} 800 -440 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 800 -320 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 740 -390 0 0 {name=l19 lab=tr}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l20 lab=sr}
C {devices/lab_pin.sym} 860 -380 0 1 {name=l21 lab=q}
C {devices/capa.sym} 1000 -440 0 0 {name=csr m=1 value=0.4f}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l22 lab=sr}
C {devices/lab_pin.sym} 1000 -410 0 0 {name=l23 lab=vss}
C {devices/capa.sym} 1100 -440 0 0 {name=ctr m=1 value=0.4f}
C {devices/lab_pin.sym} 1100 -470 0 0 {name=l24 lab=tr}
C {devices/lab_pin.sym} 1100 -410 0 0 {name=l25 lab=vss}
