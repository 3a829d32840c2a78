.subckt dco_buffer vdd vss inp inn bufp bufn
xphasep vdd vss inp bufp dco_buffer_phase
xphasen vdd vss inn bufn dco_buffer_phase
* outputs 100 um each to the ilfd switch and the tap
cwirep bufp vss 20f
cwiren bufn vss 20f
.ends dco_buffer

.subckt dco_buffer_phase vdd vss in out

* ac coupling and self-biased inverter
xcouple in a sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85
xbias a b vss sky130_fd_pr__res_high_po_0p35 l=40
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* driver for the injection gate and the tap
* drives the 64 um switch gates, which need sharp edges at slow to lock
xn2 out b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=48.6 ps=48.6
.ends dco_buffer_phase
