.subckt ilfd vdd vss vbn vbp injp injn k0 k1 k2 outp outn
xnp outp outn second vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
xpp outp outn amp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=15
xfeed amp common feedsource vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
xfeedtail feedsource ref vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8
xinjp outp injp common vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16
.ends ilfd
