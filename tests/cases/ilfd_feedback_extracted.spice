* excerpt of ilfd_core as extracted by Magic (signoff extract, commit d1a9511), with the common-gate amplifier, its coupling capacitor X190 and the wiring capacitors on its nodes
.subckt ilfd_core vdd vss vbn injp injn on0 on1 on2 outp outn second sink amp
X2 common injn outn vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 feedin ref vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X32 amp feedgate feedin vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X36 feedin feedgate amp vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X96 common injp outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X105 feedgate vss vss sky130_fd_pr__res_high_po_0p35 l=22
X108 common outp sky130_fd_pr__cap_mim_m3_1 l=19.3 w=19.3
X171 feedgate vdd vss sky130_fd_pr__res_high_po_0p35 l=11
X190 common feedin sky130_fd_pr__cap_mim_m3_1 l=40 w=40
X232 feedgate vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X242 common outn sky130_fd_pr__cap_mim_m3_1 l=19.3 w=19.3
Cw1 amp feedin 8.78393e-15
Cw29 common feedgate 1.02e-18
Cw30 common feedin 1.3909e-13
Cw33 common outn 4.09897e-14
Cw34 common outp 4.11092e-14
Cw36 common vss 9.73488e-15
Cw37 feedgate feedin 2.27611e-15
.ends ilfd_core
