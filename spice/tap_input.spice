.subckt tap_input vdd vss in out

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
.ends tap_input
