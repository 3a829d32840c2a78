spur bench
.include "spur_header.spice"
.include "spur_cells.spice"
.include "spur_levels.spice"
.options method=trap klu

.param logic_ohms=1k wire_load=40f
.param bond_henry=1n bond_ohms=0.3

* board supply, then one bond wire and package pin on each rail
vboard board 0 {vdd}
lvdd board vdd_pin {bond_henry}
rvdd vdd_pin vdd {bond_ohms}
lvss 0 vss_pin {bond_henry}
rvss vss_pin vss {bond_ohms}

* on-chip decoupling, 100 mim units of 30 by 30 um
xdecap0 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap12 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap13 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap14 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap15 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap16 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap17 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap18 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap19 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap20 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap21 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap22 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap23 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap24 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap25 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap26 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap27 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap28 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap29 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap30 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap31 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap32 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap33 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap34 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap35 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap36 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap37 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap38 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap39 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap40 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap41 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap42 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap43 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap44 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap45 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap46 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap47 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap48 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap49 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap50 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap51 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap52 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap53 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap54 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap55 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap56 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap57 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap58 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap59 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap60 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap61 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap62 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap63 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap64 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap65 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap66 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap67 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap68 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap69 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap70 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap71 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap72 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap73 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap74 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap75 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap76 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap77 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap78 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap79 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap80 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap81 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap82 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap83 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap84 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap85 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap86 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap87 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap88 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap89 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap90 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap91 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap92 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap93 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap94 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap95 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap96 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap97 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap98 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap99 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* dco on the shared rails, its current read through a zero-volt source
vdco_meter vdd vdd_dco 0
xbias vdd vss vbn vbp bias
xdco vdd_dco vss vbp c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ dco_p dco_n dco

* loads as in the analog top level
cdco_p dco_p vss 10f
cdco_n dco_n vss 10f
xbuf vdd vss dco_p dco_n bufp bufn dco_buffer
cinj_p bufp vss 30f
cinj_n bufn vss 30f
* the ilfd has a bias of its own so that its start-up does not pull the dco
xbias_ilfd vdd vss vbn_ilfd vbp_ilfd bias
xilfd vdd vss vbn_ilfd vbp_ilfd bufp bufn vss vss vdd ilfd_p ilfd_n ilfd
cilfd_p ilfd_p vss 10f
cilfd_n ilfd_n vss 10f
* the tap loads the buffer through its input stage only
xtapin vdd vss bufp tap_local tap_input
ctap_local tap_local vss 2f

* reference buffer, chain, tdc and logic as their supply current, written by the command
ablocks [%id(vdd vss)] blocks_current
.model blocks_current filesource (file="spur_blocks.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)

* codes from the logic, each flop output behind its own resistance and 200 um of wire, set by alter
vc0 c0_logic vss pwl(0 0)
rc0 c0_logic c0 {logic_ohms}
cc0 c0 vss {wire_load}
vc1 c1_logic vss pwl(0 0)
rc1 c1_logic c1 {logic_ohms}
cc1 c1 vss {wire_load}
vc2 c2_logic vss pwl(0 0)
rc2 c2_logic c2 {logic_ohms}
cc2 c2 vss {wire_load}
vc3 c3_logic vss pwl(0 0)
rc3 c3_logic c3 {logic_ohms}
cc3 c3 vss {wire_load}
vc4 c4_logic vss pwl(0 0)
rc4 c4_logic c4 {logic_ohms}
cc4 c4 vss {wire_load}
vc5 c5_logic vss pwl(0 0)
rc5 c5_logic c5 {logic_ohms}
cc5 c5 vss {wire_load}
vc6 c6_logic vss pwl(0 0)
rc6 c6_logic c6 {logic_ohms}
cc6 c6 vss {wire_load}
vf0 f0_logic vss pwl(0 0)
rf0 f0_logic f0 {logic_ohms}
cf0 f0 vss {wire_load}
vf1 f1_logic vss pwl(0 0)
rf1 f1_logic f1 {logic_ohms}
cf1 f1 vss {wire_load}
vf2 f2_logic vss pwl(0 0)
rf2 f2_logic f2 {logic_ohms}
cf2 f2 vss {wire_load}
vf3 f3_logic vss pwl(0 0)
rf3 f3_logic f3 {logic_ohms}
cf3 f3 vss {wire_load}
vf4 f4_logic vss pwl(0 0)
rf4 f4_logic f4 {logic_ohms}
cf4 f4 vss {wire_load}
vf5 f5_logic vss pwl(0 0)
rf5 f5_logic f5 {logic_ohms}
cf5 f5 vss {wire_load}
vf6 f6_logic vss pwl(0 0)
rf6 f6_logic f6 {logic_ohms}
cf6 f6 vss {wire_load}
vf7 f7_logic vss pwl(0 0)
rf7 f7_logic f7 {logic_ohms}
cf7 f7 vss {wire_load}
vf8 f8_logic vss pwl(0 0)
rf8 f8_logic f8 {logic_ohms}
cf8 f8 vss {wire_load}
vf9 f9_logic vss pwl(0 0)
rf9 f9_logic f9 {logic_ohms}
cf9 f9 vss {wire_load}
vf10 f10_logic vss pwl(0 0)
rf10 f10_logic f10 {logic_ohms}
cf10 f10 vss {wire_load}
vf11 f11_logic vss pwl(0 0)
rf11 f11_logic f11 {logic_ohms}
cf11 f11 vss {wire_load}
vf12 f12_logic vss pwl(0 0)
rf12 f12_logic f12 {logic_ohms}
cf12 f12 vss {wire_load}
vf13 f13_logic vss pwl(0 0)
rf13 f13_logic f13 {logic_ohms}
cf13 f13 vss {wire_load}
vf14 f14_logic vss pwl(0 0)
rf14 f14_logic f14 {logic_ohms}
cf14 f14 vss {wire_load}
vf15 f15_logic vss pwl(0 0)
rf15 f15_logic f15 {logic_ohms}
cf15 f15 vss {wire_load}
vf16 f16_logic vss pwl(0 0)
rf16 f16_logic f16 {logic_ohms}
cf16 f16 vss {wire_load}
vf17 f17_logic vss pwl(0 0)
rf17 f17_logic f17 {logic_ohms}
cf17 f17 vss {wire_load}
vf18 f18_logic vss pwl(0 0)
rf18 f18_logic f18 {logic_ohms}
cf18 f18 vss {wire_load}
vf19 f19_logic vss pwl(0 0)
rf19 f19_logic f19 {logic_ohms}
cf19 f19 vss {wire_load}
vf20 f20_logic vss pwl(0 0)
rf20 f20_logic f20 {logic_ohms}
cf20 f20 vss {wire_load}
vf21 f21_logic vss pwl(0 0)
rf21 f21_logic f21 {logic_ohms}
cf21 f21 vss {wire_load}
vf22 f22_logic vss pwl(0 0)
rf22 f22_logic f22 {logic_ohms}
cf22 f22 vss {wire_load}
vf23 f23_logic vss pwl(0 0)
rf23 f23_logic f23 {logic_ohms}
cf23 f23 vss {wire_load}
vf24 f24_logic vss pwl(0 0)
rf24 f24_logic f24 {logic_ohms}
cf24 f24 vss {wire_load}
vf25 f25_logic vss pwl(0 0)
rf25 f25_logic f25 {logic_ohms}
cf25 f25 vss {wire_load}
vf26 f26_logic vss pwl(0 0)
rf26 f26_logic f26 {logic_ohms}
cf26 f26 vss {wire_load}
vf27 f27_logic vss pwl(0 0)
rf27 f27_logic f27 {logic_ohms}
cf27 f27 vss {wire_load}
vf28 f28_logic vss pwl(0 0)
rf28 f28_logic f28 {logic_ohms}
cf28 f28 vss {wire_load}
vf29 f29_logic vss pwl(0 0)
rf29 f29_logic f29 {logic_ohms}
cf29 f29 vss {wire_load}
vf30 f30_logic vss pwl(0 0)
rf30 f30_logic f30 {logic_ohms}
cf30 f30 vss {wire_load}
vf31 f31_logic vss pwl(0 0)
rf31 f31_logic f31 {logic_ohms}
cf31 f31 vss {wire_load}
vf32 f32_logic vss pwl(0 0)
rf32 f32_logic f32 {logic_ohms}
cf32 f32 vss {wire_load}
vf33 f33_logic vss pwl(0 0)
rf33 f33_logic f33 {logic_ohms}
cf33 f33 vss {wire_load}
vf34 f34_logic vss pwl(0 0)
rf34 f34_logic f34 {logic_ohms}
cf34 f34 vss {wire_load}
vf35 f35_logic vss pwl(0 0)
rf35 f35_logic f35 {logic_ohms}
cf35 f35 vss {wire_load}
vf36 f36_logic vss pwl(0 0)
rf36 f36_logic f36 {logic_ohms}
cf36 f36 vss {wire_load}
vf37 f37_logic vss pwl(0 0)
rf37 f37_logic f37 {logic_ohms}
cf37 f37 vss {wire_load}
vf38 f38_logic vss pwl(0 0)
rf38 f38_logic f38 {logic_ohms}
cf38 f38 vss {wire_load}
vf39 f39_logic vss pwl(0 0)
rf39 f39_logic f39 {logic_ohms}
cf39 f39 vss {wire_load}
vf40 f40_logic vss pwl(0 0)
rf40 f40_logic f40 {logic_ohms}
cf40 f40 vss {wire_load}
vf41 f41_logic vss pwl(0 0)
rf41 f41_logic f41 {logic_ohms}
cf41 f41 vss {wire_load}
vf42 f42_logic vss pwl(0 0)
rf42 f42_logic f42 {logic_ohms}
cf42 f42 vss {wire_load}
vf43 f43_logic vss pwl(0 0)
rf43 f43_logic f43 {logic_ohms}
cf43 f43 vss {wire_load}
vf44 f44_logic vss pwl(0 0)
rf44 f44_logic f44 {logic_ohms}
cf44 f44 vss {wire_load}
vf45 f45_logic vss pwl(0 0)
rf45 f45_logic f45 {logic_ohms}
cf45 f45 vss {wire_load}
vf46 f46_logic vss pwl(0 0)
rf46 f46_logic f46 {logic_ohms}
cf46 f46 vss {wire_load}
vf47 f47_logic vss pwl(0 0)
rf47 f47_logic f47 {logic_ohms}
cf47 f47 vss {wire_load}
vf48 f48_logic vss pwl(0 0)
rf48 f48_logic f48 {logic_ohms}
cf48 f48 vss {wire_load}
vf49 f49_logic vss pwl(0 0)
rf49 f49_logic f49 {logic_ohms}
cf49 f49 vss {wire_load}
vf50 f50_logic vss pwl(0 0)
rf50 f50_logic f50 {logic_ohms}
cf50 f50 vss {wire_load}
vf51 f51_logic vss pwl(0 0)
rf51 f51_logic f51 {logic_ohms}
cf51 f51 vss {wire_load}
vf52 f52_logic vss pwl(0 0)
rf52 f52_logic f52 {logic_ohms}
cf52 f52 vss {wire_load}
vf53 f53_logic vss pwl(0 0)
rf53 f53_logic f53 {logic_ohms}
cf53 f53 vss {wire_load}
vf54 f54_logic vss pwl(0 0)
rf54 f54_logic f54 {logic_ohms}
cf54 f54 vss {wire_load}
vf55 f55_logic vss pwl(0 0)
rf55 f55_logic f55 {logic_ohms}
cf55 f55 vss {wire_load}
vf56 f56_logic vss pwl(0 0)
rf56 f56_logic f56 {logic_ohms}
cf56 f56 vss {wire_load}
vf57 f57_logic vss pwl(0 0)
rf57 f57_logic f57 {logic_ohms}
cf57 f57 vss {wire_load}
vf58 f58_logic vss pwl(0 0)
rf58 f58_logic f58 {logic_ohms}
cf58 f58 vss {wire_load}
vf59 f59_logic vss pwl(0 0)
rf59 f59_logic f59 {logic_ohms}
cf59 f59 vss {wire_load}
vf60 f60_logic vss pwl(0 0)
rf60 f60_logic f60 {logic_ohms}
cf60 f60 vss {wire_load}
vf61 f61_logic vss pwl(0 0)
rf61 f61_logic f61 {logic_ohms}
cf61 f61 vss {wire_load}
vf62 f62_logic vss pwl(0 0)
rf62 f62_logic f62 {logic_ohms}
cf62 f62 vss {wire_load}
vf63 f63_logic vss pwl(0 0)
rf63 f63_logic f63 {logic_ohms}
cf63 f63 vss {wire_load}

* tank started near its full swing about its own common mode, which the command sets from the operating point
.param kick_cm=0.7 kick=0.045
.ic v(dco_p)={kick_cm+kick} v(dco_n)={kick_cm-kick}

.save v(dco_p) v(dco_n) v(vdd) v(vss) i(vdco_meter) i(vboard)
.end
