.subckt bank_driver in out vdd vss

* input stage, a light load for the logic
Xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage, about 0.4 ns edges into the 0.25 pF gate of the largest coarse switch
Xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring, 5 um between the stages
Cmid mid vss 1f
.ends bank_driver
