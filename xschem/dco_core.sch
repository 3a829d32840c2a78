v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core of the DCO. NMOS and PMOS cross-coupled pairs drive the ind_03_90 tank
from a PMOS tail. The tail gate comes from a local 200 uA mirror of vbp through
a 4 kHz low-pass, which a start-up switch bypasses until a timer has run out.} 60 -1360 0 0 0.3 0.3 {}
T {local 200 uA mirror, because the 10 uA unit alone
would take 100 ns to settle the tail gate. 200 rather
than 100 uA halves the thermal noise power that its
output half puts on the tail.} 200 -1220 0 0 0.25 0.25 {}
T {nmos at l=4, a sixteenth of the flicker
power of l=1 at the same current} 200 -920 0 0 0.25 0.25 {}
T {low-pass of 4 Mohm and 10.5 pF, 4 kHz, on the mirror's gate.
The bias generator's 10 uA devices are mirrored some 300 times
into the tail, and their flicker would otherwise set the dco's
phase noise out to the loop bandwidth.} 620 -1220 0 0 0.25 0.25 {}
T {start-up bypass. The filter needs about 200 us to settle
against the 2 us that the logic waits, so a switch shorts
the resistor until a timer fed with about 0.7 uA from vbp
passes the inverter threshold, 0.2 to 0.5 us after the
bias has settled.} 200 -880 0 0 0.25 0.25 {}
T {3.1 mA tail at tt, 19.5 times the diode
but at a lower drain voltage} 200 -580 0 0 0.25 0.25 {}
T {cross-coupled pairs, low-threshold pmos
because a regular one leaves the tail in
triode at 1.71 V} 460 -580 0 0 0.25 0.25 {}
T {tank, centre tap left open because the pairs set
the common mode. The fixed MIMs are 463 fF each,
placed in opposite sense to keep the nodes matched.} 820 -580 0 0 0.25 0.25 {}
T {wiring, 40 um from the pairs to the coil,
20 um of filter node and 10 um a start-up net} 200 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -1220 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -1190 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -1160 0 0 {name=port3 lab=vbp}
C {devices/iopin.sym} 60 -1130 0 0 {name=port4 lab=outp}
C {devices/iopin.sym} 60 -1100 0 0 {name=port5 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1080 0 0 {name=mref W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd="'0.14/40'" nrs="'0.14/40'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -1080 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 320 -1110 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -1080 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -1050 0 1 {name=l4 lab=vbl}
C {sky130_fd_pr/nfet_01v8.sym} 300 -960 0 0 {name=mrefn W=80 L=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd="'0.14/80'" nrs="'0.14/80'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -960 0 0 {name=l5 lab=vbl}
C {devices/lab_pin.sym} 320 -990 0 1 {name=l6 lab=vbl}
C {devices/lab_pin.sym} 320 -960 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 -960 0 0 {name=mgaten W=80 L=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd="'0.14/80'" nrs="'0.14/80'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -960 0 0 {name=l13 lab=vbg}
C {devices/lab_pin.sym} 480 -990 0 1 {name=l14 lab=vtg}
C {devices/lab_pin.sym} 480 -960 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 480 -930 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 -1080 0 0 {name=mgate W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd="'0.14/40'" nrs="'0.14/40'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -1080 0 0 {name=l9 lab=vtg}
C {devices/lab_pin.sym} 480 -1110 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 480 -1080 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 480 -1050 0 1 {name=l12 lab=vtg}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 -1040 2 0 {name=rfilt L=540 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -1070 0 1 {name=l17 lab=vbl}
C {devices/lab_pin.sym} 660 -1010 0 1 {name=l18 lab=vbg}
C {devices/lab_pin.sym} 680 -1040 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1040 0 0 {name=mcfilt0 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd="'0.14/20'" nrs="'0.14/20'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -1040 0 0 {name=l20 lab=vbg}
C {devices/lab_pin.sym} 820 -1070 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 820 -1040 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 820 -1010 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 -1040 0 0 {name=mcfilt1 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd="'0.14/20'" nrs="'0.14/20'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1040 0 0 {name=l24 lab=vbg}
C {devices/lab_pin.sym} 940 -1070 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 940 -1040 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 940 -1010 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1040 0 0 {name=mcfilt2 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd="'0.14/20'" nrs="'0.14/20'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1040 0 0 {name=l28 lab=vbg}
C {devices/lab_pin.sym} 1060 -1070 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1060 -1040 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1060 -1010 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -1040 0 0 {name=mcfilt3 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd="'0.14/20'" nrs="'0.14/20'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -1040 0 0 {name=l32 lab=vbg}
C {devices/lab_pin.sym} 1180 -1070 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1180 -1040 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1180 -1010 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -1040 0 0 {name=mcfilt4 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd="'0.14/20'" nrs="'0.14/20'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -1040 0 0 {name=l36 lab=vbg}
C {devices/lab_pin.sym} 1300 -1070 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1300 -1040 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1300 -1010 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1040 0 0 {name=mcfilt5 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd="'0.14/20'" nrs="'0.14/20'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -1040 0 0 {name=l40 lab=vbg}
C {devices/lab_pin.sym} 1420 -1070 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1420 -1040 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1420 -1010 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -740 0 0 {name=mbypass W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14/1'" nrs="'0.14/1'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -740 0 0 {name=l44 lab=byp}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l45 lab=vbl}
C {devices/lab_pin.sym} 320 -740 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l47 lab=vbg}
C {sky130_fd_pr/pfet_01v8.sym} 460 -740 0 0 {name=mtimer W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -740 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 480 -770 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 480 -740 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 480 -710 0 1 {name=l51 lab=tmr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -740 0 0 {name=ctimer model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -770 0 1 {name=l52 lab=tmr}
C {devices/lab_pin.sym} 600 -710 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 -740 0 0 {name=mbypp W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -740 0 0 {name=l54 lab=tmr}
C {devices/lab_pin.sym} 760 -770 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 760 -740 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 760 -710 0 1 {name=l57 lab=byp}
C {sky130_fd_pr/nfet_01v8.sym} 900 -740 0 0 {name=mbypn W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14/0.42'" nrs="'0.14/0.42'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -740 0 0 {name=l58 lab=tmr}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l59 lab=byp}
C {devices/lab_pin.sym} 920 -740 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 920 -710 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -460 0 0 {name=mtail W=780 L=1 nf=78 ad=113.1 as=116 pd=802.6 ps=823.2 nrd="'0.14/780'" nrs="'0.14/780'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l62 lab=vtg}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l65 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -460 0 0 {name=mp1 W=128 L=0.35 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 nrd="'0.14/128'" nrs="'0.14/128'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -460 0 0 {name=l66 lab=outn}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l67 lab=tail}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l69 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -460 0 0 {name=mp2 W=128 L=0.35 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 nrd="'0.14/128'" nrs="'0.14/128'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -460 0 0 {name=l70 lab=outp}
C {devices/lab_pin.sym} 680 -490 0 1 {name=l71 lab=tail}
C {devices/lab_pin.sym} 680 -460 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 680 -430 0 1 {name=l73 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 500 -340 0 0 {name=mn1 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd="'0.14/48'" nrs="'0.14/48'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l74 lab=outn}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l75 lab=outp}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -340 0 0 {name=mn2 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd="'0.14/48'" nrs="'0.14/48'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -340 0 0 {name=l78 lab=outp}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l79 lab=outn}
C {devices/lab_pin.sym} 680 -340 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 680 -310 0 1 {name=l81 lab=vss}
C {ind_03_90.sym} 880 -420 0 0 {name=coil spiceprefix=X}
C {devices/lab_pin.sym} 880 -460 0 1 {name=l82 lab=outp}
C {devices/lab_pin.sym} 880 -380 0 1 {name=l83 lab=outn}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l84 lab=ct}
C {devices/lab_pin.sym} 860 -420 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -420 0 0 {name=cfix1 model=cap_mim_m3_1 W=15.07 L=15.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -450 0 1 {name=l86 lab=outp}
C {devices/lab_pin.sym} 1040 -390 0 1 {name=l87 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -420 0 0 {name=cfix2 model=cap_mim_m3_1 W=15.07 L=15.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -450 0 1 {name=l88 lab=outn}
C {devices/lab_pin.sym} 1160 -390 0 1 {name=l89 lab=outp}
C {devices/capa.sym} 300 -160 0 0 {name=Cwp m=1 value=8f}
C {devices/lab_pin.sym} 300 -190 0 1 {name=l90 lab=outp}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l91 lab=vss}
C {devices/capa.sym} 400 -160 0 0 {name=Cwn m=1 value=8f}
C {devices/lab_pin.sym} 400 -190 0 1 {name=l92 lab=outn}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l93 lab=vss}
C {devices/capa.sym} 500 -160 0 0 {name=Cwt m=1 value=4f}
C {devices/lab_pin.sym} 500 -190 0 1 {name=l94 lab=tail}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l95 lab=vss}
C {devices/capa.sym} 600 -160 0 0 {name=Cwg m=1 value=4f}
C {devices/lab_pin.sym} 600 -190 0 1 {name=l96 lab=vtg}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l97 lab=vss}
C {devices/capa.sym} 700 -160 0 0 {name=Cwf m=1 value=4f}
C {devices/lab_pin.sym} 700 -190 0 1 {name=l98 lab=vbg}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l99 lab=vss}
C {devices/capa.sym} 800 -160 0 0 {name=Cwy m=1 value=2f}
C {devices/lab_pin.sym} 800 -190 0 1 {name=l100 lab=byp}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l101 lab=vss}
C {devices/capa.sym} 900 -160 0 0 {name=Cwm m=1 value=2f}
C {devices/lab_pin.sym} 900 -190 0 1 {name=l102 lab=tmr}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l103 lab=vss}
