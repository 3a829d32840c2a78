v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ILFD core, the leaf cell of the divide-by-3. A CMOS cross-coupled pair drives the tank between outp and outn,
whose three ind_05_220 coils sit outside the cell. Two injection switches on opposite DCO buffer phases run from
the tank nodes to the T-network's common node, which carries only even harmonics and drives the feedback amplifier.
The amplifier's load on ind_05_125 (node amp) is the core supply, and a second 2 GHz tank on ind_05_125 sits in the
pair's common source (second and sink). The tank bank and both 2 GHz load banks switch on the same three code bits.
The differential halves are drawn as mirror images about the axis at x = 0.} -1600 -1160 0 0 0.3 0.3 {}
T {cross-coupled pair
the pmos sources take the core supply from the feedback amplifier's load,
which the amplifier modulates at 2 GHz} -1150 -780 0 0 0.25 0.25 {}
T {t-network
0.76 pF a side. The drawn core's wiring and plate overlaps add about
80 fF across the tank, two codes' worth, which 18.5 um plates took back.
The lvt injection switches then raised the tank by about half a code,
and 19.3 um plates put the codes back where they were.
The top plates meet on the common node, so the bottom plates'
substrate capacitance falls on the tank.} -1150 -290 0 0 0.25 0.25 {}
T {injection switches
lvt, so that the buffer's swing still turns them on at slow-cold, where the
regular device's threshold cost about 30 MHz of range. Their overlap shorts the
tank through the common node, which halved the swing at fast on the first core,
so fast is rechecked after any change here. 40 um gave more range at slow-cold
than 48, 64 or 80 um, whose capacitance outweighs their conductance.} -1150 -30 0 0 0.25 0.25 {}
T {tank bank
8 fF fixed, the trim position for the centre, because the pair, switches and
t-network already tune the tank. Bit 0 is one unit, bit 1 two, bit 2 four.} -1150 260 0 0 0.25 0.25 {}
T {code inverters} -800 400 0 0 0.25 0.25 {}
T {resistor reference, about 34 uA at tt} 640 -870 0 0 0.25 0.25 {}
T {tail
1460 units, 60 on the shared bias and 1400 on the divider's own resistor reference.
It acts as a resistor at every corner and the pair's devices set the core current.
The range at slow-cold grew with the tail's width (156, 182 and 190 MHz at 1, 3
and 10 times the former reference share), so the tail is made wide rather than
saturated.} 640 -370 0 0 0.25 0.25 {}
T {common-source tank
10 pF in six plates of the largest size the kit draws, which holds the tail at
ground for 2 GHz} 640 -250 0 0 0.25 0.25 {}
T {1.3 pF with the coil's own capacitance puts this tank below 2 GHz,
as when it was linked to the t-network} 640 270 0 0 0.25 0.25 {}
T {feedback amplifier
A common-gate stage, so the second harmonic of the t-network node reaches
the core supply at amp without inversion. A common-source stage here turned
it by 180 degrees and narrowed the range. The cut for the record without
self-injection (measure/ilfd.py) moves Cfeedcouple's lower plate from feedin
to vss, so it expects exactly this capacitor with its top plate on common.} 1150 310 0 0 0.25 0.25 {}
T {0.32 pF gave the widest range at slow-cold
of none, 0.23, 0.32 and 0.46 pF} 1150 530 0 0 0.25 0.25 {}
T {72 times the reference, about 2.5 mA at tt.
24 and 48 times gave 30 and 12 MHz less at slow-cold on 1.0 pF coupling} 1150 780 0 0 0.25 0.25 {}
T {3.3 pF gave the widest range at slow-cold
of 1.0, 1.8 and 3.3 pF} 1400 330 0 0 0.25 0.25 {}
T {gate near 1.18 V at tt and 1.12 V at slow-cold,
which keeps the tail out of triode} 1700 560 0 0 0.25 0.25 {}
N -220 -730 -220 -760 {lab=amp}
N -220 -670 -220 -640 {lab=outp}
N -180 -700 -140 -700 {lab=outn}
N -220 -700 -330 -700 {lab=vdd}
N 220 -730 220 -760 {lab=amp}
N 220 -670 220 -640 {lab=outn}
N 180 -700 140 -700 {lab=outp}
N 220 -700 330 -700 {lab=vdd}
N -220 -480 -220 -510 {lab=outp}
N -220 -420 -220 -390 {lab=second}
N -180 -450 -140 -450 {lab=outn}
N -220 -450 -330 -450 {lab=vss}
N 220 -480 220 -510 {lab=outn}
N 220 -420 220 -390 {lab=second}
N 180 -450 140 -450 {lab=outp}
N 220 -450 330 -450 {lab=vss}
N -200 -230 -200 -260 {lab=common}
N -200 -170 -200 -140 {lab=outp}
N 200 -230 200 -260 {lab=common}
N 200 -170 200 -140 {lab=outn}
N -220 20 -220 -10 {lab=outp}
N -220 80 -220 110 {lab=common}
N -180 50 -140 50 {lab=injp}
N -220 50 -330 50 {lab=vss}
N 220 20 220 -10 {lab=outn}
N 220 80 220 110 {lab=common}
N 180 50 140 50 {lab=injn}
N 220 50 330 50 {lab=vss}
N -30 300 -80 300 {lab=outp}
N 30 300 80 300 {lab=outn}
N -70 480 -110 480 {lab=outp}
N 70 480 110 480 {lab=outn}
N -40 530 -40 550 {lab=on0}
N 0 530 0 570 {lab=off0}
N 40 530 40 550 {lab=vss}
N -70 680 -110 680 {lab=outp}
N 70 680 110 680 {lab=outn}
N -40 730 -40 750 {lab=on1}
N 0 730 0 770 {lab=off1}
N 40 730 40 750 {lab=vss}
N -70 880 -110 880 {lab=outp}
N 70 880 110 880 {lab=outn}
N -40 930 -40 950 {lab=on2}
N 0 930 0 970 {lab=off2}
N 40 930 40 950 {lab=vss}
N -740 480 -780 480 {lab=on0}
N -660 480 -620 480 {lab=off0}
N -700 450 -700 430 {lab=vdd}
N -700 510 -700 530 {lab=vss}
N -740 680 -780 680 {lab=on1}
N -660 680 -620 680 {lab=off1}
N -700 650 -700 630 {lab=vdd}
N -700 710 -700 730 {lab=vss}
N -740 880 -780 880 {lab=on2}
N -660 880 -620 880 {lab=off2}
N -700 850 -700 830 {lab=vdd}
N -700 910 -700 930 {lab=vss}
N 700 -730 700 -760 {lab=vdd}
N 700 -670 700 -640 {lab=ref}
N 720 -700 760 -700 {lab=vss}
N 1020 -730 1020 -760 {lab=ref}
N 980 -700 940 -700 {lab=ref}
N 1020 -670 1020 -640 {lab=vss}
N 1020 -700 1130 -700 {lab=vss}
N 1300 -730 1300 -760 {lab=ref}
N 1300 -670 1300 -640 {lab=vss}
N 720 -480 720 -510 {lab=sink}
N 680 -450 640 -450 {lab=vbn}
N 720 -420 720 -390 {lab=vss}
N 720 -450 830 -450 {lab=vss}
N 1020 -480 1020 -510 {lab=sink}
N 980 -450 940 -450 {lab=ref}
N 1020 -420 1020 -390 {lab=vss}
N 1020 -450 1130 -450 {lab=vss}
N 700 -130 700 -160 {lab=sink}
N 700 -70 700 -40 {lab=vss}
N 1000 -130 1000 -160 {lab=second}
N 1000 -70 1000 -40 {lab=vss}
N 1300 -130 1300 -160 {lab=second}
N 1300 -70 1300 -40 {lab=vss}
N 700 100 700 70 {lab=second}
N 660 200 660 220 {lab=on0}
N 700 200 700 240 {lab=off0}
N 740 200 740 220 {lab=vss}
N 1000 100 1000 70 {lab=second}
N 960 200 960 220 {lab=on1}
N 1000 200 1000 240 {lab=off1}
N 1040 200 1040 220 {lab=vss}
N 1300 100 1300 70 {lab=second}
N 1260 200 1260 220 {lab=on2}
N 1300 200 1300 240 {lab=off2}
N 1340 200 1340 220 {lab=vss}
N 720 420 720 390 {lab=amp}
N 680 450 640 450 {lab=feedgate}
N 720 480 720 510 {lab=feedin}
N 720 450 830 450 {lab=vss}
N 1000 420 1000 390 {lab=amp}
N 1000 480 1000 510 {lab=vss}
N 720 670 720 640 {lab=feedin}
N 680 700 640 700 {lab=ref}
N 720 730 720 760 {lab=vss}
N 720 700 830 700 {lab=vss}
N 1000 670 1000 640 {lab=feedgate}
N 1000 730 1000 760 {lab=vss}
N 1300 420 1300 390 {lab=common}
N 1300 480 1300 510 {lab=feedin}
N 1600 420 1600 390 {lab=vdd}
N 1600 480 1600 510 {lab=feedgate}
N 1620 450 1660 450 {lab=vss}
N 1600 670 1600 640 {lab=feedgate}
N 1600 730 1600 760 {lab=vss}
N 1620 700 1660 700 {lab=vss}
N 700 900 700 870 {lab=amp}
N 660 1000 660 1020 {lab=on0}
N 700 1000 700 1040 {lab=off0}
N 740 1000 740 1020 {lab=vss}
N 1000 900 1000 870 {lab=amp}
N 960 1000 960 1020 {lab=on1}
N 1000 1000 1000 1040 {lab=off1}
N 1040 1000 1040 1020 {lab=vss}
N 1300 900 1300 870 {lab=amp}
N 1260 1000 1260 1020 {lab=on2}
N 1300 1000 1300 1040 {lab=off2}
N 1340 1000 1340 1020 {lab=vss}
C {iopin.sym} -1600 -900 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1600 -860 0 1 {name=p2 lab=vss}
C {ipin.sym} -1600 -820 0 0 {name=p3 lab=vbn}
C {ipin.sym} -1600 -780 0 0 {name=p4 lab=injp}
C {ipin.sym} -1600 -740 0 0 {name=p5 lab=injn}
C {ipin.sym} -1600 -700 0 0 {name=p6 lab=on0}
C {ipin.sym} -1600 -660 0 0 {name=p7 lab=on1}
C {ipin.sym} -1600 -620 0 0 {name=p8 lab=on2}
C {iopin.sym} -1600 -580 0 1 {name=p9 lab=outp}
C {iopin.sym} -1600 -540 0 1 {name=p10 lab=outn}
C {iopin.sym} -1600 -500 0 1 {name=p11 lab=second}
C {iopin.sym} -1600 -460 0 1 {name=p12 lab=sink}
C {iopin.sym} -1600 -420 0 1 {name=p13 lab=amp}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 1 {name=Mpp
W=60
L=0.15
nf=15
ad=17.4
as=17.4
pd=120.6
ps=120.6
nrd="'0.14/60'"
nrs="'0.14/60'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -220 -760 0 0 {name=l1 lab=amp}
C {lab_pin.sym} -220 -640 0 0 {name=l2 lab=outp}
C {lab_pin.sym} -140 -700 0 1 {name=l3 lab=outn}
C {lab_pin.sym} -330 -700 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=Mpn
W=60
L=0.15
nf=15
ad=17.4
as=17.4
pd=120.6
ps=120.6
nrd="'0.14/60'"
nrs="'0.14/60'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -760 0 1 {name=l5 lab=amp}
C {lab_pin.sym} 220 -640 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 140 -700 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 330 -700 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -450 0 1 {name=Mnp
W=32
L=0.15
nf=8
ad=9.28
as=9.28
pd=65
ps=65
nrd="'0.14/32'"
nrs="'0.14/32'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -220 -510 0 0 {name=l9 lab=outp}
C {lab_pin.sym} -220 -390 0 0 {name=l10 lab=second}
C {lab_pin.sym} -140 -450 0 1 {name=l11 lab=outn}
C {lab_pin.sym} -330 -450 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -450 0 0 {name=Mnn
W=32
L=0.15
nf=8
ad=9.28
as=9.28
pd=65
ps=65
nrd="'0.14/32'"
nrs="'0.14/32'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -510 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 220 -390 0 1 {name=l14 lab=second}
C {lab_pin.sym} 140 -450 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 330 -450 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -200 0 1 {name=Cteep W=19.3 L=19.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 -260 0 0 {name=l17 lab=common}
C {lab_pin.sym} -200 -140 0 0 {name=l18 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=Cteen W=19.3 L=19.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 -260 0 1 {name=l19 lab=common}
C {lab_pin.sym} 200 -140 0 1 {name=l20 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 50 0 1 {name=Minjp
W=40
L=0.15
nf=10
ad=11.6
as=11.6
pd=80.58
ps=80.58
nrd="'0.14/40'"
nrs="'0.14/40'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -220 -10 0 0 {name=l21 lab=outp}
C {lab_pin.sym} -220 110 0 0 {name=l22 lab=common}
C {lab_pin.sym} -140 50 0 1 {name=l23 lab=injp}
C {lab_pin.sym} -330 50 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 50 0 0 {name=Minjn
W=40
L=0.15
nf=10
ad=11.6
as=11.6
pd=80.58
ps=80.58
nrd="'0.14/40'"
nrs="'0.14/40'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -10 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 220 110 0 1 {name=l26 lab=common}
C {lab_pin.sym} 140 50 0 0 {name=l27 lab=injn}
C {lab_pin.sym} 330 50 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 3 0 {name=Cfixed W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -80 300 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 80 300 0 1 {name=l30 lab=outn}
C {ilfd_tank_unit.sym} 0 480 0 0 {name=xbit0}
C {lab_pin.sym} -110 480 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 110 480 0 1 {name=l32 lab=outn}
C {lab_pin.sym} -40 550 0 0 {name=l33 lab=on0}
C {lab_pin.sym} 0 570 0 1 {name=l34 lab=off0}
C {lab_pin.sym} 40 550 0 1 {name=l35 lab=vss}
C {ilfd_tank_unit.sym} 0 680 0 0 {name=xbit1[1:0]}
C {lab_pin.sym} -110 680 0 0 {name=l36 lab=outp}
C {lab_pin.sym} 110 680 0 1 {name=l37 lab=outn}
C {lab_pin.sym} -40 750 0 0 {name=l38 lab=on1}
C {lab_pin.sym} 0 770 0 1 {name=l39 lab=off1}
C {lab_pin.sym} 40 750 0 1 {name=l40 lab=vss}
C {ilfd_tank_unit.sym} 0 880 0 0 {name=xbit2[3:0]}
C {lab_pin.sym} -110 880 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 110 880 0 1 {name=l42 lab=outn}
C {lab_pin.sym} -40 950 0 0 {name=l43 lab=on2}
C {lab_pin.sym} 0 970 0 1 {name=l44 lab=off2}
C {lab_pin.sym} 40 950 0 1 {name=l45 lab=vss}
C {ilfd_inv.sym} -700 480 0 0 {name=xinvert0}
C {lab_pin.sym} -780 480 0 0 {name=l46 lab=on0}
C {lab_pin.sym} -620 480 0 1 {name=l47 lab=off0}
C {lab_pin.sym} -700 430 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -700 530 0 1 {name=l49 lab=vss}
C {ilfd_inv.sym} -700 680 0 0 {name=xinvert1}
C {lab_pin.sym} -780 680 0 0 {name=l50 lab=on1}
C {lab_pin.sym} -620 680 0 1 {name=l51 lab=off1}
C {lab_pin.sym} -700 630 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} -700 730 0 1 {name=l53 lab=vss}
C {ilfd_inv.sym} -700 880 0 0 {name=xinvert2}
C {lab_pin.sym} -780 880 0 0 {name=l54 lab=on2}
C {lab_pin.sym} -620 880 0 1 {name=l55 lab=off2}
C {lab_pin.sym} -700 830 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} -700 930 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -700 2 0 {name=Rref
L=22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -760 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 700 -640 0 1 {name=l59 lab=ref}
C {lab_pin.sym} 760 -700 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=Mdiode
W=2
L=1
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.14/2'"
nrs="'0.14/2'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -760 0 1 {name=l61 lab=ref}
C {lab_pin.sym} 940 -700 0 0 {name=l62 lab=ref}
C {lab_pin.sym} 1020 -640 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1130 -700 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -700 0 0 {name=Crefcap W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 -760 0 1 {name=l65 lab=ref}
C {lab_pin.sym} 1300 -640 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -450 0 0 {name=Mtail
W=60
L=1
nf=6
ad=17.4
as=17.4
pd=120.6
ps=120.6
nrd="'0.14/60'"
nrs="'0.14/60'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -510 0 1 {name=l67 lab=sink}
C {lab_pin.sym} 640 -450 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 720 -390 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 830 -450 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=Mtailref
W=140
L=1
nf=14
ad=40.6
as=40.6
pd=281.4
ps=281.4
nrd="'0.14/140'"
nrs="'0.14/140'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -510 0 1 {name=l71 lab=sink}
C {lab_pin.sym} 940 -450 0 0 {name=l72 lab=ref}
C {lab_pin.sym} 1020 -390 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1130 -450 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=Cdecap[5:0] W=28.8 L=28.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -160 0 1 {name=l75 lab=sink}
C {lab_pin.sym} 700 -40 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=Cfixed2 W=12.1 L=12.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -160 0 1 {name=l77 lab=second}
C {lab_pin.sym} 1000 -40 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=Clink W=22.21 L=22.21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 -160 0 1 {name=l79 lab=second}
C {lab_pin.sym} 1300 -40 0 1 {name=l80 lab=vss}
C {ilfd_load_unit.sym} 700 150 0 0 {name=xsecond0}
C {lab_pin.sym} 700 70 0 1 {name=l81 lab=second}
C {lab_pin.sym} 660 220 0 0 {name=l82 lab=on0}
C {lab_pin.sym} 700 240 0 1 {name=l83 lab=off0}
C {lab_pin.sym} 740 220 0 1 {name=l84 lab=vss}
C {ilfd_load_unit.sym} 1000 150 0 0 {name=xsecond1[1:0]}
C {lab_pin.sym} 1000 70 0 1 {name=l85 lab=second}
C {lab_pin.sym} 960 220 0 0 {name=l86 lab=on1}
C {lab_pin.sym} 1000 240 0 1 {name=l87 lab=off1}
C {lab_pin.sym} 1040 220 0 1 {name=l88 lab=vss}
C {ilfd_load_unit.sym} 1300 150 0 0 {name=xsecond2[3:0]}
C {lab_pin.sym} 1300 70 0 1 {name=l89 lab=second}
C {lab_pin.sym} 1260 220 0 0 {name=l90 lab=on2}
C {lab_pin.sym} 1300 240 0 1 {name=l91 lab=off2}
C {lab_pin.sym} 1340 220 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 450 0 0 {name=Mfeed
W=48
L=0.15
nf=12
ad=13.92
as=13.92
pd=98
ps=98
nrd="'0.14/48'"
nrs="'0.14/48'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 390 0 1 {name=l93 lab=amp}
C {lab_pin.sym} 640 450 0 0 {name=l94 lab=feedgate}
C {lab_pin.sym} 720 510 0 1 {name=l95 lab=feedin}
C {lab_pin.sym} 830 450 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 450 0 0 {name=Cfeedfixed W=12.5 L=12.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 390 0 1 {name=l97 lab=amp}
C {lab_pin.sym} 1000 510 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=Mfeedtail
W=144
L=1
nf=24
ad=41.76
as=41.76
pd=290
ps=290
nrd="'0.14/144'"
nrs="'0.14/144'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 640 0 1 {name=l99 lab=feedin}
C {lab_pin.sym} 640 700 0 0 {name=l100 lab=ref}
C {lab_pin.sym} 720 760 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 830 700 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=Cfeeddecap W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 640 0 1 {name=l103 lab=feedgate}
C {lab_pin.sym} 1000 760 0 1 {name=l104 lab=vss}
C {ilfd_load_unit.sym} 700 950 0 0 {name=xfeed0}
C {lab_pin.sym} 700 870 0 1 {name=l105 lab=amp}
C {lab_pin.sym} 660 1020 0 0 {name=l106 lab=on0}
C {lab_pin.sym} 700 1040 0 1 {name=l107 lab=off0}
C {lab_pin.sym} 740 1020 0 1 {name=l108 lab=vss}
C {ilfd_load_unit.sym} 1000 950 0 0 {name=xfeed1[1:0]}
C {lab_pin.sym} 1000 870 0 1 {name=l109 lab=amp}
C {lab_pin.sym} 960 1020 0 0 {name=l110 lab=on1}
C {lab_pin.sym} 1000 1040 0 1 {name=l111 lab=off1}
C {lab_pin.sym} 1040 1020 0 1 {name=l112 lab=vss}
C {ilfd_load_unit.sym} 1300 950 0 0 {name=xfeed2[3:0]}
C {lab_pin.sym} 1300 870 0 1 {name=l113 lab=amp}
C {lab_pin.sym} 1260 1020 0 0 {name=l114 lab=on2}
C {lab_pin.sym} 1300 1040 0 1 {name=l115 lab=off2}
C {lab_pin.sym} 1340 1020 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 450 0 0 {name=Cfeedcouple W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 390 0 1 {name=l117 lab=common}
C {lab_pin.sym} 1300 510 0 1 {name=l118 lab=feedin}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 450 2 0 {name=Rfeedtop
L=11
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 390 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1600 510 0 1 {name=l120 lab=feedgate}
C {lab_pin.sym} 1660 450 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 700 2 0 {name=Rfeedbottom
L=22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 640 0 1 {name=l122 lab=feedgate}
C {lab_pin.sym} 1600 760 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1660 700 0 1 {name=l124 lab=vss}
