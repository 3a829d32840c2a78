v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {state u v w counts 100 110 010 011 101, with u' = nand(v, not w), v' = not w, w' = not u
rst forces 100 on the output nodes and not through the clock,
because in the chain the /2 holds this clock low during a reset
q = w first rises on the third clock edge after release} 40 -1160 0 0 0.35 0.35 {}
T {flop u, nand input stage} 260 -960 0 0 0.3 0.3 {}
T {flop v} 1060 -960 0 0 0.3 0.3 {}
T {flop w
keeper pw7 holds w up while bw discharges after a rising edge
that leaves w high, because q is the fb_clk edge} 1860 -960 0 0 0.3 0.3 {}
T {reset and output inverters
q drives the tdc stop line and the logic across the floorplan} 2660 -960 0 0 0.3 0.3 {}
T {wiring, 10 um a net} 3400 -960 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -800 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -770 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -740 0 0 {name=port3 lab=clk}
C {devices/ipin.sym} 80 -710 0 0 {name=port4 lab=rst}
C {devices/opin.sym} 60 -680 0 0 {name=port5 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=pu1 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l1 lab=v}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l4 lab=su}
C {sky130_fd_pr/pfet_01v8.sym} 300 -680 0 0 {name=pu2 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l5 lab=wb}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l8 lab=su}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=pu3 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l10 lab=su}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l12 lab=au}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=nu1 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l13 lab=v}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l14 lab=au}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l16 lab=tu}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=nu2 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l17 lab=wb}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l18 lab=tu}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 -800 0 0 {name=pu4 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -800 0 0 {name=l21 lab=clk}
C {devices/lab_pin.sym} 560 -830 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 560 -800 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 560 -770 0 1 {name=l24 lab=bu}
C {sky130_fd_pr/nfet_01v8.sym} 540 -680 0 0 {name=nu3 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -680 0 0 {name=l25 lab=au}
C {devices/lab_pin.sym} 560 -710 0 1 {name=l26 lab=bu}
C {devices/lab_pin.sym} 560 -680 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 560 -650 0 1 {name=l28 lab=su2}
C {sky130_fd_pr/nfet_01v8.sym} 540 -560 0 0 {name=nu4 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -560 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 560 -590 0 1 {name=l30 lab=su2}
C {devices/lab_pin.sym} 560 -560 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 560 -530 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -800 0 0 {name=pu5 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -800 0 0 {name=l33 lab=bu}
C {devices/lab_pin.sym} 800 -830 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 800 -800 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 800 -770 0 1 {name=l36 lab=u}
C {sky130_fd_pr/nfet_01v8.sym} 780 -680 0 0 {name=nu5 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -680 0 0 {name=l37 lab=bu}
C {devices/lab_pin.sym} 800 -710 0 1 {name=l38 lab=u}
C {devices/lab_pin.sym} 800 -680 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 800 -650 0 1 {name=l40 lab=su3}
C {sky130_fd_pr/nfet_01v8.sym} 780 -560 0 0 {name=nu6 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -560 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} 800 -590 0 1 {name=l42 lab=su3}
C {devices/lab_pin.sym} 800 -560 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 800 -530 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -440 0 0 {name=pu7 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14/1.5'" nrs="'0.14/1.5'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -440 0 0 {name=l45 lab=rstb}
C {devices/lab_pin.sym} 800 -470 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 800 -440 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 800 -410 0 1 {name=l48 lab=u}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=pv1 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l49 lab=w}
C {devices/lab_pin.sym} 1120 -830 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1120 -800 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l52 lab=sv}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -680 0 0 {name=pv2 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -680 0 0 {name=l53 lab=clk}
C {devices/lab_pin.sym} 1120 -710 0 1 {name=l54 lab=sv}
C {devices/lab_pin.sym} 1120 -680 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1120 -650 0 1 {name=l56 lab=av}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -560 0 0 {name=nv1 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l57 lab=w}
C {devices/lab_pin.sym} 1120 -590 0 1 {name=l58 lab=av}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -800 0 0 {name=pv3 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -800 0 0 {name=l61 lab=clk}
C {devices/lab_pin.sym} 1360 -830 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1360 -800 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1360 -770 0 1 {name=l64 lab=bv}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -680 0 0 {name=nv2 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -680 0 0 {name=l65 lab=av}
C {devices/lab_pin.sym} 1360 -710 0 1 {name=l66 lab=bv}
C {devices/lab_pin.sym} 1360 -680 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1360 -650 0 1 {name=l68 lab=sv2}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -560 0 0 {name=nv3 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -560 0 0 {name=l69 lab=clk}
C {devices/lab_pin.sym} 1360 -590 0 1 {name=l70 lab=sv2}
C {devices/lab_pin.sym} 1360 -560 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1360 -530 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -800 0 0 {name=pv4 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -800 0 0 {name=l73 lab=bv}
C {devices/lab_pin.sym} 1600 -830 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1600 -800 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1600 -770 0 1 {name=l76 lab=v}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -680 0 0 {name=nv4 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -680 0 0 {name=l77 lab=bv}
C {devices/lab_pin.sym} 1600 -710 0 1 {name=l78 lab=v}
C {devices/lab_pin.sym} 1600 -680 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1600 -650 0 1 {name=l80 lab=sv3}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -560 0 0 {name=nv5 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -560 0 0 {name=l81 lab=clk}
C {devices/lab_pin.sym} 1600 -590 0 1 {name=l82 lab=sv3}
C {devices/lab_pin.sym} 1600 -560 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1600 -530 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -440 0 0 {name=nv6 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -440 0 0 {name=l85 lab=rst}
C {devices/lab_pin.sym} 1600 -470 0 1 {name=l86 lab=v}
C {devices/lab_pin.sym} 1600 -440 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1600 -410 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -800 0 0 {name=pw1 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -800 0 0 {name=l89 lab=u}
C {devices/lab_pin.sym} 1920 -830 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1920 -800 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1920 -770 0 1 {name=l92 lab=sw}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -680 0 0 {name=pw2 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -680 0 0 {name=l93 lab=clk}
C {devices/lab_pin.sym} 1920 -710 0 1 {name=l94 lab=sw}
C {devices/lab_pin.sym} 1920 -680 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1920 -650 0 1 {name=l96 lab=aw}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -560 0 0 {name=nw1 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -560 0 0 {name=l97 lab=u}
C {devices/lab_pin.sym} 1920 -590 0 1 {name=l98 lab=aw}
C {devices/lab_pin.sym} 1920 -560 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -800 0 0 {name=pw3 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14/0.64'" nrs="'0.14/0.64'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -800 0 0 {name=l101 lab=clk}
C {devices/lab_pin.sym} 2160 -830 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 2160 -800 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2160 -770 0 1 {name=l104 lab=bw}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -680 0 0 {name=nw2 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -680 0 0 {name=l105 lab=aw}
C {devices/lab_pin.sym} 2160 -710 0 1 {name=l106 lab=bw}
C {devices/lab_pin.sym} 2160 -680 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2160 -650 0 1 {name=l108 lab=sw2}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -560 0 0 {name=nw3 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -560 0 0 {name=l109 lab=clk}
C {devices/lab_pin.sym} 2160 -590 0 1 {name=l110 lab=sw2}
C {devices/lab_pin.sym} 2160 -560 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2160 -530 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -800 0 0 {name=pw4 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -800 0 0 {name=l113 lab=bw}
C {devices/lab_pin.sym} 2400 -830 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 2400 -800 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2400 -770 0 1 {name=l116 lab=w}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -680 0 0 {name=nw4 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -680 0 0 {name=l117 lab=bw}
C {devices/lab_pin.sym} 2400 -710 0 1 {name=l118 lab=w}
C {devices/lab_pin.sym} 2400 -680 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2400 -650 0 1 {name=l120 lab=sw3}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -560 0 0 {name=nw5 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -560 0 0 {name=l121 lab=clk}
C {devices/lab_pin.sym} 2400 -590 0 1 {name=l122 lab=sw3}
C {devices/lab_pin.sym} 2400 -560 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2400 -530 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -440 0 0 {name=pw7 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -440 0 0 {name=l125 lab=wb}
C {devices/lab_pin.sym} 2400 -470 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2400 -440 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2400 -410 0 1 {name=l128 lab=w}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -320 0 0 {name=nw6 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -320 0 0 {name=l129 lab=rst}
C {devices/lab_pin.sym} 2400 -350 0 1 {name=l130 lab=w}
C {devices/lab_pin.sym} 2400 -320 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2400 -290 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -800 0 0 {name=pr W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l133 lab=rst}
C {devices/lab_pin.sym} 2720 -830 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 2720 -800 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2720 -770 0 1 {name=l136 lab=rstb}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -680 0 0 {name=nr W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -680 0 0 {name=l137 lab=rst}
C {devices/lab_pin.sym} 2720 -710 0 1 {name=l138 lab=rstb}
C {devices/lab_pin.sym} 2720 -680 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2720 -650 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -800 0 0 {name=pb W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -800 0 0 {name=l141 lab=w}
C {devices/lab_pin.sym} 2960 -830 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 2960 -800 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 2960 -770 0 1 {name=l144 lab=wb}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -680 0 0 {name=nb W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -680 0 0 {name=l145 lab=w}
C {devices/lab_pin.sym} 2960 -710 0 1 {name=l146 lab=wb}
C {devices/lab_pin.sym} 2960 -680 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2960 -650 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -800 0 0 {name=pq W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -800 0 0 {name=l149 lab=wb}
C {devices/lab_pin.sym} 3200 -830 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 3200 -800 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 3200 -770 0 1 {name=l152 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -680 0 0 {name=nq W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -680 0 0 {name=l153 lab=wb}
C {devices/lab_pin.sym} 3200 -710 0 1 {name=l154 lab=q}
C {devices/lab_pin.sym} 3200 -680 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 3200 -650 0 1 {name=l156 lab=vss}
C {devices/capa.sym} 3440 -780 0 0 {name=Cu m=1 value=2f}
C {devices/lab_pin.sym} 3440 -810 0 0 {name=l157 lab=u}
C {devices/lab_pin.sym} 3440 -750 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 3540 -780 0 0 {name=Cv m=1 value=2f}
C {devices/lab_pin.sym} 3540 -810 0 0 {name=l159 lab=v}
C {devices/lab_pin.sym} 3540 -750 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 3640 -780 0 0 {name=Cw m=1 value=2f}
C {devices/lab_pin.sym} 3640 -810 0 0 {name=l161 lab=w}
C {devices/lab_pin.sym} 3640 -750 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 3740 -780 0 0 {name=Cwb m=1 value=2f}
C {devices/lab_pin.sym} 3740 -810 0 0 {name=l163 lab=wb}
C {devices/lab_pin.sym} 3740 -750 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 3840 -780 0 0 {name=Crstb m=1 value=2f}
C {devices/lab_pin.sym} 3840 -810 0 0 {name=l165 lab=rstb}
C {devices/lab_pin.sym} 3840 -750 0 0 {name=l166 lab=vss}
