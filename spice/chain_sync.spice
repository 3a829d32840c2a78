.subckt chain_sync vdd vss clk restart hold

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
.ends chain_sync
