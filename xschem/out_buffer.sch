v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input coupling, gates biased at three quarters
of the supply to give the tail device headroom at slow} 200 -1560 0 0 0.3 0.3 {}
T {cml stage, 400 uA tail from 40 vbn units, 1 V swing a side
so the first inverters switch hard at slow-cold} 800 -1560 0 0 0.3 0.3 {}
T {second coupling into the first inverters,
whose decision level is the duty loop's output
4 k with the 0.1 pF coupling puts the loop's third pole
near 350 MHz and costs the 1 GHz signal about 6 %} 1360 -1620 0 0 0.3 0.3 {}
T {first inverters} 1720 -1480 0 0 0.3 0.3 {}
T {second inverters} 1960 -1480 0 0 0.3 0.3 {}
T {pre-drivers} 2200 -1480 0 0 0.3 0.3 {}
T {drivers into 50 fF} 2440 -1480 0 0 0.3 0.3 {}
T {feedback branch, with a matching dummy on the other side
The branch is ac coupled from yn, so the chain's clock input rests at a rail in the operating point
whatever level the duty loops hold the main path at. Three inversions from yn put fb_out in phase
with clk_out_p. The first inverter is biased by its own feedback resistor and a pull-up of three times
that value, which holds fp 0.2 to 0.3 V below mid-supply at rest, so fb_out rests low in every mismatch
sample. Self-bias alone left fp on the next inverter's threshold and fb_out at 0.5 V in one slow sample,
and the chain's half-clocked flops then stopped gmin and source stepping.} 2960 -820 0 0 0.3 0.3 {}
T {dummy load, the chain clock input and its wire} 2960 -420 0 0 0.3 0.3 {}
T {duty loops, one a side
Each output is averaged by an rc and compared with half the supply, and the integrated error moves the
decision level of that side's first inverter. The dc operating point already holds each output at
half supply, so the loop starts with the static offsets nulled and only corrects the edges' asymmetry.} 200 -320 0 0 0.3 0.3 {}
T {reference, 56 k a leg for 15 uA,
long enough to match within 0.5 %} 200 -160 0 0 0.3 0.3 {}
T {averaging, 30 k into the amplifier's gate for about 2 ns
The resistor is long so that its current drops the driver only
about 10 mV off either rail, which the loop would otherwise read as duty.} 560 420 0 0 0.3 0.3 {}
T {error amplifiers
The 20 k between the sources keeps the pair linear over the 0.4 V ripple of the average, so that the
mirror's mismatch does not turn into a duty error. Split 4 um by 2 um tails of 20 uA match within 1 %,
and the 8 um by 1 um low-threshold pairs keep them in saturation at slow and cold. The mirrors are kept
short, because 1 um ones stopped the operating point of the whole deck from converging at slow.
The output falls as the sensed average rises.} 900 -180 0 0 0.3 0.3 {}
T {0.2 pF integrators put the crossover near 40 MHz, half the averaging pole,
so the loop settles within about 20 ns without ringing at slow and cold} 2240 180 0 0 0.3 0.3 {}
T {wiring, 10 um a net, mim bottom plates as 10 % of each cap on the driven side
duty loops, 20 um a net} 2900 -180 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -1560 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -1530 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -1500 0 0 {name=port3 lab=vbn}
C {devices/ipin.sym} 80 -1470 0 0 {name=port4 lab=inp}
C {devices/ipin.sym} 80 -1440 0 0 {name=port5 lab=inn}
C {devices/opin.sym} 60 -1410 0 0 {name=port6 lab=clk_out_p}
C {devices/opin.sym} 60 -1380 0 0 {name=port7 lab=clk_out_n}
C {devices/opin.sym} 60 -1350 0 0 {name=port8 lab=fb_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1340 0 0 {name=cip model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -1370 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 300 -1310 0 0 {name=l2 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1040 0 0 {name=cin model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -1070 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 300 -1010 0 0 {name=l4 lab=gn}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 -1340 2 1 {name=rt L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -1370 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 460 -1310 0 0 {name=l6 lab=vcm}
C {devices/lab_pin.sym} 440 -1340 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 -1040 2 1 {name=rb L=68 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -1070 0 0 {name=l8 lab=vcm}
C {devices/lab_pin.sym} 460 -1010 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 440 -1040 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -1340 2 1 {name=rgp L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -1370 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 620 -1310 0 0 {name=l12 lab=gp}
C {devices/lab_pin.sym} 600 -1340 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -1040 2 1 {name=rgn L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -1070 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 620 -1010 0 0 {name=l15 lab=gn}
C {devices/lab_pin.sym} 600 -1040 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1340 0 0 {name=n1 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -1340 0 0 {name=l17 lab=gp}
C {devices/lab_pin.sym} 920 -1370 0 1 {name=l18 lab=cn}
C {devices/lab_pin.sym} 920 -1340 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 920 -1310 0 1 {name=l20 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1040 0 0 {name=n2 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -1040 0 0 {name=l21 lab=gn}
C {devices/lab_pin.sym} 920 -1070 0 1 {name=l22 lab=cp}
C {devices/lab_pin.sym} 920 -1040 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 920 -1010 0 1 {name=l24 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 900 -860 0 0 {name=tail W=40 L=1 nf=8 ad=3.48 as=4.35 pd=27.9 ps=34.9 nrd="'0.14/40'" nrs="'0.14/40'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -860 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 920 -890 0 1 {name=l26 lab=tail}
C {devices/lab_pin.sym} 920 -860 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1140 -1340 2 1 {name=rlp L=9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -1370 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1140 -1310 0 0 {name=l30 lab=cn}
C {devices/lab_pin.sym} 1120 -1340 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1140 -1040 2 1 {name=rln L=9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -1070 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1140 -1010 0 0 {name=l33 lab=cp}
C {devices/lab_pin.sym} 1120 -1040 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1340 0 0 {name=c2p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -1370 0 0 {name=l35 lab=cp}
C {devices/lab_pin.sym} 1400 -1310 0 0 {name=l36 lab=ip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1040 0 0 {name=c2n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -1070 0 0 {name=l37 lab=cn}
C {devices/lab_pin.sym} 1400 -1010 0 0 {name=l38 lab=in}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -1340 2 1 {name=rbp L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -1370 0 0 {name=l39 lab=vcp}
C {devices/lab_pin.sym} 1560 -1310 0 0 {name=l40 lab=ip}
C {devices/lab_pin.sym} 1540 -1340 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -1040 2 1 {name=rbn L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -1070 0 0 {name=l42 lab=vcn}
C {devices/lab_pin.sym} 1560 -1010 0 0 {name=l43 lab=in}
C {devices/lab_pin.sym} 1540 -1040 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -1400 0 0 {name=p2p W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -1400 0 0 {name=l45 lab=ip}
C {devices/lab_pin.sym} 1780 -1430 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1780 -1400 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1780 -1370 0 1 {name=l48 lab=xp}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -1280 0 0 {name=n2p W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -1280 0 0 {name=l49 lab=ip}
C {devices/lab_pin.sym} 1780 -1310 0 1 {name=l50 lab=xp}
C {devices/lab_pin.sym} 1780 -1280 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1780 -1250 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -1100 0 0 {name=p2n W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -1100 0 0 {name=l53 lab=in}
C {devices/lab_pin.sym} 1780 -1130 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1780 -1100 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1780 -1070 0 1 {name=l56 lab=xn}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -980 0 0 {name=n2n W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -980 0 0 {name=l57 lab=in}
C {devices/lab_pin.sym} 1780 -1010 0 1 {name=l58 lab=xn}
C {devices/lab_pin.sym} 1780 -980 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1780 -950 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1400 0 0 {name=p3p W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -1400 0 0 {name=l61 lab=xp}
C {devices/lab_pin.sym} 2020 -1430 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2020 -1400 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2020 -1370 0 1 {name=l64 lab=yp}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1280 0 0 {name=n3p W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -1280 0 0 {name=l65 lab=xp}
C {devices/lab_pin.sym} 2020 -1310 0 1 {name=l66 lab=yp}
C {devices/lab_pin.sym} 2020 -1280 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2020 -1250 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1100 0 0 {name=p3n W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -1100 0 0 {name=l69 lab=xn}
C {devices/lab_pin.sym} 2020 -1130 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2020 -1100 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2020 -1070 0 1 {name=l72 lab=yn}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -980 0 0 {name=n3n W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -980 0 0 {name=l73 lab=xn}
C {devices/lab_pin.sym} 2020 -1010 0 1 {name=l74 lab=yn}
C {devices/lab_pin.sym} 2020 -980 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2020 -950 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -1400 0 0 {name=p5p W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14/3'" nrs="'0.14/3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1400 0 0 {name=l77 lab=yp}
C {devices/lab_pin.sym} 2260 -1430 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 2260 -1400 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2260 -1370 0 1 {name=l80 lab=zp}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -1280 0 0 {name=n5p W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14/1.5'" nrs="'0.14/1.5'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1280 0 0 {name=l81 lab=yp}
C {devices/lab_pin.sym} 2260 -1310 0 1 {name=l82 lab=zp}
C {devices/lab_pin.sym} 2260 -1280 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2260 -1250 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -1100 0 0 {name=p5n W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14/3'" nrs="'0.14/3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1100 0 0 {name=l85 lab=yn}
C {devices/lab_pin.sym} 2260 -1130 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2260 -1100 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2260 -1070 0 1 {name=l88 lab=zn}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -980 0 0 {name=n5n W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14/1.5'" nrs="'0.14/1.5'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -980 0 0 {name=l89 lab=yn}
C {devices/lab_pin.sym} 2260 -1010 0 1 {name=l90 lab=zn}
C {devices/lab_pin.sym} 2260 -980 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2260 -950 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -1400 0 0 {name=p6p W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -1400 0 0 {name=l93 lab=zp}
C {devices/lab_pin.sym} 2500 -1430 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2500 -1400 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2500 -1370 0 1 {name=l96 lab=clk_out_p}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -1280 0 0 {name=n6p W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -1280 0 0 {name=l97 lab=zp}
C {devices/lab_pin.sym} 2500 -1310 0 1 {name=l98 lab=clk_out_p}
C {devices/lab_pin.sym} 2500 -1280 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2500 -1250 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -1100 0 0 {name=p6n W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -1100 0 0 {name=l101 lab=zn}
C {devices/lab_pin.sym} 2500 -1130 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 2500 -1100 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2500 -1070 0 1 {name=l104 lab=clk_out_n}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -980 0 0 {name=n6n W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -980 0 0 {name=l105 lab=zn}
C {devices/lab_pin.sym} 2500 -1010 0 1 {name=l106 lab=clk_out_n}
C {devices/lab_pin.sym} 2500 -980 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2500 -950 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -700 0 0 {name=cfp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -730 0 0 {name=l109 lab=yn}
C {devices/lab_pin.sym} 1760 -670 0 0 {name=l110 lab=fa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 -700 2 1 {name=rfp L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -730 0 0 {name=l111 lab=fp}
C {devices/lab_pin.sym} 1920 -670 0 0 {name=l112 lab=fa}
C {devices/lab_pin.sym} 1900 -700 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 -700 2 1 {name=rup L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 -730 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 2080 -670 0 0 {name=l115 lab=fa}
C {devices/lab_pin.sym} 2060 -700 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -760 0 0 {name=p7p W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -760 0 0 {name=l117 lab=fa}
C {devices/lab_pin.sym} 2260 -790 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2260 -760 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2260 -730 0 1 {name=l120 lab=fp}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -640 0 0 {name=n7p W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.14/0.5'" nrs="'0.14/0.5'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -640 0 0 {name=l121 lab=fa}
C {devices/lab_pin.sym} 2260 -670 0 1 {name=l122 lab=fp}
C {devices/lab_pin.sym} 2260 -640 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2260 -610 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -760 0 0 {name=p8p W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -760 0 0 {name=l125 lab=fp}
C {devices/lab_pin.sym} 2500 -790 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2500 -760 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2500 -730 0 1 {name=l128 lab=fq}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -640 0 0 {name=n8p W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -640 0 0 {name=l129 lab=fp}
C {devices/lab_pin.sym} 2500 -670 0 1 {name=l130 lab=fq}
C {devices/lab_pin.sym} 2500 -640 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2500 -610 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -760 0 0 {name=p9p W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14/3'" nrs="'0.14/3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -760 0 0 {name=l133 lab=fq}
C {devices/lab_pin.sym} 2740 -790 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 2740 -760 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2740 -730 0 1 {name=l136 lab=fb_out}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -640 0 0 {name=n9p W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14/1.5'" nrs="'0.14/1.5'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -640 0 0 {name=l137 lab=fq}
C {devices/lab_pin.sym} 2740 -670 0 1 {name=l138 lab=fb_out}
C {devices/lab_pin.sym} 2740 -640 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2740 -610 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -400 0 0 {name=cfn model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -430 0 0 {name=l141 lab=yp}
C {devices/lab_pin.sym} 1760 -370 0 0 {name=l142 lab=da}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 -400 2 1 {name=rfn L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l143 lab=dp}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l144 lab=da}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 -400 2 1 {name=run L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 -430 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2080 -370 0 0 {name=l147 lab=da}
C {devices/lab_pin.sym} 2060 -400 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -460 0 0 {name=p7n W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -460 0 0 {name=l149 lab=da}
C {devices/lab_pin.sym} 2260 -490 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 2260 -460 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2260 -430 0 1 {name=l152 lab=dp}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -340 0 0 {name=n7n W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.14/0.5'" nrs="'0.14/0.5'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -340 0 0 {name=l153 lab=da}
C {devices/lab_pin.sym} 2260 -370 0 1 {name=l154 lab=dp}
C {devices/lab_pin.sym} 2260 -340 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2260 -310 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -460 0 0 {name=p8n W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -460 0 0 {name=l157 lab=dp}
C {devices/lab_pin.sym} 2500 -490 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 2500 -460 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2500 -430 0 1 {name=l160 lab=dq}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -340 0 0 {name=n8n W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -340 0 0 {name=l161 lab=dp}
C {devices/lab_pin.sym} 2500 -370 0 1 {name=l162 lab=dq}
C {devices/lab_pin.sym} 2500 -340 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2500 -310 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -460 0 0 {name=p9n W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14/3'" nrs="'0.14/3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -460 0 0 {name=l165 lab=dq}
C {devices/lab_pin.sym} 2740 -490 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 2740 -460 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2740 -430 0 1 {name=l168 lab=dd}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -340 0 0 {name=n9n W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14/1.5'" nrs="'0.14/1.5'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -340 0 0 {name=l169 lab=dq}
C {devices/lab_pin.sym} 2740 -370 0 1 {name=l170 lab=dd}
C {devices/lab_pin.sym} 2740 -340 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2740 -310 0 1 {name=l172 lab=vss}
C {devices/capa.sym} 2960 -340 0 0 {name=Cdd m=1 value=25f}
C {devices/lab_pin.sym} 2960 -370 0 0 {name=l173 lab=dd}
C {devices/lab_pin.sym} 2960 -310 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -40 2 1 {name=rrt L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l176 lab=vref}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 100 2 1 {name=rrb L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l178 lab=vref}
C {devices/lab_pin.sym} 300 130 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 280 100 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 40 0 0 {name=cref model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 10 0 0 {name=l181 lab=vref}
C {devices/lab_pin.sym} 460 70 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 340 2 1 {name=rsp L=32 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 310 0 0 {name=l183 lab=clk_out_p}
C {devices/lab_pin.sym} 660 370 0 0 {name=l184 lab=sp}
C {devices/lab_pin.sym} 640 340 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 340 2 1 {name=rsn L=32 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 310 0 0 {name=l186 lab=clk_out_n}
C {devices/lab_pin.sym} 880 370 0 0 {name=l187 lab=sn}
C {devices/lab_pin.sym} 860 340 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=tp1 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 280 0 0 {name=l205 lab=vbn}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l206 lab=sp1}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 280 0 0 {name=tp2 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l209 lab=vbn}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l210 lab=sp2}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1260 310 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 220 2 1 {name=degp L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 190 0 0 {name=l213 lab=sp1}
C {devices/lab_pin.sym} 1440 250 0 0 {name=l214 lab=sp2}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 160 0 0 {name=ap1 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 160 0 0 {name=l197 lab=vref}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l198 lab=mp}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l200 lab=sp1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 160 0 0 {name=ap2 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l201 lab=sp}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l202 lab=vcp}
C {devices/lab_pin.sym} 1260 160 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l204 lab=sp2}
C {sky130_fd_pr/pfet_01v8.sym} 1000 40 0 0 {name=mp1 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 40 0 0 {name=l189 lab=mp}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l192 lab=mp}
C {sky130_fd_pr/pfet_01v8.sym} 1240 40 0 0 {name=mp2 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l193 lab=mp}
C {devices/lab_pin.sym} 1260 10 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 1260 40 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l196 lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 1640 280 0 0 {name=tn1 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l232 lab=vbn}
C {devices/lab_pin.sym} 1660 250 0 1 {name=l233 lab=sn1}
C {devices/lab_pin.sym} 1660 280 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1660 310 0 1 {name=l235 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 280 0 0 {name=tn2 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 280 0 0 {name=l236 lab=vbn}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l237 lab=sn2}
C {devices/lab_pin.sym} 1900 280 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 1900 310 0 1 {name=l239 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 220 2 1 {name=degn L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 190 0 0 {name=l240 lab=sn1}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l241 lab=sn2}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 160 0 0 {name=an1 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l224 lab=vref}
C {devices/lab_pin.sym} 1660 130 0 1 {name=l225 lab=mn}
C {devices/lab_pin.sym} 1660 160 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1660 190 0 1 {name=l227 lab=sn1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 160 0 0 {name=an2 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 160 0 0 {name=l228 lab=sn}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l229 lab=vcn}
C {devices/lab_pin.sym} 1900 160 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l231 lab=sn2}
C {sky130_fd_pr/pfet_01v8.sym} 1640 40 0 0 {name=mn1 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 40 0 0 {name=l216 lab=mn}
C {devices/lab_pin.sym} 1660 10 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1660 40 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1660 70 0 1 {name=l219 lab=mn}
C {sky130_fd_pr/pfet_01v8.sym} 1880 40 0 0 {name=mn2 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 40 0 0 {name=l220 lab=mn}
C {devices/lab_pin.sym} 1900 10 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 1900 40 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 1900 70 0 1 {name=l223 lab=vcn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 40 0 0 {name=intp model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 10 0 0 {name=l243 lab=vcp}
C {devices/lab_pin.sym} 2300 70 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 40 0 0 {name=intn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 10 0 0 {name=l245 lab=vcn}
C {devices/lab_pin.sym} 2500 70 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 3100 0 0 0 {name=Cb[0:1] m=1 value=16f}
C {devices/lab_pin.sym} 3100 -30 0 0 {name=l247 lab=inp,inn}
C {devices/lab_pin.sym} 3100 30 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 3100 140 0 0 {name=Cw[0:2] m=1 value=2f}
C {devices/lab_pin.sym} 3100 110 0 0 {name=l253 lab=vcm,gp,gn}
C {devices/lab_pin.sym} 3100 170 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 3240 0 0 0 {name=Cc[0:1] m=1 value=12f}
C {devices/lab_pin.sym} 3240 -30 0 0 {name=l249 lab=cp,cn}
C {devices/lab_pin.sym} 3240 30 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 3100 280 0 0 {name=Cw[3:10] m=1 value=2f}
C {devices/lab_pin.sym} 3100 250 0 0 {name=l257 lab=ip,in,xp,xn,yp,yn,zp,zn}
C {devices/lab_pin.sym} 3100 310 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 3380 0 0 0 {name=Ctail m=1 value=4f}
C {devices/lab_pin.sym} 3380 -30 0 0 {name=l251 lab=tail}
C {devices/lab_pin.sym} 3380 30 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 3100 420 0 0 {name=Cw[11:16] m=1 value=2f}
C {devices/lab_pin.sym} 3100 390 0 0 {name=l259 lab=fa,fp,fq,da,dp,dq}
C {devices/lab_pin.sym} 3100 450 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 3100 560 0 0 {name=Cd[0:10] m=1 value=4f}
C {devices/lab_pin.sym} 3100 530 0 0 {name=l255 lab=vref,sp,sn,vcp,vcn,mp,mn,sp1,sp2,sn1,sn2}
C {devices/lab_pin.sym} 3100 590 0 0 {name=l256 lab=vss}
