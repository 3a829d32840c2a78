* tspc flop, q high when d is still low at the rising edge of clk
* it does not regenerate, so an edge pair within about 2 ps of a tap threshold can leave q between the rails
.subckt tdc_flop vdd vss d clk q
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* q is driven only while clk is high and floats on its wire load until the next rising edge
xp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4 q clk n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends tdc_flop

* odd taps fall on both lines, so each reaches a rising-edge flop through its own inverter
.subckt tdc_odd vdd vss s t q
* the start inverter drives the four clk gates of the flop and the stop inverter its two d gates,
* and each presents about the gate area of an even tap's flop to its line
* the stop inverter is a little wider than that ratio, which centres the odd thresholds between their
* neighbours at tt and within 1 ps at the cold corners
xsn sr s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp sr s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtn tr t vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xtp tr t vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xflop vdd vss tr sr q tdc_flop
* wire, 2 um to the flop
csr sr vss 0.4f
ctr tr vss 0.4f
.ends tdc_odd

* line stage, one inverter a tap, about 30 ps at tt
.subckt tdc_fast vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tdc_fast

.subckt tdc_slow vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate load sets the step, 1.6 um gives 6.3 ps at tt
xload vss y vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends tdc_slow

.subckt tdc vdd vss ref fb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign

* inputs, each through a full stage so tap 0 sees a line edge
xinref vdd vss ref rin tdc_fast
* the stop side runs two stages longer, because the start line loses eight steps by tap 8
* and the flop still counts a d edge that comes about 20 ps after its clk edge
xdelay1 vdd vss fb fd1 tdc_fast
xdelay2 vdd vss fd1 fd2 tdc_fast
xinfb vdd vss fd2 fin tdc_fast
* trim, 4.2 um puts the tap-8 threshold near zero at tt and within 6 ps of it at every corner
xtrim vss fd2 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98

* start line, slow
xs0 vdd vss rin s0 tdc_slow
xs1 vdd vss s0 s1 tdc_slow
xs2 vdd vss s1 s2 tdc_slow
xs3 vdd vss s2 s3 tdc_slow
xs4 vdd vss s3 s4 tdc_slow
xs5 vdd vss s4 s5 tdc_slow
xs6 vdd vss s5 s6 tdc_slow
xs7 vdd vss s6 s7 tdc_slow
xs8 vdd vss s7 s8 tdc_slow
xs9 vdd vss s8 s9 tdc_slow
xs10 vdd vss s9 s10 tdc_slow
xs11 vdd vss s10 s11 tdc_slow
xs12 vdd vss s11 s12 tdc_slow
xs13 vdd vss s12 s13 tdc_slow
xs14 vdd vss s13 s14 tdc_slow
xs15 vdd vss s14 s15 tdc_slow
xs16 vdd vss s15 s16 tdc_slow
xsend vdd vss s16 send tdc_slow

* stop line, fast
xt0 vdd vss fin t0 tdc_fast
xt1 vdd vss t0 t1 tdc_fast
xt2 vdd vss t1 t2 tdc_fast
xt3 vdd vss t2 t3 tdc_fast
xt4 vdd vss t3 t4 tdc_fast
xt5 vdd vss t4 t5 tdc_fast
xt6 vdd vss t5 t6 tdc_fast
xt7 vdd vss t6 t7 tdc_fast
xt8 vdd vss t7 t8 tdc_fast
xt9 vdd vss t8 t9 tdc_fast
xt10 vdd vss t9 t10 tdc_fast
xt11 vdd vss t10 t11 tdc_fast
xt12 vdd vss t11 t12 tdc_fast
xt13 vdd vss t12 t13 tdc_fast
xt14 vdd vss t13 t14 tdc_fast
xt15 vdd vss t14 t15 tdc_fast
xt16 vdd vss t15 t16 tdc_fast
xtend vdd vss t16 tend tdc_fast

* tap flops, clk from the start line and d from the stop line
xf0 vdd vss t0 s0 q0 tdc_flop
xf1 vdd vss s1 t1 q1 tdc_odd
xf2 vdd vss t2 s2 q2 tdc_flop
xf3 vdd vss s3 t3 q3 tdc_odd
xf4 vdd vss t4 s4 q4 tdc_flop
xf5 vdd vss s5 t5 q5 tdc_odd
xf6 vdd vss t6 s6 q6 tdc_flop
xf7 vdd vss s7 t7 q7 tdc_odd
xf8 vdd vss t8 s8 sign tdc_flop
xf9 vdd vss s9 t9 q8 tdc_odd
xf10 vdd vss t10 s10 q9 tdc_flop
xf11 vdd vss s11 t11 q10 tdc_odd
xf12 vdd vss t12 s12 q11 tdc_flop
xf13 vdd vss s13 t13 q12 tdc_odd
xf14 vdd vss t14 s14 q13 tdc_flop
xf15 vdd vss s15 t15 q14 tdc_odd
xf16 vdd vss t16 s16 q15 tdc_flop

* wire, 20 um from each pin and 8 um for each input stage
cref ref vss 4f
cfb fb vss 4f
crin rin vss 1.6f
cfd1 fd1 vss 1.6f
cfd2 fd2 vss 1.6f
cfin fin vss 1.6f

* wire, 8 um a tap on both lines
cs0 s0 vss 1.6f
cs1 s1 vss 1.6f
cs2 s2 vss 1.6f
cs3 s3 vss 1.6f
cs4 s4 vss 1.6f
cs5 s5 vss 1.6f
cs6 s6 vss 1.6f
cs7 s7 vss 1.6f
cs8 s8 vss 1.6f
cs9 s9 vss 1.6f
cs10 s10 vss 1.6f
cs11 s11 vss 1.6f
cs12 s12 vss 1.6f
cs13 s13 vss 1.6f
cs14 s14 vss 1.6f
cs15 s15 vss 1.6f
cs16 s16 vss 1.6f
csend send vss 1.6f
ct0 t0 vss 1.6f
ct1 t1 vss 1.6f
ct2 t2 vss 1.6f
ct3 t3 vss 1.6f
ct4 t4 vss 1.6f
ct5 t5 vss 1.6f
ct6 t6 vss 1.6f
ct7 t7 vss 1.6f
ct8 t8 vss 1.6f
ct9 t9 vss 1.6f
ct10 t10 vss 1.6f
ct11 t11 vss 1.6f
ct12 t12 vss 1.6f
ct13 t13 vss 1.6f
ct14 t14 vss 1.6f
ct15 t15 vss 1.6f
ct16 t16 vss 1.6f
ctend tend vss 1.6f

* wire, 50 um from each flop to the logic
cq0 q0 vss 10f
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f
cq4 q4 vss 10f
cq5 q5 vss 10f
cq6 q6 vss 10f
cq7 q7 vss 10f
cq8 q8 vss 10f
cq9 q9 vss 10f
cq10 q10 vss 10f
cq11 q11 vss 10f
cq12 q12 vss 10f
cq13 q13 vss 10f
cq14 q14 vss 10f
cq15 q15 vss 10f
csign sign vss 10f
.ends tdc
