.subckt tspc_div2_flop vdd vss clk d rst qb

* precharged p stage, wide because it must settle in one low phase at 3.3 GHz slow-cold
Xp1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2 a clk s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* evaluate stage
* rst discharges b in the high phase, so the reset is synchronous and sets qb high
Xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn2 b a s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 b rst s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn4 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch
Xp5 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn5 qb b s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6 s3 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring, 5 um a net
Ca a vss 1f
Cb b vss 1f
Cqb qb vss 1f
.ends tspc_div2_flop

.subckt tspc_div2 vdd vss clk rst q

x1 vdd vss clk out rst out tspc_div2_flop

* output inverter
Xp1 q out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn1 q out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wiring, 5 um
Cq q vss 1f
.ends tspc_div2

.subckt tspc_div2_sync vdd vss clk restart hold

* flops run on the falling clk edge, so hold changes in the low phase, clear of the evaluate edge of tspc_div2
Xp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* five flops, the first two against metastability, the rest set the restart latency near one reference period
x1 vdd vss clkb restart vss hold1 tspc_div2_flop
x2 vdd vss clkb hold1 vss hold2 tspc_div2_flop
x3 vdd vss clkb hold2 vss hold3 tspc_div2_flop
x4 vdd vss clkb hold3 vss hold4 tspc_div2_flop
x5 vdd vss clkb hold4 vss hold_b tspc_div2_flop

* hold is restart delayed, the odd count of flops inverts it once more
Xp2 hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wiring, 5 um a net and 30 um of clkb
Cclkb clkb vss 6f
Chold1 hold1 vss 1f
Chold2 hold2 vss 1f
Chold3 hold3 vss 1f
Chold4 hold4 vss 1f
Chold_b hold_b vss 1f
.ends tspc_div2_sync

.subckt tspc_div2_input vdd vss in out

* ac coupling and a self-biased inverter restore a clock of reduced swing or skewed duty
* low-threshold devices keep gain at 3.3 GHz in the slow-cold corner
Xc in a sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xr a b vss sky130_fd_pr__res_high_po_0p35 l=20
Xp1 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn1 b a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn2 out b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wiring, 5 um a net, mim bottom plate on the input
Cin in vss 10f
Ca a vss 1f
Cb b vss 1f
Cout out vss 1f
.ends tspc_div2_input
