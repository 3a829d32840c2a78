.subckt ilfd_core vdd vss vbn injp injn on0 on1 on2 outp outn second sink amp
XMfeed amp feedgate feedin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=4.64 as=4.64 pd=34 ps=34 nrd='0.14/16' nrs='0.14/16'
+ sa=0 sb=0 sd=0 mult=1 m=1
XCfeedcouple feedin common sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.ends
