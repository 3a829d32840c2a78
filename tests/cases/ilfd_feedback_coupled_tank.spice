.subckt ilfd vdd vss vbn vbp injp injn k0 k1 k2 outp outn
xfeed amp feedgate feedsource vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12
xfeedcouple outp feedgate sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends ilfd
