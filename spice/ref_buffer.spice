.subckt ref_buffer vdd vss ref_in ref_clk

* input inverter, small so the pad edge is not slowed further
Xp1 mid ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1 mid ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver for the tdc start line and the logic clock
Xp2 ref_clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xn2 ref_clk mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* wiring, 50 um from the pad and 10 um inside
Cin ref_in vss 10f
Cmid mid vss 2f
.ends ref_buffer
