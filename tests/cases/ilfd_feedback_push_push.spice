.subckt ilfd_core vdd vss vbn injp injn on0 on1 on2 outp outn second sink amp
XMfeedp amp outp feedsource vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=2.32 as=2.32 pd=17 ps=17
XMfeedn amp outn feedsource vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=2.32 as=2.32 pd=17 ps=17
.ends
