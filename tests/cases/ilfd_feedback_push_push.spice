.subckt ilfd vdd vss vbn vbp injp injn k0 k1 k2 outp outn
xfeedp amp outp feedsource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
xfeedn amp outn feedsource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
.ends ilfd
