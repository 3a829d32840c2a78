.subckt dco_core vdd vss vbp outp outn

* local 100 uA mirror, because the 10 uA unit alone would take 100 ns to settle the tail gate
Xmref vbl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xmrefn vbl vbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xmgaten vtg vbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xmgate vtg vtg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* 2.9 mA tail at tt, 36 times the diode but at a lower drain voltage
Xmtail tail vtg vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=1 nf=72 ad=104.4 as=107.3 pd=740.9 ps=761.5

* cross-coupled pairs
* low-threshold pmos because a regular one leaves the tail in triode at 1.71 V
Xmp1 outp outn tail vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
Xmp2 outn outp tail vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
Xmn1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
Xmn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* tank, centre tap left open because the pairs set the common mode
Xcoil outp outn ct vss sky130_fd_pr__ind_03_90
* 442 fF each, placed in opposite sense to keep the nodes matched
Xcfix1 outp outn sky130_fd_pr__cap_mim_m3_1 w=14.72 l=14.72
Xcfix2 outn outp sky130_fd_pr__cap_mim_m3_1 w=14.72 l=14.72

* wiring, 40 um from the pairs to the coil
Cwp outp vss 8f
Cwn outn vss 8f
Cwt tail vss 4f
Cwg vtg vss 4f
.ends dco_core

.subckt dco_coarse vdd vss outp outn s0 s1 s2 s3 s4 s5 s6

* bit 0, 1 unit of 14.6 fF a side
* every device is n unit devices with their own junctions, so the bits stay binary
Xcp0_0 outp xp0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn0_0 outn xn0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
* series switch about 200 ohm a unit, unit q near 40
Xmsw0 xp0 s0 xn0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* plates held at vss when on and pulled to vdd when off through 150 kohm of poly a
* unit, 3 ns of settling; poly because a pmos drain on the plate rectifies the swing
* and a long pmos loads the bank driver with its gate
Xmdp0 xp0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdn0 xn0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrup0 xp0 dp0 vss sky130_fd_pr__res_high_po w=0.35 l=148
Xrun0 xn0 dn0 vss sky130_fd_pr__res_high_po w=0.35 l=148
Xmup0 dp0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmun0 dn0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wiring, 3 um of plate net a unit
Cwxp0 xp0 vss 0.6f
Cwxn0 xn0 vss 0.6f

* bit 1, 2 units of 14.6 fF a side
Xcp1_0 outp xp1 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn1_0 outn xn1 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp1_1 outp xp1 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn1_1 outn xn1 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xmsw1 xp1 s1 xn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xmdp1 xp1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xmdn1 xn1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xrup1 xp1 dp1 vss sky130_fd_pr__res_high_po w=0.7 l=148
Xrun1 xn1 dn1 vss sky130_fd_pr__res_high_po w=0.7 l=148
Xmup1 dp1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xmun1 dn1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
Cwxp1 xp1 vss 1.2f
Cwxn1 xn1 vss 1.2f

* bit 2, 4 units of 14.6 fF a side
Xcp2_0 outp xp2 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn2_0 outn xn2 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp2_1 outp xp2 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn2_1 outn xn2 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp2_2 outp xp2 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn2_2 outn xn2 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp2_3 outp xp2 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn2_3 outn xn2 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xmsw2 xp2 s2 xn2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
Xmdp2 xp2 s2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
Xmdn2 xn2 s2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
Xrup2 xp2 dp2 vss sky130_fd_pr__res_high_po w=1.4 l=148
Xrun2 xn2 dn2 vss sky130_fd_pr__res_high_po w=1.4 l=148
Xmup2 dp2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=6.32 ps=6.32
Xmun2 dn2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=6.32 ps=6.32
Cwxp2 xp2 vss 2.4f
Cwxn2 xn2 vss 2.4f

* bit 3, 8 units of 14.6 fF a side
Xcp3_0 outp xp3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn3_0 outn xn3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp3_1 outp xp3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn3_1 outn xn3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp3_2 outp xp3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn3_2 outn xn3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp3_3 outp xp3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn3_3 outn xn3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp3_4 outp xp3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn3_4 outn xn3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp3_5 outp xp3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn3_5 outn xn3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp3_6 outp xp3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn3_6 outn xn3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp3_7 outp xp3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn3_7 outn xn3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xmsw3 xp3 s3 xn3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
Xmdp3 xp3 s3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
Xmdn3 xn3 s3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
Xrup3 xp3 dp3 vss sky130_fd_pr__res_high_po w=2.8 l=148
Xrun3 xn3 dn3 vss sky130_fd_pr__res_high_po w=2.8 l=148
Xmup3 dp3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=12.64 ps=12.64
Xmun3 dn3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=12.64 ps=12.64
Cwxp3 xp3 vss 4.8f
Cwxn3 xn3 vss 4.8f

* bit 4, 16 units of 14.6 fF a side
Xcp4_0 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_0 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_1 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_1 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_2 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_2 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_3 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_3 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_4 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_4 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_5 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_5 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_6 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_6 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_7 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_7 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_8 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_8 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_9 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_9 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_10 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_10 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_11 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_11 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_12 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_12 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_13 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_13 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_14 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_14 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp4_15 outp xp4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn4_15 outn xn4 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xmsw4 xp4 s4 xn4 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
Xmdp4 xp4 s4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=22.72 ps=22.72
Xmdn4 xn4 s4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=22.72 ps=22.72
Xrup4 xp4 dp4 vss sky130_fd_pr__res_high_po w=5.6 l=148
Xrun4 xn4 dn4 vss sky130_fd_pr__res_high_po w=5.6 l=148
Xmup4 dp4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=25.28 ps=25.28
Xmun4 dn4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=25.28 ps=25.28
Cwxp4 xp4 vss 9.6f
Cwxn4 xn4 vss 9.6f

* bit 5, 32 units of 14.6 fF a side
Xcp5_0 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_0 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_1 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_1 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_2 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_2 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_3 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_3 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_4 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_4 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_5 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_5 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_6 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_6 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_7 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_7 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_8 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_8 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_9 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_9 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_10 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_10 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_11 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_11 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_12 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_12 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_13 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_13 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_14 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_14 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_15 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_15 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_16 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_16 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_17 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_17 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_18 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_18 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_19 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_19 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_20 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_20 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_21 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_21 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_22 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_22 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_23 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_23 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_24 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_24 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_25 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_25 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_26 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_26 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_27 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_27 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_28 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_28 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_29 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_29 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_30 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_30 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp5_31 outp xp5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn5_31 outn xn5 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xmsw5 xp5 s5 xn5 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
Xmdp5 xp5 s5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=45.44 ps=45.44
Xmdn5 xn5 s5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=45.44 ps=45.44
Xrup5 xp5 dp5 vss sky130_fd_pr__res_high_po w=11.2 l=148
Xrun5 xn5 dn5 vss sky130_fd_pr__res_high_po w=11.2 l=148
Xmup5 dp5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=50.56 ps=50.56
Xmun5 dn5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=50.56 ps=50.56
Cwxp5 xp5 vss 19.2f
Cwxn5 xn5 vss 19.2f

* bit 6, 64 units of 14.6 fF a side
Xcp6_0 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_0 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_1 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_1 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_2 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_2 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_3 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_3 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_4 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_4 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_5 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_5 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_6 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_6 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_7 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_7 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_8 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_8 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_9 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_9 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_10 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_10 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_11 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_11 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_12 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_12 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_13 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_13 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_14 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_14 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_15 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_15 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_16 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_16 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_17 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_17 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_18 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_18 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_19 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_19 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_20 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_20 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_21 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_21 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_22 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_22 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_23 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_23 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_24 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_24 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_25 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_25 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_26 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_26 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_27 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_27 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_28 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_28 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_29 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_29 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_30 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_30 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_31 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_31 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_32 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_32 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_33 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_33 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_34 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_34 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_35 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_35 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_36 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_36 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_37 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_37 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_38 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_38 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_39 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_39 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_40 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_40 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_41 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_41 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_42 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_42 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_43 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_43 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_44 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_44 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_45 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_45 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_46 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_46 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_47 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_47 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_48 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_48 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_49 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_49 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_50 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_50 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_51 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_51 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_52 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_52 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_53 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_53 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_54 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_54 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_55 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_55 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_56 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_56 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_57 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_57 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_58 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_58 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_59 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_59 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_60 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_60 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_61 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_61 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_62 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_62 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcp6_63 outp xp6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xcn6_63 outn xn6 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55
Xmsw6 xp6 s6 xn6 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
Xmdp6 xp6 s6 vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=1 ad=7.795 as=7.795 pd=90.88 ps=90.88
Xmdn6 xn6 s6 vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=1 ad=7.795 as=7.795 pd=90.88 ps=90.88
Xrup6 xp6 dp6 vss sky130_fd_pr__res_high_po w=22.4 l=148
Xrun6 xn6 dn6 vss sky130_fd_pr__res_high_po w=22.4 l=148
Xmup6 dp6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=101.1 ps=101.1
Xmun6 dn6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=101.1 ps=101.1
Cwxp6 xp6 vss 38.4f
Cwxn6 xn6 vss 38.4f
.ends dco_coarse

.subckt dco_fine_unit vdd vss outp outn ctl

* series mim of 9.2 fF shrinks the varactor step to about 115 kHz
Xcsp outp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcsn outn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* nmos varactor, inverted with ctl low and depleted with ctl high
Xmvp ctl ap ctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvn ctl an ctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate bias to vdd through poly, which has no junction to rectify the swing;
* about 148 kohm, for a 2.1 ns settling at a small loss
Xrbp ap vdd vss sky130_fd_pr__res_high_po_0p35 l=148
Xrbn an vdd vss sky130_fd_pr__res_high_po_0p35 l=148

* wiring, 5 um a gate net
Cwap ap vss 1f
Cwan an vss 1f
.ends dco_fine_unit

.subckt dco vdd vss vbp c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 outp outn

Xcore vdd vss vbp outp outn dco_core

* coarse bank, a high bit adds capacitance
Xcoarse vdd vss outp outn s0 s1 s2 s3 s4 s5 s6 dco_coarse
Xdc0 c0 s0 vdd vss bank_driver
Xdc1 c1 s1 vdd vss bank_driver
Xdc2 c2 s2 vdd vss bank_driver
Xdc3 c3 s3 vdd vss bank_driver
Xdc4 c4 s4 vdd vss bank_driver
Xdc5 c5 s5 vdd vss bank_driver
Xdc6 c6 s6 vdd vss bank_driver

* fine bank, a high bit removes capacitance
Xdf0 f0 t0 vdd vss bank_driver
Xfu0 vdd vss outp outn t0 dco_fine_unit
Xdf1 f1 t1 vdd vss bank_driver
Xfu1 vdd vss outp outn t1 dco_fine_unit
Xdf2 f2 t2 vdd vss bank_driver
Xfu2 vdd vss outp outn t2 dco_fine_unit
Xdf3 f3 t3 vdd vss bank_driver
Xfu3 vdd vss outp outn t3 dco_fine_unit
Xdf4 f4 t4 vdd vss bank_driver
Xfu4 vdd vss outp outn t4 dco_fine_unit
Xdf5 f5 t5 vdd vss bank_driver
Xfu5 vdd vss outp outn t5 dco_fine_unit
Xdf6 f6 t6 vdd vss bank_driver
Xfu6 vdd vss outp outn t6 dco_fine_unit
Xdf7 f7 t7 vdd vss bank_driver
Xfu7 vdd vss outp outn t7 dco_fine_unit
Xdf8 f8 t8 vdd vss bank_driver
Xfu8 vdd vss outp outn t8 dco_fine_unit
Xdf9 f9 t9 vdd vss bank_driver
Xfu9 vdd vss outp outn t9 dco_fine_unit
Xdf10 f10 t10 vdd vss bank_driver
Xfu10 vdd vss outp outn t10 dco_fine_unit
Xdf11 f11 t11 vdd vss bank_driver
Xfu11 vdd vss outp outn t11 dco_fine_unit
Xdf12 f12 t12 vdd vss bank_driver
Xfu12 vdd vss outp outn t12 dco_fine_unit
Xdf13 f13 t13 vdd vss bank_driver
Xfu13 vdd vss outp outn t13 dco_fine_unit
Xdf14 f14 t14 vdd vss bank_driver
Xfu14 vdd vss outp outn t14 dco_fine_unit
Xdf15 f15 t15 vdd vss bank_driver
Xfu15 vdd vss outp outn t15 dco_fine_unit
Xdf16 f16 t16 vdd vss bank_driver
Xfu16 vdd vss outp outn t16 dco_fine_unit
Xdf17 f17 t17 vdd vss bank_driver
Xfu17 vdd vss outp outn t17 dco_fine_unit
Xdf18 f18 t18 vdd vss bank_driver
Xfu18 vdd vss outp outn t18 dco_fine_unit
Xdf19 f19 t19 vdd vss bank_driver
Xfu19 vdd vss outp outn t19 dco_fine_unit
Xdf20 f20 t20 vdd vss bank_driver
Xfu20 vdd vss outp outn t20 dco_fine_unit
Xdf21 f21 t21 vdd vss bank_driver
Xfu21 vdd vss outp outn t21 dco_fine_unit
Xdf22 f22 t22 vdd vss bank_driver
Xfu22 vdd vss outp outn t22 dco_fine_unit
Xdf23 f23 t23 vdd vss bank_driver
Xfu23 vdd vss outp outn t23 dco_fine_unit
Xdf24 f24 t24 vdd vss bank_driver
Xfu24 vdd vss outp outn t24 dco_fine_unit
Xdf25 f25 t25 vdd vss bank_driver
Xfu25 vdd vss outp outn t25 dco_fine_unit
Xdf26 f26 t26 vdd vss bank_driver
Xfu26 vdd vss outp outn t26 dco_fine_unit
Xdf27 f27 t27 vdd vss bank_driver
Xfu27 vdd vss outp outn t27 dco_fine_unit
Xdf28 f28 t28 vdd vss bank_driver
Xfu28 vdd vss outp outn t28 dco_fine_unit
Xdf29 f29 t29 vdd vss bank_driver
Xfu29 vdd vss outp outn t29 dco_fine_unit
Xdf30 f30 t30 vdd vss bank_driver
Xfu30 vdd vss outp outn t30 dco_fine_unit
Xdf31 f31 t31 vdd vss bank_driver
Xfu31 vdd vss outp outn t31 dco_fine_unit
Xdf32 f32 t32 vdd vss bank_driver
Xfu32 vdd vss outp outn t32 dco_fine_unit
Xdf33 f33 t33 vdd vss bank_driver
Xfu33 vdd vss outp outn t33 dco_fine_unit
Xdf34 f34 t34 vdd vss bank_driver
Xfu34 vdd vss outp outn t34 dco_fine_unit
Xdf35 f35 t35 vdd vss bank_driver
Xfu35 vdd vss outp outn t35 dco_fine_unit
Xdf36 f36 t36 vdd vss bank_driver
Xfu36 vdd vss outp outn t36 dco_fine_unit
Xdf37 f37 t37 vdd vss bank_driver
Xfu37 vdd vss outp outn t37 dco_fine_unit
Xdf38 f38 t38 vdd vss bank_driver
Xfu38 vdd vss outp outn t38 dco_fine_unit
Xdf39 f39 t39 vdd vss bank_driver
Xfu39 vdd vss outp outn t39 dco_fine_unit
Xdf40 f40 t40 vdd vss bank_driver
Xfu40 vdd vss outp outn t40 dco_fine_unit
Xdf41 f41 t41 vdd vss bank_driver
Xfu41 vdd vss outp outn t41 dco_fine_unit
Xdf42 f42 t42 vdd vss bank_driver
Xfu42 vdd vss outp outn t42 dco_fine_unit
Xdf43 f43 t43 vdd vss bank_driver
Xfu43 vdd vss outp outn t43 dco_fine_unit
Xdf44 f44 t44 vdd vss bank_driver
Xfu44 vdd vss outp outn t44 dco_fine_unit
Xdf45 f45 t45 vdd vss bank_driver
Xfu45 vdd vss outp outn t45 dco_fine_unit
Xdf46 f46 t46 vdd vss bank_driver
Xfu46 vdd vss outp outn t46 dco_fine_unit
Xdf47 f47 t47 vdd vss bank_driver
Xfu47 vdd vss outp outn t47 dco_fine_unit
Xdf48 f48 t48 vdd vss bank_driver
Xfu48 vdd vss outp outn t48 dco_fine_unit
Xdf49 f49 t49 vdd vss bank_driver
Xfu49 vdd vss outp outn t49 dco_fine_unit
Xdf50 f50 t50 vdd vss bank_driver
Xfu50 vdd vss outp outn t50 dco_fine_unit
Xdf51 f51 t51 vdd vss bank_driver
Xfu51 vdd vss outp outn t51 dco_fine_unit
Xdf52 f52 t52 vdd vss bank_driver
Xfu52 vdd vss outp outn t52 dco_fine_unit
Xdf53 f53 t53 vdd vss bank_driver
Xfu53 vdd vss outp outn t53 dco_fine_unit
Xdf54 f54 t54 vdd vss bank_driver
Xfu54 vdd vss outp outn t54 dco_fine_unit
Xdf55 f55 t55 vdd vss bank_driver
Xfu55 vdd vss outp outn t55 dco_fine_unit
Xdf56 f56 t56 vdd vss bank_driver
Xfu56 vdd vss outp outn t56 dco_fine_unit
Xdf57 f57 t57 vdd vss bank_driver
Xfu57 vdd vss outp outn t57 dco_fine_unit
Xdf58 f58 t58 vdd vss bank_driver
Xfu58 vdd vss outp outn t58 dco_fine_unit
Xdf59 f59 t59 vdd vss bank_driver
Xfu59 vdd vss outp outn t59 dco_fine_unit
Xdf60 f60 t60 vdd vss bank_driver
Xfu60 vdd vss outp outn t60 dco_fine_unit
Xdf61 f61 t61 vdd vss bank_driver
Xfu61 vdd vss outp outn t61 dco_fine_unit
Xdf62 f62 t62 vdd vss bank_driver
Xfu62 vdd vss outp outn t62 dco_fine_unit
Xdf63 f63 t63 vdd vss bank_driver
Xfu63 vdd vss outp outn t63 dco_fine_unit

* wiring, 110 um of tank net a side round the banks and to the buffer
Cwp outp vss 22f
Cwn outn vss 22f
* wiring, 40 um a coarse switch gate and 60 um a fine control net
Cws0 s0 vss 8f
Cws1 s1 vss 8f
Cws2 s2 vss 8f
Cws3 s3 vss 8f
Cws4 s4 vss 8f
Cws5 s5 vss 8f
Cws6 s6 vss 8f
Cwt0 t0 vss 12f
Cwt1 t1 vss 12f
Cwt2 t2 vss 12f
Cwt3 t3 vss 12f
Cwt4 t4 vss 12f
Cwt5 t5 vss 12f
Cwt6 t6 vss 12f
Cwt7 t7 vss 12f
Cwt8 t8 vss 12f
Cwt9 t9 vss 12f
Cwt10 t10 vss 12f
Cwt11 t11 vss 12f
Cwt12 t12 vss 12f
Cwt13 t13 vss 12f
Cwt14 t14 vss 12f
Cwt15 t15 vss 12f
Cwt16 t16 vss 12f
Cwt17 t17 vss 12f
Cwt18 t18 vss 12f
Cwt19 t19 vss 12f
Cwt20 t20 vss 12f
Cwt21 t21 vss 12f
Cwt22 t22 vss 12f
Cwt23 t23 vss 12f
Cwt24 t24 vss 12f
Cwt25 t25 vss 12f
Cwt26 t26 vss 12f
Cwt27 t27 vss 12f
Cwt28 t28 vss 12f
Cwt29 t29 vss 12f
Cwt30 t30 vss 12f
Cwt31 t31 vss 12f
Cwt32 t32 vss 12f
Cwt33 t33 vss 12f
Cwt34 t34 vss 12f
Cwt35 t35 vss 12f
Cwt36 t36 vss 12f
Cwt37 t37 vss 12f
Cwt38 t38 vss 12f
Cwt39 t39 vss 12f
Cwt40 t40 vss 12f
Cwt41 t41 vss 12f
Cwt42 t42 vss 12f
Cwt43 t43 vss 12f
Cwt44 t44 vss 12f
Cwt45 t45 vss 12f
Cwt46 t46 vss 12f
Cwt47 t47 vss 12f
Cwt48 t48 vss 12f
Cwt49 t49 vss 12f
Cwt50 t50 vss 12f
Cwt51 t51 vss 12f
Cwt52 t52 vss 12f
Cwt53 t53 vss 12f
Cwt54 t54 vss 12f
Cwt55 t55 vss 12f
Cwt56 t56 vss 12f
Cwt57 t57 vss 12f
Cwt58 t58 vss 12f
Cwt59 t59 vss 12f
Cwt60 t60 vss 12f
Cwt61 t61 vss 12f
Cwt62 t62 vss 12f
Cwt63 t63 vss 12f
.ends dco
