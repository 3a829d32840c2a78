.subckt ilfd_core vdd vss vbn injp injn on0 on1 on2 outp outn second sink amp
*.PININFO vdd:B vss:B vbn:I injp:I injn:I on0:I on1:I on2:I outp:B outn:B second:B sink:B amp:B
XMpp outp outn amp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=15 ad=17.4 as=17.4 pd=120.6 ps=120.6 nrd='0.14/60' nrs='0.14/60' sa=0
+ sb=0 sd=0 mult=1 m=1
XMnp outp outn second vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=8 ad=9.28 as=9.28 pd=65 ps=65 nrd='0.14/32' nrs='0.14/32' sa=0
+ sb=0 sd=0 mult=1 m=1
XCteep common outp sky130_fd_pr__cap_mim_m3_1 W=18.5 L=18.5 MF=1 m=1
XMinjp outp injp common vss sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=16 ad=18.56 as=18.56 pd=129 ps=129 nrd='0.14/64' nrs='0.14/64' sa=0
+ sb=0 sd=0 mult=1 m=1
XMfeed amp feedgate feedin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=4.64 as=4.64 pd=34 ps=34 nrd='0.14/16' nrs='0.14/16'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMfeedtail feedin ref vss vss sky130_fd_pr__nfet_01v8 L=1 W=48 nf=8 ad=13.92 as=13.92 pd=97 ps=97 nrd='0.14/48' nrs='0.14/48' sa=0
+ sb=0 sd=0 mult=1 m=1
XCfeeddecap feedgate vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xfeed0 amp on0 off0 vss ilfd_load_unit
XCfeedcouple common feedin sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XRfeedtop vdd feedgate vss sky130_fd_pr__res_high_po_0p35 L=11 mult=1 m=1
.ends
