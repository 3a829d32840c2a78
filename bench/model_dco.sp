model fit, dco bands and fine gain
* the command puts header.spice, cells.spice, levels.spice and codes.spice in the run folder
.include header.spice
.include cells.spice
.include levels.spice
.options method=trap klu
.param kick=0.045 kick_cm=0.7
.csparam ceiling=10p
.csparam stop=16n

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
xbias_ilfd vdd 0 vbn_ilfd vbp_ilfd bias
xilfd vdd 0 vbn_ilfd vbp_ilfd bufp bufn 0 0 vk2 ilfd_p ilfd_n ilfd
vk2 vk2 0 {vdd}
cilfd_p ilfd_p 0 10f
cilfd_n ilfd_n 0 10f
xtap vdd 0 bufp tap_clk tap
ctap_clk tap_clk 0 40f

* code schedule, one pwl source a bank input
.include codes.spice

.ic v(dco_p)={kick_cm+kick} v(dco_n)={kick_cm-kick}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&ceiling $&stop 0 $&ceiling
let vd = v(dco_p) - v(dco_n)
let vc = (v(dco_p) + v(dco_n)) / 2
wrdata model_dco.dat vd vc
rusage totalcputime
.endc
.end
