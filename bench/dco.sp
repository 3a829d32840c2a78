dco bench
.include "dco_header.spice"
.include "dco_cells.spice"
.include "dco_levels.spice"
.options method=trap klu

* supplies, the dco on its own source for its power
vdd vdd 0 {vdd}
vddco vdd_dco 0 {vdd}

xbias vdd 0 vbn vbp bias
xdco vdd_dco 0 vbp c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ dco_p dco_n dco

* loads as in the analog top level
cdco_p dco_p 0 10f
cdco_n dco_n 0 10f
xbuf vdd 0 dco_p dco_n bufp bufn dco_buffer
cinj_p bufp 0 30f
cinj_n bufn 0 30f
* the ilfd has a bias of its own so that its start-up and lock do not pull the dco
xbias_ilfd vdd 0 vbn_ilfd vbp_ilfd bias
xilfd vdd 0 vbn_ilfd vbp_ilfd bufp bufn 0 0 vk2 ilfd_p ilfd_n ilfd
vk2 vk2 0 {vdd}
cilfd_p ilfd_p 0 10f
cilfd_n ilfd_n 0 10f
xtap vdd 0 bufp tap_clk tap
ctap_clk tap_clk 0 40f

* codes at logic level, set by alter before each run
vc0 c0 0 pwl(0 0)
vc1 c1 0 pwl(0 0)
vc2 c2 0 pwl(0 0)
vc3 c3 0 pwl(0 0)
vc4 c4 0 pwl(0 0)
vc5 c5 0 pwl(0 0)
vc6 c6 0 pwl(0 0)
vf0 f0 0 pwl(0 0)
vf1 f1 0 pwl(0 0)
vf2 f2 0 pwl(0 0)
vf3 f3 0 pwl(0 0)
vf4 f4 0 pwl(0 0)
vf5 f5 0 pwl(0 0)
vf6 f6 0 pwl(0 0)
vf7 f7 0 pwl(0 0)
vf8 f8 0 pwl(0 0)
vf9 f9 0 pwl(0 0)
vf10 f10 0 pwl(0 0)
vf11 f11 0 pwl(0 0)
vf12 f12 0 pwl(0 0)
vf13 f13 0 pwl(0 0)
vf14 f14 0 pwl(0 0)
vf15 f15 0 pwl(0 0)
vf16 f16 0 pwl(0 0)
vf17 f17 0 pwl(0 0)
vf18 f18 0 pwl(0 0)
vf19 f19 0 pwl(0 0)
vf20 f20 0 pwl(0 0)
vf21 f21 0 pwl(0 0)
vf22 f22 0 pwl(0 0)
vf23 f23 0 pwl(0 0)
vf24 f24 0 pwl(0 0)
vf25 f25 0 pwl(0 0)
vf26 f26 0 pwl(0 0)
vf27 f27 0 pwl(0 0)
vf28 f28 0 pwl(0 0)
vf29 f29 0 pwl(0 0)
vf30 f30 0 pwl(0 0)
vf31 f31 0 pwl(0 0)
vf32 f32 0 pwl(0 0)
vf33 f33 0 pwl(0 0)
vf34 f34 0 pwl(0 0)
vf35 f35 0 pwl(0 0)
vf36 f36 0 pwl(0 0)
vf37 f37 0 pwl(0 0)
vf38 f38 0 pwl(0 0)
vf39 f39 0 pwl(0 0)
vf40 f40 0 pwl(0 0)
vf41 f41 0 pwl(0 0)
vf42 f42 0 pwl(0 0)
vf43 f43 0 pwl(0 0)
vf44 f44 0 pwl(0 0)
vf45 f45 0 pwl(0 0)
vf46 f46 0 pwl(0 0)
vf47 f47 0 pwl(0 0)
vf48 f48 0 pwl(0 0)
vf49 f49 0 pwl(0 0)
vf50 f50 0 pwl(0 0)
vf51 f51 0 pwl(0 0)
vf52 f52 0 pwl(0 0)
vf53 f53 0 pwl(0 0)
vf54 f54 0 pwl(0 0)
vf55 f55 0 pwl(0 0)
vf56 f56 0 pwl(0 0)
vf57 f57 0 pwl(0 0)
vf58 f58 0 pwl(0 0)
vf59 f59 0 pwl(0 0)
vf60 f60 0 pwl(0 0)
vf61 f61 0 pwl(0 0)
vf62 f62 0 pwl(0 0)
vf63 f63 0 pwl(0 0)

* tank started near its full swing about its own common mode, which the command sets from the operating point
.param kick_cm=0.7 kick=0.045
.ic v(dco_p)={kick_cm+kick} v(dco_n)={kick_cm-kick}

* only the waves that the command reads, to keep the run small
.save v(dco_p) v(dco_n) v(bufp) v(tap_clk) i(vddco)
.end
