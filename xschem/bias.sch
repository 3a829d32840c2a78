v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier that sets the bias of every block. The PMOS mirror
forces equal currents into the NMOS unit and the four units over the
degeneration, so the current is set by the resistor. vbn and vbp go
to the blocks' own mirrors. The start-up branch pulls vbp down until
vbn rises, then lets go.} 60 -900 0 0 0.3 0.3 {}
T {pmos mirror, two units} 200 -720 0 0 0.25 0.25 {}
T {nmos unit and four units over the resistor} 200 -520 0 0 0.25 0.25 {}
T {degeneration, about 4 k of poly and 8 k of n diffusion.
The diffusion part has 1400 ppm/K against 500 for
the poly, which narrows the temperature drift of the current.} 900 -520 0 0 0.25 0.25 {}
T {start-up, pulls vbp down until vbn rises} 200 -220 0 0 0.25 0.25 {}
T {decoupling of the bias lines} 900 -720 0 0 0.25 0.25 {}
T {wiring, 20 um a net} 900 -220 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -760 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -730 0 0 {name=port2 lab=vss}
C {devices/opin.sym} 60 -700 0 0 {name=port3 lab=vbn}
C {devices/opin.sym} 60 -670 0 0 {name=port4 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 300 -640 0 0 {name=p1 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -640 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l4 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 500 -640 0 0 {name=p2 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -640 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 520 -640 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 -610 0 1 {name=l8 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=n1 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 -440 0 0 {name=n2a W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -440 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 480 -470 0 1 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 480 -440 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 480 -410 0 1 {name=l16 lab=rs}
C {sky130_fd_pr/nfet_01v8.sym} 580 -440 0 0 {name=n2b W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -440 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 600 -470 0 1 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 600 -440 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 600 -410 0 1 {name=l20 lab=rs}
C {sky130_fd_pr/nfet_01v8.sym} 700 -440 0 0 {name=n2c W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 720 -440 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l24 lab=rs}
C {sky130_fd_pr/nfet_01v8.sym} 820 -440 0 0 {name=n2d W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -440 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 840 -470 0 1 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 840 -440 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 840 -410 0 1 {name=l28 lab=rs}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -420 2 0 {name=r1 L=3.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -450 0 1 {name=l29 lab=rs}
C {devices/lab_pin.sym} 1000 -390 0 1 {name=l30 lab=rm}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 1140 -420 2 0 {name=r2 W=0.42 L=28 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -450 0 1 {name=l32 lab=rm}
C {devices/lab_pin.sym} 1140 -390 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1160 -420 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -140 0 0 {name=p3 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l38 lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 460 -140 0 0 {name=n3 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -140 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l40 lab=kick}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 480 -110 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -140 0 0 {name=n4 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -140 0 0 {name=l43 lab=kick}
C {devices/lab_pin.sym} 640 -170 0 1 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 640 -140 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 640 -110 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -640 0 0 {name=c1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -670 0 1 {name=l47 lab=vbp}
C {devices/lab_pin.sym} 1000 -610 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -640 0 0 {name=c2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -670 0 1 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 1140 -610 0 1 {name=l50 lab=vss}
C {devices/capa.sym} 940 -140 0 0 {name=Cvbn m=1 value=4f}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l51 lab=vbn}
C {devices/lab_pin.sym} 940 -110 0 1 {name=l52 lab=vss}
C {devices/capa.sym} 1040 -140 0 0 {name=Cvbp m=1 value=4f}
C {devices/lab_pin.sym} 1040 -170 0 1 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 1040 -110 0 1 {name=l54 lab=vss}
C {devices/capa.sym} 1140 -140 0 0 {name=Crs m=1 value=4f}
C {devices/lab_pin.sym} 1140 -170 0 1 {name=l55 lab=rs}
C {devices/lab_pin.sym} 1140 -110 0 1 {name=l56 lab=vss}
