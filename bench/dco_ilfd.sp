transistor dco driving the ilfd
.include header.spice
.include netlist.spice
.include ../spice/chain.spice
.include ../spice/tap.spice
.include ../spice/ilfd.spice

.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 fine=32 k0=0 k1=1 k2=0 stop=146n step=8p
.csparam tstep={step} tstop={stop}
.options method=trap klu

vsupply vdd 0 {vdd}
vdco vdd_dco 0 {vdd}
vilfd vdd_ilfd 0 {vdd}

* bias as in the analog top level, the dco on a generator of its own
xbias_dco vdd 0 vbn_dco vbp_dco_b bias
rvbp_dco_a vbp_dco_b vbp_dco_m 22
cvbp_dco_a vbp_dco_b 0 30f
rvbp_dco_b vbp_dco_m vbp_dco 22
cvbp_dco_b vbp_dco 0 30f
cvbn_dco vbn_dco 0 4f
xbias vdd 0 vbn_b vbp_b bias
rvbn_a vbn_b vbn_m 22
cvbn_a vbn_b 0 30f
rvbn_b vbn_m vbn 22
cvbn_b vbn 0 30f
rvbp_a vbp_b vbp_m 22
cvbp_a vbp_b 0 30f
rvbp_b vbp_m vbp 22
cvbp_b vbp 0 30f

* coarse bits and fine thermometer
vc0 c0 0 {c0 * vdd}
vc1 c1 0 {c1 * vdd}
vc2 c2 0 {c2 * vdd}
vc3 c3 0 {c3 * vdd}
vc4 c4 0 {c4 * vdd}
vc5 c5 0 {c5 * vdd}
vc6 c6 0 {c6 * vdd}
vf0 f0 0 {fine > 0 ? vdd : 0}
vf1 f1 0 {fine > 1 ? vdd : 0}
vf2 f2 0 {fine > 2 ? vdd : 0}
vf3 f3 0 {fine > 3 ? vdd : 0}
vf4 f4 0 {fine > 4 ? vdd : 0}
vf5 f5 0 {fine > 5 ? vdd : 0}
vf6 f6 0 {fine > 6 ? vdd : 0}
vf7 f7 0 {fine > 7 ? vdd : 0}
vf8 f8 0 {fine > 8 ? vdd : 0}
vf9 f9 0 {fine > 9 ? vdd : 0}
vf10 f10 0 {fine > 10 ? vdd : 0}
vf11 f11 0 {fine > 11 ? vdd : 0}
vf12 f12 0 {fine > 12 ? vdd : 0}
vf13 f13 0 {fine > 13 ? vdd : 0}
vf14 f14 0 {fine > 14 ? vdd : 0}
vf15 f15 0 {fine > 15 ? vdd : 0}
vf16 f16 0 {fine > 16 ? vdd : 0}
vf17 f17 0 {fine > 17 ? vdd : 0}
vf18 f18 0 {fine > 18 ? vdd : 0}
vf19 f19 0 {fine > 19 ? vdd : 0}
vf20 f20 0 {fine > 20 ? vdd : 0}
vf21 f21 0 {fine > 21 ? vdd : 0}
vf22 f22 0 {fine > 22 ? vdd : 0}
vf23 f23 0 {fine > 23 ? vdd : 0}
vf24 f24 0 {fine > 24 ? vdd : 0}
vf25 f25 0 {fine > 25 ? vdd : 0}
vf26 f26 0 {fine > 26 ? vdd : 0}
vf27 f27 0 {fine > 27 ? vdd : 0}
vf28 f28 0 {fine > 28 ? vdd : 0}
vf29 f29 0 {fine > 29 ? vdd : 0}
vf30 f30 0 {fine > 30 ? vdd : 0}
vf31 f31 0 {fine > 31 ? vdd : 0}
vf32 f32 0 {fine > 32 ? vdd : 0}
vf33 f33 0 {fine > 33 ? vdd : 0}
vf34 f34 0 {fine > 34 ? vdd : 0}
vf35 f35 0 {fine > 35 ? vdd : 0}
vf36 f36 0 {fine > 36 ? vdd : 0}
vf37 f37 0 {fine > 37 ? vdd : 0}
vf38 f38 0 {fine > 38 ? vdd : 0}
vf39 f39 0 {fine > 39 ? vdd : 0}
vf40 f40 0 {fine > 40 ? vdd : 0}
vf41 f41 0 {fine > 41 ? vdd : 0}
vf42 f42 0 {fine > 42 ? vdd : 0}
vf43 f43 0 {fine > 43 ? vdd : 0}
vf44 f44 0 {fine > 44 ? vdd : 0}
vf45 f45 0 {fine > 45 ? vdd : 0}
vf46 f46 0 {fine > 46 ? vdd : 0}
vf47 f47 0 {fine > 47 ? vdd : 0}
vf48 f48 0 {fine > 48 ? vdd : 0}
vf49 f49 0 {fine > 49 ? vdd : 0}
vf50 f50 0 {fine > 50 ? vdd : 0}
vf51 f51 0 {fine > 51 ? vdd : 0}
vf52 f52 0 {fine > 52 ? vdd : 0}
vf53 f53 0 {fine > 53 ? vdd : 0}
vf54 f54 0 {fine > 54 ? vdd : 0}
vf55 f55 0 {fine > 55 ? vdd : 0}
vf56 f56 0 {fine > 56 ? vdd : 0}
vf57 f57 0 {fine > 57 ? vdd : 0}
vf58 f58 0 {fine > 58 ? vdd : 0}
vf59 f59 0 {fine > 59 ? vdd : 0}
vf60 f60 0 {fine > 60 ? vdd : 0}
vf61 f61 0 {fine > 61 ? vdd : 0}
vf62 f62 0 {fine > 62 ? vdd : 0}
vf63 f63 0 {fine > 63 ? vdd : 0}

* dco and its buffer
xdco vdd_dco 0 vbp_dco c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ dco_p dco_n dco
cdco_p dco_p 0 10f
cdco_n dco_n 0 10f
xdcobuf vdd 0 dco_p dco_n inj_p inj_n dco_buffer
cinj_p inj_p 0 30f
cinj_n inj_n 0 30f
xtap vdd 0 inj_p tap_clk tap
ctap_clk tap_clk 0 40f

* divide by 3
vk0 k0 0 {k0 * vdd}
vk1 k1 0 {k1 * vdd}
vk2 k2 0 {k2 * vdd}
xilfd vdd_ilfd 0 vbn vbp inj_p inj_n k0 k1 k2 outp outn ilfd
cilfd_p outp 0 10f
cilfd_n outn 0 10f

* output buffer and chain as load
xout vdd 0 vbn outp outn clk_out_p clk_out_n fb_out out_buffer
cloadp clk_out_p 0 50f
cloadn clk_out_n 0 50f
cfb fb_out 0 20f
vrestart restart 0 0
xchain vdd 0 fb_out restart fb_clk chain
cfbclk fb_clk 0 30f

.ic v(dco_p)=0.75 v(dco_n)=0.65 v(outp)=1.3 v(outn)=0.5

* runs are driven through ngspice's pipe, one alter and tran per run
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
