.subckt out_buffer vdd vss vbn inp inn clk_out_p clk_out_n fb_out

* input coupling, gates biased at three quarters of the supply to give the tail device headroom at slow
Xcip inp gp sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xcin inn gn sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrt vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=22
Xrb vcm vss vss sky130_fd_pr__res_high_po_0p35 l=68
Xrgp vcm gp vss sky130_fd_pr__res_high_po_0p35 l=20
Xrgn vcm gn vss sky130_fd_pr__res_high_po_0p35 l=20

* cml stage, 400 uA tail from 40 vbn units, 1 V swing a side so the first inverters switch hard at slow-cold
Xn1 cn gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xn2 cp gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=3.48 as=4.35 pd=27.9 ps=34.9
Xrlp vdd cn vss sky130_fd_pr__res_high_po_1p41 l=9
Xrln vdd cp vss sky130_fd_pr__res_high_po_1p41 l=9

* second coupling into self-biased inverters, which set the duty cycle near 50 %
Xc2p cp ip sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xc2n cn in sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xrfp ip xp vss sky130_fd_pr__res_high_po_0p35 l=30
Xrfn in xn vss sky130_fd_pr__res_high_po_0p35 l=30
Xp2p xp ip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2p xp ip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2n xn in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2n xn in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second inverters
Xp3p yp xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3p yp xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3n yn xn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3n yn xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pair holds the two phases complementary
Xp4p yp yn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn4p yp yn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp4n yn yp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn4n yn yp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pre-drivers
Xp5p zp yp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn5p zp yp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp5n zn yn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn5n zn yn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* drivers into 50 fF
Xp6p clk_out_p zp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xn6p clk_out_p zp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xp6n clk_out_n zn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xn6n clk_out_n zn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* feedback branch on the p side, with a matching dummy on the n side
* the first inverter is skewed low so that fb_out sits high in the operating point, where the buffer rests at mid-supply
Xp7p fp yp vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xn7p fp yp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp7n fn yn vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xn7n fn yn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp8 fb_out fp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn8 fb_out fp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp8d fd fn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn8d fd fn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* dummy load, the chain clock input and its wire
Cfd fd vss 25f

* wiring, 10 um a net, mim bottom plates as 10 % of each cap on the driven side
Cbp inp vss 16f
Cbn inn vss 16f
Cgp gp vss 2f
Cgn gn vss 2f
Ccp cp vss 12f
Ccn cn vss 12f
Cip ip vss 2f
Cin in vss 2f
Cxp xp vss 2f
Cxn xn vss 2f
Cyp yp vss 2f
Cyn yn vss 2f
Czp zp vss 2f
Czn zn vss 2f
Ctail tail vss 4f
.ends out_buffer
