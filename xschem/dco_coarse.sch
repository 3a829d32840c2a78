v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse bank of the DCO, seven binary-weighted bits. Bit k is an array of 2^k
MIM units from each tank node to its own pair of plates, with a series switch
between the plates. A high bit turns the switch on and adds capacitance. Every
switch and pull device of bit k is 2^k unit devices wide, each with its own
junctions, so the bits stay binary.} 60 -1240 0 0 0.3 0.3 {}
T {units, 14.3 fF a side} 60 -960 0 0 0.25 0.25 {}
T {series switch about 200 ohm
a unit, unit q near 40} 60 -720 0 0 0.25 0.25 {}
T {plates held at vss when on} 60 -600 0 0 0.25 0.25 {}
T {plates pulled to vdd when off through
150 kohm of poly a unit, 3 ns of settling.
Poly because a pmos drain on the plate
rectifies the swing, and a long pmos loads
the bank driver with its gate.} 60 -500 0 0 0.25 0.25 {}
T {wiring, 3 um of plate net a unit} 60 -240 0 0 0.25 0.25 {}
T {bit 0, 1 unit} 340 -1040 0 0 0.3 0.3 {}
T {bit 1, 2 units} 660 -1040 0 0 0.3 0.3 {}
T {bit 2, 4 units} 980 -1040 0 0 0.3 0.3 {}
T {bit 3, 8 units} 1300 -1040 0 0 0.3 0.3 {}
T {bit 4, 16 units} 1620 -1040 0 0 0.3 0.3 {}
T {bit 5, 32 units} 1940 -1040 0 0 0.3 0.3 {}
T {bit 6, 64 units} 2260 -1040 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -1120 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -1090 0 0 {name=port2 lab=vss}
C {devices/iopin.sym} 60 -1060 0 0 {name=port3 lab=outp}
C {devices/iopin.sym} 60 -1030 0 0 {name=port4 lab=outn}
C {devices/ipin.sym} 80 -1000 0 0 {name=port5 lab=s[0:6]}
C {dco_coarse_unit.sym} 380 -920 0 0 {name=xunit0}
C {devices/lab_pin.sym} 360 -970 0 0 {name=l001 lab=outp}
C {devices/lab_pin.sym} 400 -970 0 1 {name=l002 lab=outn}
C {devices/lab_pin.sym} 360 -870 0 0 {name=l003 lab=xp0}
C {devices/lab_pin.sym} 400 -870 0 1 {name=l004 lab=xn0}
C {sky130_fd_pr/nfet_01v8.sym} 380 -700 0 0 {name=msw0 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -700 0 0 {name=l005 lab=s[0]}
C {devices/lab_pin.sym} 400 -730 0 1 {name=l006 lab=xp0}
C {devices/lab_pin.sym} 400 -700 0 1 {name=l007 lab=vss}
C {devices/lab_pin.sym} 400 -670 0 1 {name=l008 lab=xn0}
C {sky130_fd_pr/nfet_01v8.sym} 380 -580 0 0 {name=mdp0 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -580 0 0 {name=l009 lab=s[0]}
C {devices/lab_pin.sym} 400 -610 0 1 {name=l010 lab=xp0}
C {devices/lab_pin.sym} 400 -580 0 1 {name=l011 lab=vss}
C {devices/lab_pin.sym} 400 -550 0 1 {name=l012 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 -580 0 0 {name=mdn0 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -580 0 0 {name=l013 lab=s[0]}
C {devices/lab_pin.sym} 540 -610 0 1 {name=l014 lab=xn0}
C {devices/lab_pin.sym} 540 -580 0 1 {name=l015 lab=vss}
C {devices/lab_pin.sym} 540 -550 0 1 {name=l016 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 -460 2 0 {name=rup0 W=0.35 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -490 0 1 {name=l017 lab=xp0}
C {devices/lab_pin.sym} 380 -430 0 1 {name=l018 lab=dp0}
C {devices/lab_pin.sym} 400 -460 0 1 {name=l019 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 -460 2 0 {name=run0 W=0.35 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l020 lab=xn0}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l021 lab=dn0}
C {devices/lab_pin.sym} 540 -460 0 1 {name=l022 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 -340 0 0 {name=mup0 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.14/0.5'" nrs="'0.14/0.5'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -340 0 0 {name=l023 lab=s[0]}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l024 lab=vdd}
C {devices/lab_pin.sym} 400 -340 0 1 {name=l025 lab=vdd}
C {devices/lab_pin.sym} 400 -310 0 1 {name=l026 lab=dp0}
C {sky130_fd_pr/pfet_01v8.sym} 520 -340 0 0 {name=mun0 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.14/0.5'" nrs="'0.14/0.5'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -340 0 0 {name=l027 lab=s[0]}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l028 lab=vdd}
C {devices/lab_pin.sym} 540 -340 0 1 {name=l029 lab=vdd}
C {devices/lab_pin.sym} 540 -310 0 1 {name=l030 lab=dn0}
C {devices/capa.sym} 380 -220 0 0 {name=Cwxp0 m=1 value=0.6f}
C {devices/lab_pin.sym} 380 -250 0 1 {name=l031 lab=xp0}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l032 lab=vss}
C {devices/capa.sym} 520 -220 0 0 {name=Cwxn0 m=1 value=0.6f}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l033 lab=xn0}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l034 lab=vss}
C {dco_coarse_unit.sym} 700 -920 0 0 {name=xunit1[1:0]}
C {devices/lab_pin.sym} 680 -970 0 0 {name=l101 lab=outp}
C {devices/lab_pin.sym} 720 -970 0 1 {name=l102 lab=outn}
C {devices/lab_pin.sym} 680 -870 0 0 {name=l103 lab=xp1}
C {devices/lab_pin.sym} 720 -870 0 1 {name=l104 lab=xn1}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=msw1 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l105 lab=s[1]}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l106 lab=xp1}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l108 lab=xn1}
C {sky130_fd_pr/nfet_01v8.sym} 700 -580 0 0 {name=mdp1 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -580 0 0 {name=l109 lab=s[1]}
C {devices/lab_pin.sym} 720 -610 0 1 {name=l110 lab=xp1}
C {devices/lab_pin.sym} 720 -580 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 720 -550 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -580 0 0 {name=mdn1 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd="'0.14/0.84'" nrs="'0.14/0.84'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -580 0 0 {name=l113 lab=s[1]}
C {devices/lab_pin.sym} 860 -610 0 1 {name=l114 lab=xn1}
C {devices/lab_pin.sym} 860 -580 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 860 -550 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -460 2 0 {name=rup1 W=0.7 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -490 0 1 {name=l117 lab=xp1}
C {devices/lab_pin.sym} 700 -430 0 1 {name=l118 lab=dp1}
C {devices/lab_pin.sym} 720 -460 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 -460 2 0 {name=run1 W=0.7 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -490 0 1 {name=l120 lab=xn1}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l121 lab=dn1}
C {devices/lab_pin.sym} 860 -460 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -340 0 0 {name=mup1 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l123 lab=s[1]}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l126 lab=dp1}
C {sky130_fd_pr/pfet_01v8.sym} 840 -340 0 0 {name=mun1 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -340 0 0 {name=l127 lab=s[1]}
C {devices/lab_pin.sym} 860 -370 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 860 -340 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 860 -310 0 1 {name=l130 lab=dn1}
C {devices/capa.sym} 700 -220 0 0 {name=Cwxp1 m=1 value=1.2f}
C {devices/lab_pin.sym} 700 -250 0 1 {name=l131 lab=xp1}
C {devices/lab_pin.sym} 700 -190 0 1 {name=l132 lab=vss}
C {devices/capa.sym} 840 -220 0 0 {name=Cwxn1 m=1 value=1.2f}
C {devices/lab_pin.sym} 840 -250 0 1 {name=l133 lab=xn1}
C {devices/lab_pin.sym} 840 -190 0 1 {name=l134 lab=vss}
C {dco_coarse_unit.sym} 1020 -920 0 0 {name=xunit2[3:0]}
C {devices/lab_pin.sym} 1000 -970 0 0 {name=l201 lab=outp}
C {devices/lab_pin.sym} 1040 -970 0 1 {name=l202 lab=outn}
C {devices/lab_pin.sym} 1000 -870 0 0 {name=l203 lab=xp2}
C {devices/lab_pin.sym} 1040 -870 0 1 {name=l204 lab=xn2}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -700 0 0 {name=msw2 W=8 L=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -700 0 0 {name=l205 lab=s[2]}
C {devices/lab_pin.sym} 1040 -730 0 1 {name=l206 lab=xp2}
C {devices/lab_pin.sym} 1040 -700 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1040 -670 0 1 {name=l208 lab=xn2}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -580 0 0 {name=mdp2 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 nrd="'0.14/1.68'" nrs="'0.14/1.68'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -580 0 0 {name=l209 lab=s[2]}
C {devices/lab_pin.sym} 1040 -610 0 1 {name=l210 lab=xp2}
C {devices/lab_pin.sym} 1040 -580 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1040 -550 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -580 0 0 {name=mdn2 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 nrd="'0.14/1.68'" nrs="'0.14/1.68'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -580 0 0 {name=l213 lab=s[2]}
C {devices/lab_pin.sym} 1180 -610 0 1 {name=l214 lab=xn2}
C {devices/lab_pin.sym} 1180 -580 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1180 -550 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 -460 2 0 {name=rup2 W=1.4 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l217 lab=xp2}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l218 lab=dp2}
C {devices/lab_pin.sym} 1040 -460 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 -460 2 0 {name=run2 W=1.4 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 -490 0 1 {name=l220 lab=xn2}
C {devices/lab_pin.sym} 1160 -430 0 1 {name=l221 lab=dn2}
C {devices/lab_pin.sym} 1180 -460 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -340 0 0 {name=mup2 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=6.32 ps=6.32 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -340 0 0 {name=l223 lab=s[2]}
C {devices/lab_pin.sym} 1040 -370 0 1 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 1040 -340 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1040 -310 0 1 {name=l226 lab=dp2}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -340 0 0 {name=mun2 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=6.32 ps=6.32 nrd="'0.14/2'" nrs="'0.14/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -340 0 0 {name=l227 lab=s[2]}
C {devices/lab_pin.sym} 1180 -370 0 1 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 1180 -340 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1180 -310 0 1 {name=l230 lab=dn2}
C {devices/capa.sym} 1020 -220 0 0 {name=Cwxp2 m=1 value=2.4f}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l231 lab=xp2}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l232 lab=vss}
C {devices/capa.sym} 1160 -220 0 0 {name=Cwxn2 m=1 value=2.4f}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l233 lab=xn2}
C {devices/lab_pin.sym} 1160 -190 0 1 {name=l234 lab=vss}
C {dco_coarse_unit.sym} 1340 -920 0 0 {name=xunit3[7:0]}
C {devices/lab_pin.sym} 1320 -970 0 0 {name=l301 lab=outp}
C {devices/lab_pin.sym} 1360 -970 0 1 {name=l302 lab=outn}
C {devices/lab_pin.sym} 1320 -870 0 0 {name=l303 lab=xp3}
C {devices/lab_pin.sym} 1360 -870 0 1 {name=l304 lab=xn3}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -700 0 0 {name=msw3 W=16 L=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 nrd="'0.14/16'" nrs="'0.14/16'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -700 0 0 {name=l305 lab=s[3]}
C {devices/lab_pin.sym} 1360 -730 0 1 {name=l306 lab=xp3}
C {devices/lab_pin.sym} 1360 -700 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 1360 -670 0 1 {name=l308 lab=xn3}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -580 0 0 {name=mdp3 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=11.36 ps=11.36 nrd="'0.14/3.36'" nrs="'0.14/3.36'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -580 0 0 {name=l309 lab=s[3]}
C {devices/lab_pin.sym} 1360 -610 0 1 {name=l310 lab=xp3}
C {devices/lab_pin.sym} 1360 -580 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1360 -550 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -580 0 0 {name=mdn3 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=11.36 ps=11.36 nrd="'0.14/3.36'" nrs="'0.14/3.36'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -580 0 0 {name=l313 lab=s[3]}
C {devices/lab_pin.sym} 1500 -610 0 1 {name=l314 lab=xn3}
C {devices/lab_pin.sym} 1500 -580 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 1500 -550 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 -460 2 0 {name=rup3 W=2.8 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 -490 0 1 {name=l317 lab=xp3}
C {devices/lab_pin.sym} 1340 -430 0 1 {name=l318 lab=dp3}
C {devices/lab_pin.sym} 1360 -460 0 1 {name=l319 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 -460 2 0 {name=run3 W=2.8 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 -490 0 1 {name=l320 lab=xn3}
C {devices/lab_pin.sym} 1480 -430 0 1 {name=l321 lab=dn3}
C {devices/lab_pin.sym} 1500 -460 0 1 {name=l322 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -340 0 0 {name=mup3 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=12.64 ps=12.64 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -340 0 0 {name=l323 lab=s[3]}
C {devices/lab_pin.sym} 1360 -370 0 1 {name=l324 lab=vdd}
C {devices/lab_pin.sym} 1360 -340 0 1 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1360 -310 0 1 {name=l326 lab=dp3}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -340 0 0 {name=mun3 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=12.64 ps=12.64 nrd="'0.14/4'" nrs="'0.14/4'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -340 0 0 {name=l327 lab=s[3]}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l328 lab=vdd}
C {devices/lab_pin.sym} 1500 -340 0 1 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 1500 -310 0 1 {name=l330 lab=dn3}
C {devices/capa.sym} 1340 -220 0 0 {name=Cwxp3 m=1 value=4.8f}
C {devices/lab_pin.sym} 1340 -250 0 1 {name=l331 lab=xp3}
C {devices/lab_pin.sym} 1340 -190 0 1 {name=l332 lab=vss}
C {devices/capa.sym} 1480 -220 0 0 {name=Cwxn3 m=1 value=4.8f}
C {devices/lab_pin.sym} 1480 -250 0 1 {name=l333 lab=xn3}
C {devices/lab_pin.sym} 1480 -190 0 1 {name=l334 lab=vss}
C {dco_coarse_unit.sym} 1660 -920 0 0 {name=xunit4[15:0]}
C {devices/lab_pin.sym} 1640 -970 0 0 {name=l401 lab=outp}
C {devices/lab_pin.sym} 1680 -970 0 1 {name=l402 lab=outn}
C {devices/lab_pin.sym} 1640 -870 0 0 {name=l403 lab=xp4}
C {devices/lab_pin.sym} 1680 -870 0 1 {name=l404 lab=xn4}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -700 0 0 {name=msw4 W=32 L=0.15 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28 nrd="'0.14/32'" nrs="'0.14/32'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -700 0 0 {name=l405 lab=s[4]}
C {devices/lab_pin.sym} 1680 -730 0 1 {name=l406 lab=xp4}
C {devices/lab_pin.sym} 1680 -700 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} 1680 -670 0 1 {name=l408 lab=xn4}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -580 0 0 {name=mdp4 W=6.72 L=0.15 nf=1 ad=1.949 as=1.949 pd=22.72 ps=22.72 nrd="'0.14/6.72'" nrs="'0.14/6.72'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -580 0 0 {name=l409 lab=s[4]}
C {devices/lab_pin.sym} 1680 -610 0 1 {name=l410 lab=xp4}
C {devices/lab_pin.sym} 1680 -580 0 1 {name=l411 lab=vss}
C {devices/lab_pin.sym} 1680 -550 0 1 {name=l412 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -580 0 0 {name=mdn4 W=6.72 L=0.15 nf=1 ad=1.949 as=1.949 pd=22.72 ps=22.72 nrd="'0.14/6.72'" nrs="'0.14/6.72'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -580 0 0 {name=l413 lab=s[4]}
C {devices/lab_pin.sym} 1820 -610 0 1 {name=l414 lab=xn4}
C {devices/lab_pin.sym} 1820 -580 0 1 {name=l415 lab=vss}
C {devices/lab_pin.sym} 1820 -550 0 1 {name=l416 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1660 -460 2 0 {name=rup4 W=5.6 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1660 -490 0 1 {name=l417 lab=xp4}
C {devices/lab_pin.sym} 1660 -430 0 1 {name=l418 lab=dp4}
C {devices/lab_pin.sym} 1680 -460 0 1 {name=l419 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -460 2 0 {name=run4 W=5.6 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -490 0 1 {name=l420 lab=xn4}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l421 lab=dn4}
C {devices/lab_pin.sym} 1820 -460 0 1 {name=l422 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -340 0 0 {name=mup4 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=25.28 ps=25.28 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -340 0 0 {name=l423 lab=s[4]}
C {devices/lab_pin.sym} 1680 -370 0 1 {name=l424 lab=vdd}
C {devices/lab_pin.sym} 1680 -340 0 1 {name=l425 lab=vdd}
C {devices/lab_pin.sym} 1680 -310 0 1 {name=l426 lab=dp4}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -340 0 0 {name=mun4 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=25.28 ps=25.28 nrd="'0.14/8'" nrs="'0.14/8'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -340 0 0 {name=l427 lab=s[4]}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l428 lab=vdd}
C {devices/lab_pin.sym} 1820 -340 0 1 {name=l429 lab=vdd}
C {devices/lab_pin.sym} 1820 -310 0 1 {name=l430 lab=dn4}
C {devices/capa.sym} 1660 -220 0 0 {name=Cwxp4 m=1 value=9.6f}
C {devices/lab_pin.sym} 1660 -250 0 1 {name=l431 lab=xp4}
C {devices/lab_pin.sym} 1660 -190 0 1 {name=l432 lab=vss}
C {devices/capa.sym} 1800 -220 0 0 {name=Cwxn4 m=1 value=9.6f}
C {devices/lab_pin.sym} 1800 -250 0 1 {name=l433 lab=xn4}
C {devices/lab_pin.sym} 1800 -190 0 1 {name=l434 lab=vss}
C {dco_coarse_unit.sym} 1980 -920 0 0 {name=xunit5[31:0]}
C {devices/lab_pin.sym} 1960 -970 0 0 {name=l501 lab=outp}
C {devices/lab_pin.sym} 2000 -970 0 1 {name=l502 lab=outn}
C {devices/lab_pin.sym} 1960 -870 0 0 {name=l503 lab=xp5}
C {devices/lab_pin.sym} 2000 -870 0 1 {name=l504 lab=xn5}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -700 0 0 {name=msw5 W=64 L=0.15 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6 nrd="'0.14/64'" nrs="'0.14/64'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -700 0 0 {name=l505 lab=s[5]}
C {devices/lab_pin.sym} 2000 -730 0 1 {name=l506 lab=xp5}
C {devices/lab_pin.sym} 2000 -700 0 1 {name=l507 lab=vss}
C {devices/lab_pin.sym} 2000 -670 0 1 {name=l508 lab=xn5}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -580 0 0 {name=mdp5 W=13.44 L=0.15 nf=1 ad=3.898 as=3.898 pd=45.44 ps=45.44 nrd="'0.14/13.44'" nrs="'0.14/13.44'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -580 0 0 {name=l509 lab=s[5]}
C {devices/lab_pin.sym} 2000 -610 0 1 {name=l510 lab=xp5}
C {devices/lab_pin.sym} 2000 -580 0 1 {name=l511 lab=vss}
C {devices/lab_pin.sym} 2000 -550 0 1 {name=l512 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -580 0 0 {name=mdn5 W=13.44 L=0.15 nf=1 ad=3.898 as=3.898 pd=45.44 ps=45.44 nrd="'0.14/13.44'" nrs="'0.14/13.44'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -580 0 0 {name=l513 lab=s[5]}
C {devices/lab_pin.sym} 2140 -610 0 1 {name=l514 lab=xn5}
C {devices/lab_pin.sym} 2140 -580 0 1 {name=l515 lab=vss}
C {devices/lab_pin.sym} 2140 -550 0 1 {name=l516 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 -460 2 0 {name=rup5 W=11.2 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -490 0 1 {name=l517 lab=xp5}
C {devices/lab_pin.sym} 1980 -430 0 1 {name=l518 lab=dp5}
C {devices/lab_pin.sym} 2000 -460 0 1 {name=l519 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 -460 2 0 {name=run5 W=11.2 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 -490 0 1 {name=l520 lab=xn5}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l521 lab=dn5}
C {devices/lab_pin.sym} 2140 -460 0 1 {name=l522 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -340 0 0 {name=mup5 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=50.56 ps=50.56 nrd="'0.14/16'" nrs="'0.14/16'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -340 0 0 {name=l523 lab=s[5]}
C {devices/lab_pin.sym} 2000 -370 0 1 {name=l524 lab=vdd}
C {devices/lab_pin.sym} 2000 -340 0 1 {name=l525 lab=vdd}
C {devices/lab_pin.sym} 2000 -310 0 1 {name=l526 lab=dp5}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -340 0 0 {name=mun5 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=50.56 ps=50.56 nrd="'0.14/16'" nrs="'0.14/16'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -340 0 0 {name=l527 lab=s[5]}
C {devices/lab_pin.sym} 2140 -370 0 1 {name=l528 lab=vdd}
C {devices/lab_pin.sym} 2140 -340 0 1 {name=l529 lab=vdd}
C {devices/lab_pin.sym} 2140 -310 0 1 {name=l530 lab=dn5}
C {devices/capa.sym} 1980 -220 0 0 {name=Cwxp5 m=1 value=19.2f}
C {devices/lab_pin.sym} 1980 -250 0 1 {name=l531 lab=xp5}
C {devices/lab_pin.sym} 1980 -190 0 1 {name=l532 lab=vss}
C {devices/capa.sym} 2120 -220 0 0 {name=Cwxn5 m=1 value=19.2f}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l533 lab=xn5}
C {devices/lab_pin.sym} 2120 -190 0 1 {name=l534 lab=vss}
C {dco_coarse_unit.sym} 2300 -920 0 0 {name=xunit6[63:0]}
C {devices/lab_pin.sym} 2280 -970 0 0 {name=l601 lab=outp}
C {devices/lab_pin.sym} 2320 -970 0 1 {name=l602 lab=outn}
C {devices/lab_pin.sym} 2280 -870 0 0 {name=l603 lab=xp6}
C {devices/lab_pin.sym} 2320 -870 0 1 {name=l604 lab=xn6}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -700 0 0 {name=msw6 W=128 L=0.15 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1 nrd="'0.14/128'" nrs="'0.14/128'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -700 0 0 {name=l605 lab=s[6]}
C {devices/lab_pin.sym} 2320 -730 0 1 {name=l606 lab=xp6}
C {devices/lab_pin.sym} 2320 -700 0 1 {name=l607 lab=vss}
C {devices/lab_pin.sym} 2320 -670 0 1 {name=l608 lab=xn6}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -580 0 0 {name=mdp6 W=26.88 L=0.15 nf=1 ad=7.795 as=7.795 pd=90.88 ps=90.88 nrd="'0.14/26.88'" nrs="'0.14/26.88'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -580 0 0 {name=l609 lab=s[6]}
C {devices/lab_pin.sym} 2320 -610 0 1 {name=l610 lab=xp6}
C {devices/lab_pin.sym} 2320 -580 0 1 {name=l611 lab=vss}
C {devices/lab_pin.sym} 2320 -550 0 1 {name=l612 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -580 0 0 {name=mdn6 W=26.88 L=0.15 nf=1 ad=7.795 as=7.795 pd=90.88 ps=90.88 nrd="'0.14/26.88'" nrs="'0.14/26.88'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -580 0 0 {name=l613 lab=s[6]}
C {devices/lab_pin.sym} 2460 -610 0 1 {name=l614 lab=xn6}
C {devices/lab_pin.sym} 2460 -580 0 1 {name=l615 lab=vss}
C {devices/lab_pin.sym} 2460 -550 0 1 {name=l616 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 -460 2 0 {name=rup6 W=22.4 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 -490 0 1 {name=l617 lab=xp6}
C {devices/lab_pin.sym} 2300 -430 0 1 {name=l618 lab=dp6}
C {devices/lab_pin.sym} 2320 -460 0 1 {name=l619 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2440 -460 2 0 {name=run6 W=22.4 L=148 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 -490 0 1 {name=l620 lab=xn6}
C {devices/lab_pin.sym} 2440 -430 0 1 {name=l621 lab=dn6}
C {devices/lab_pin.sym} 2460 -460 0 1 {name=l622 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -340 0 0 {name=mup6 W=32 L=0.15 nf=1 ad=9.28 as=9.28 pd=101.1 ps=101.1 nrd="'0.14/32'" nrs="'0.14/32'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -340 0 0 {name=l623 lab=s[6]}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l624 lab=vdd}
C {devices/lab_pin.sym} 2320 -340 0 1 {name=l625 lab=vdd}
C {devices/lab_pin.sym} 2320 -310 0 1 {name=l626 lab=dp6}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -340 0 0 {name=mun6 W=32 L=0.15 nf=1 ad=9.28 as=9.28 pd=101.1 ps=101.1 nrd="'0.14/32'" nrs="'0.14/32'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -340 0 0 {name=l627 lab=s[6]}
C {devices/lab_pin.sym} 2460 -370 0 1 {name=l628 lab=vdd}
C {devices/lab_pin.sym} 2460 -340 0 1 {name=l629 lab=vdd}
C {devices/lab_pin.sym} 2460 -310 0 1 {name=l630 lab=dn6}
C {devices/capa.sym} 2300 -220 0 0 {name=Cwxp6 m=1 value=38.4f}
C {devices/lab_pin.sym} 2300 -250 0 1 {name=l631 lab=xp6}
C {devices/lab_pin.sym} 2300 -190 0 1 {name=l632 lab=vss}
C {devices/capa.sym} 2440 -220 0 0 {name=Cwxn6 m=1 value=38.4f}
C {devices/lab_pin.sym} 2440 -250 0 1 {name=l633 lab=xn6}
C {devices/lab_pin.sym} 2440 -190 0 1 {name=l634 lab=vss}
