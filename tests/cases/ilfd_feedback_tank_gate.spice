.subckt ilfd vdd vss vbn vbp injp injn k0 k1 k2 outp outn
xfeed amp outp feedsource vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
.ends ilfd
