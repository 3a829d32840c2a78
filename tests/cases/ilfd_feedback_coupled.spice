.subckt ilfd vdd vss vbn vbp injp injn k0 k1 k2 outp outn
xnp outp outn second vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
xpp outp outn amp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=15
xfeed amp feedgate feedsource vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12
xfeedcouple common feedgate sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xfeedbias feedgate feedref vss sky130_fd_pr__res_high_po_0p35 l=100
xfeedtail feedsource ref vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=24
xinjp outp injp common vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16
.ends ilfd
