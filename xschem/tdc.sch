v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inputs, each through a full stage so tap 0 sees a line edge} 240 -1160 0 0 0.35 0.35 {}
T {the stop side runs two stages longer, because the start line loses eight steps by tap 8
and the flop still counts a d edge that comes about 20 ps after its clk edge} 440 -1110 0 0 0.3 0.3 {}
T {trim, 4.2 um puts the tap-8 threshold near zero
at tt and within 6 ps of it at every corner} 1060 -940 0 0 0.3 0.3 {}
T {start line, slow} 240 -780 0 0 0.35 0.35 {}
T {stop line, fast} 240 -580 0 0 0.35 0.35 {}
T {tap flops, clk from the start line and d from the stop line
tap 8 gives sign, so taps 9 to 16 give q8 to q15} 240 -380 0 0 0.35 0.35 {}
T {wire, 20 um from each pin and 8 um for each input stage} 1500 -1160 0 0 0.3 0.3 {}
T {wire, 8 um a tap on both lines} 1900 -780 0 0 0.3 0.3 {}
T {wire, 50 um from each flop to the logic} 1900 -380 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -1000 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -970 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -940 0 0 {name=port3 lab=ref}
C {devices/ipin.sym} 80 -910 0 0 {name=port4 lab=fb}
C {devices/opin.sym} 60 -880 0 0 {name=port5 lab=q0,q1,q2,q3,q4,q5,q6,q7,q8,q9,q10,q11,q12,q13,q14,q15}
C {devices/opin.sym} 60 -850 0 0 {name=port6 lab=sign}
C {tdc_fast.sym} 300 -1000 0 0 {name=xinref}
C {devices/lab_pin.sym} 300 -1040 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 300 -960 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 260 -1000 0 0 {name=l3 lab=ref}
C {devices/lab_pin.sym} 340 -1000 0 1 {name=l4 lab=rin}
C {tdc_fast.sym} 540 -1000 0 0 {name=xdelay1}
C {devices/lab_pin.sym} 540 -1040 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 540 -960 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 500 -1000 0 0 {name=l7 lab=fb}
C {devices/lab_pin.sym} 580 -1000 0 1 {name=l8 lab=fd1}
C {tdc_fast.sym} 700 -1000 0 0 {name=xdelay2}
C {devices/lab_pin.sym} 700 -1040 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 700 -960 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 660 -1000 0 0 {name=l11 lab=fd1}
C {devices/lab_pin.sym} 740 -1000 0 1 {name=l12 lab=fd2}
C {tdc_fast.sym} 860 -1000 0 0 {name=xinfb}
C {devices/lab_pin.sym} 860 -1040 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 860 -960 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l15 lab=fd2}
C {devices/lab_pin.sym} 900 -1000 0 1 {name=l16 lab=fin}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1000 0 0 {name=trim W=4.2 L=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd="'0.14/4.2'" nrs="'0.14/4.2'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l17 lab=fd2}
C {devices/lab_pin.sym} 1120 -1030 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1120 -1000 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1120 -970 0 1 {name=l20 lab=vss}
C {tdc_slow.sym} 600 -700 0 0 {name=xs[0:16]}
C {devices/lab_pin.sym} 600 -740 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 600 -660 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 560 -700 0 0 {name=l23 lab=rin,s0,s1,s2,s3,s4,s5,s6,s7,s8,s9,s10,s11,s12,s13,s14,s15}
C {devices/lab_pin.sym} 640 -700 0 1 {name=l24 lab=s0,s1,s2,s3,s4,s5,s6,s7,s8,s9,s10,s11,s12,s13,s14,s15,s16}
C {tdc_slow.sym} 1420 -700 0 0 {name=xsend}
C {devices/lab_pin.sym} 1420 -740 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1420 -660 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l27 lab=s16}
C {devices/lab_pin.sym} 1460 -700 0 1 {name=l28 lab=send}
C {tdc_fast.sym} 600 -500 0 0 {name=xt[0:16]}
C {devices/lab_pin.sym} 600 -540 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 600 -460 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 560 -500 0 0 {name=l31 lab=fin,t0,t1,t2,t3,t4,t5,t6,t7,t8,t9,t10,t11,t12,t13,t14,t15}
C {devices/lab_pin.sym} 640 -500 0 1 {name=l32 lab=t0,t1,t2,t3,t4,t5,t6,t7,t8,t9,t10,t11,t12,t13,t14,t15,t16}
C {tdc_fast.sym} 1420 -500 0 0 {name=xtend}
C {devices/lab_pin.sym} 1420 -540 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1420 -460 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l35 lab=t16}
C {devices/lab_pin.sym} 1460 -500 0 1 {name=l36 lab=tend}
C {tdc_flop.sym} 600 -260 0 0 {name=xf[0:16:2]}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 540 -270 0 0 {name=l39 lab=t0,t2,t4,t6,t8,t10,t12,t14,t16}
C {devices/lab_pin.sym} 540 -250 0 0 {name=l40 lab=s0,s2,s4,s6,s8,s10,s12,s14,s16}
C {devices/lab_pin.sym} 660 -260 0 1 {name=l41 lab=q0,q2,q4,q6,sign,q9,q11,q13,q15}
C {tdc_odd.sym} 600 -80 0 0 {name=xf[1:15:2]}
C {devices/lab_pin.sym} 600 -140 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 540 -90 0 0 {name=l44 lab=s1,s3,s5,s7,s9,s11,s13,s15}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l45 lab=t1,t3,t5,t7,t9,t11,t13,t15}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l46 lab=q1,q3,q5,q7,q8,q10,q12,q14}
C {devices/capa.sym} 1540 -1000 0 0 {name=cref m=1 value=4f}
C {devices/lab_pin.sym} 1540 -1030 0 0 {name=l47 lab=ref}
C {devices/lab_pin.sym} 1540 -970 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 1640 -1000 0 0 {name=cfb m=1 value=4f}
C {devices/lab_pin.sym} 1640 -1030 0 0 {name=l49 lab=fb}
C {devices/lab_pin.sym} 1640 -970 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 1740 -1000 0 0 {name=crin m=1 value=1.6f}
C {devices/lab_pin.sym} 1740 -1030 0 0 {name=l51 lab=rin}
C {devices/lab_pin.sym} 1740 -970 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 1840 -1000 0 0 {name=cfd1 m=1 value=1.6f}
C {devices/lab_pin.sym} 1840 -1030 0 0 {name=l53 lab=fd1}
C {devices/lab_pin.sym} 1840 -970 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 1940 -1000 0 0 {name=cfd2 m=1 value=1.6f}
C {devices/lab_pin.sym} 1940 -1030 0 0 {name=l55 lab=fd2}
C {devices/lab_pin.sym} 1940 -970 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 2040 -1000 0 0 {name=cfin m=1 value=1.6f}
C {devices/lab_pin.sym} 2040 -1030 0 0 {name=l57 lab=fin}
C {devices/lab_pin.sym} 2040 -970 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 2300 -680 0 0 {name=cs[0:17] m=1 value=1.6f}
C {devices/lab_pin.sym} 2300 -710 0 0 {name=l59 lab=s0,s1,s2,s3,s4,s5,s6,s7,s8,s9,s10,s11,s12,s13,s14,s15,s16,send}
C {devices/lab_pin.sym} 2300 -650 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 2300 -520 0 0 {name=ct[0:17] m=1 value=1.6f}
C {devices/lab_pin.sym} 2300 -550 0 0 {name=l61 lab=t0,t1,t2,t3,t4,t5,t6,t7,t8,t9,t10,t11,t12,t13,t14,t15,t16,tend}
C {devices/lab_pin.sym} 2300 -490 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 2300 -260 0 0 {name=cq[0:15] m=1 value=10f}
C {devices/lab_pin.sym} 2300 -290 0 0 {name=l63 lab=q0,q1,q2,q3,q4,q5,q6,q7,q8,q9,q10,q11,q12,q13,q14,q15}
C {devices/lab_pin.sym} 2300 -230 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 2300 -120 0 0 {name=csign m=1 value=10f}
C {devices/lab_pin.sym} 2300 -150 0 0 {name=l65 lab=sign}
C {devices/lab_pin.sym} 2300 -90 0 0 {name=l66 lab=vss}
