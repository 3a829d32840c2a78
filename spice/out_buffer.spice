.subckt out_buffer vdd vss vbn inp inn clk_out_p clk_out_n fb_out

* input coupling, gates biased at three quarters of the supply to give the tail device headroom at slow
Xcip inp gp sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xcin inn gn sky130_fd_pr__cap_mim_m3_1 w=9 l=9
Xrt vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=22
Xrb vcm vss vss sky130_fd_pr__res_high_po_0p35 l=68
Xrgp vcm gp vss sky130_fd_pr__res_high_po_0p35 l=20
Xrgn vcm gn vss sky130_fd_pr__res_high_po_0p35 l=20

* cml stage, 400 uA tail from 40 vbn units, 1 V swing a side so the first inverters switch hard at slow-cold
Xn1 cn gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xn2 cp gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=3.48 as=4.35 pd=27.9 ps=34.9
Xrlp vdd cn vss sky130_fd_pr__res_high_po_1p41 l=9
Xrln vdd cp vss sky130_fd_pr__res_high_po_1p41 l=9

* second coupling into the first inverters, whose decision level is the duty loop's output
Xc2p cp ip sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xc2n cn in sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 4 k with the 0.1 pF coupling puts the loop's third pole near 350 MHz and costs the 1 GHz signal about 6 %
Xrbp vcp ip vss sky130_fd_pr__res_high_po_0p35 l=4.5
Xrbn vcn in vss sky130_fd_pr__res_high_po_0p35 l=4.5
Xp2p xp ip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2p xp ip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2n xn in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2n xn in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second inverters
Xp3p yp xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3p yp xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3n yn xn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3n yn xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pre-drivers
Xp5p zp yp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn5p zp yp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp5n zn yn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn5n zn yn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* drivers into 50 fF
Xp6p clk_out_p zp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xn6p clk_out_p zp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xp6n clk_out_n zn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xn6n clk_out_n zn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* feedback branch, with a matching dummy on the other side
* The branch is ac coupled from yn, so the chain's clock input rests at a rail in the operating point
* whatever level the duty loops hold the main path at. Three inversions from yn put fb_out in phase
* with clk_out_p. The first inverter is biased by its own feedback resistor and a pull-up of three times
* that value, which holds fp 0.2 to 0.3 V below mid-supply at rest, so fb_out rests low in every mismatch
* sample. Self-bias alone left fp on the next inverter's threshold and fb_out at 0.5 V in one slow sample,
* and the chain's half-clocked flops then stopped gmin and source stepping.
Xcfp yn fa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrfp fp fa vss sky130_fd_pr__res_high_po_0p35 l=30
Xrup vdd fa vss sky130_fd_pr__res_high_po_0p35 l=90
Xp7p fp fa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn7p fp fa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp8p fq fp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn8p fq fp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp9p fb_out fq vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn9p fb_out fq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcfn yp da sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrfn dp da vss sky130_fd_pr__res_high_po_0p35 l=30
Xrun vdd da vss sky130_fd_pr__res_high_po_0p35 l=90
Xp7n dp da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn7n dp da vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp8n dq dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn8n dq dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp9n dd dq vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn9n dd dq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* dummy load, the chain clock input and its wire
Cdd dd vss 25f

* duty loops, one a side
* Each output is averaged by an rc and compared with half the supply, and the integrated error moves the
* decision level of that side's first inverter. The dc operating point already holds each output at
* half supply, so the loop starts with the static offsets nulled and only corrects the edges' asymmetry.
* reference, 56 k a leg for 15 uA, long enough to match within 0.5 %
Xrrt vdd vref vss sky130_fd_pr__res_high_po_0p35 l=60
Xrrb vref vss vss sky130_fd_pr__res_high_po_0p35 l=60
Xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* averaging, 30 k into the amplifier's gate for about 2 ns
* The resistor is long so that its current drops the driver only about 10 mV off either rail, which
* the loop would otherwise read as duty.
Xrsp clk_out_p sp vss sky130_fd_pr__res_high_po_0p35 l=32
Xrsn clk_out_n sn vss sky130_fd_pr__res_high_po_0p35 l=32

* error amplifiers
* The 20 k between the sources keeps the pair linear over the 0.4 V ripple of the average, so that the
* mirror's mismatch does not turn into a duty error. Split 4 um by 2 um tails of 20 uA match within 1 %,
* and the 8 um by 1 um low-threshold pairs keep them in saturation at slow and cold. The mirrors are kept
* short, because 1 um ones stopped the operating point of the whole deck from converging at slow.
* The output falls as the sensed average rises.
Xtp1 sp1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtp2 sp2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdegp sp1 sp2 vss sky130_fd_pr__res_high_po_0p35 l=21.5
Xap1 mp vref sp1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xap2 vcp sp sp2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xmp1 mp mp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xmp2 vcp mp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xtn1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtn2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdegn sn1 sn2 vss sky130_fd_pr__res_high_po_0p35 l=21.5
Xan1 mn vref sn1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xan2 vcn sn sn2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xmn1 mn mn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xmn2 vcn mn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* 0.2 pF integrators put the crossover near 40 MHz, half the averaging pole, so the loop settles within
* about 20 ns without ringing at slow and cold
Xintp vcp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xintn vcn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wiring, 10 um a net, mim bottom plates as 10 % of each cap on the driven side
Cbp inp vss 16f
Cbn inn vss 16f
Cvcm vcm vss 2f
Cgp gp vss 2f
Cgn gn vss 2f
Ccp cp vss 12f
Ccn cn vss 12f
Cip ip vss 2f
Cin in vss 2f
Cxp xp vss 2f
Cxn xn vss 2f
Cyp yp vss 2f
Cyn yn vss 2f
Czp zp vss 2f
Czn zn vss 2f
Ctail tail vss 4f
Cfa fa vss 2f
Cfp fp vss 2f
Cfq fq vss 2f
Cda da vss 2f
Cdp dp vss 2f
Cdq dq vss 2f
* duty loops, 20 um a net
Cvref vref vss 4f
Csp sp vss 4f
Csn sn vss 4f
Cvcp vcp vss 4f
Cvcn vcn vss 4f
Cmp mp vss 4f
Cmn mn vss 4f
Csp1 sp1 vss 4f
Csp2 sp2 vss 4f
Csn1 sn1 vss 4f
Csn2 sn2 vss 4f
.ends out_buffer
