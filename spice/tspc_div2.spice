.subckt tspc_div2 vdd vss clk rst q

x1 vdd vss clk out rst out tspc_div2_flop

* output inverter
Xp1 q out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn1 q out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wiring, 5 um
Cq q vss 1f
.ends tspc_div2
