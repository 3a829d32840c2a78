.subckt fourclk_analog vdd vss ref_in clk_out_p clk_out_n c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ k0 k1 k2 restart ref_clk fb_clk tap_clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign

* bias; the dco has a generator of its own, because the ilfd's start-up moves a shared vbp
* by about 10 mV for 30 ns and the dco pushes by about 35 MHz a mA of tail current
xbias_dco vdd vss vbn_dco vbp_dco_b bias
rvbp_dco_a vbp_dco_b vbp_dco_m 22
cvbp_dco_a vbp_dco_b vss 30f
rvbp_dco_b vbp_dco_m vbp_dco 22
cvbp_dco_b vbp_dco vss 30f
cvbn_dco vbn_dco vss 4f
xbias vdd vss vbn_b vbp_b bias
rvbn_a vbn_b vbn_m 22
cvbn_a vbn_b vss 30f
rvbn_b vbn_m vbn 22
cvbn_b vbn vss 30f
rvbp_a vbp_b vbp_m 22
cvbp_a vbp_b vss 30f
rvbp_b vbp_m vbp 22
cvbp_b vbp vss 30f

* dco and its buffer
xdco vdd vss vbp_dco c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ dco_p dco_n dco
cdco_p dco_p vss 10f
cdco_n dco_n vss 10f
xdcobuf vdd vss dco_p dco_n inj_p inj_n dco_buffer
cinj_p inj_p vss 30f
cinj_n inj_n vss 30f

* divide by 3
xilfd vdd vss vbn vbp inj_p inj_n k0 k1 k2 ilfd_p ilfd_n ilfd
cilfd_p ilfd_p vss 10f
cilfd_n ilfd_n vss 10f
xout vdd vss vbn ilfd_p ilfd_n clk_out_p clk_out_n fb_out out_buffer
cfb_out fb_out vss 20f

* feedback chain and tap
xchain vdd vss fb_out restart fb_clk chain
cfb_clk fb_clk vss 30f
xtap vdd vss inj_p tap_clk tap
ctap_clk tap_clk vss 40f

* reference and tdc
xref vdd vss ref_in ref_clk ref_buffer
cref_clk ref_clk vss 40f
xtdc vdd vss ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign tdc
.ends fourclk_analog
