* fourclk phase-domain model of the dco, ilfd, chain and tap
* every number comes from .param lines of the including deck, see model/phase_nominal.param

.subckt phase_oscillator vdd vss c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ k0 k1 k2 restart detune fb_clk tap_clk fb_phase
ndco vdd vss c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ detune dco_phase dco_freq tap_clk phase_dco_model
nilfd vdd vss k0 k1 k2 dco_phase dco_freq theta ilfd_phase ilfd_freq phase_ilfd_model
nchain vdd vss restart ilfd_phase ilfd_freq anchor fb_phase fb_clk phase_chain_model
.ends phase_oscillator

* ref_clk is not used inside: the reference buffer and its load stay with the including deck
.subckt phase_analog vdd vss c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ k0 k1 k2 restart ref_clk fb_clk tap_clk
xoscillator vdd vss c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ k0 k1 k2 restart vss fb_clk tap_clk fb_phase phase_oscillator

* wires to the tdc and the logic, as in the analog top level
cfb_clk fb_clk vss 30f
ctap_clk tap_clk vss 40f
.ends phase_analog

.subckt phase_tdc vdd vss ref_phase fb_phase q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign
ntdc vdd vss ref_phase fb_phase q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign phase_tdc_model
.ends phase_tdc

.model phase_dco_model phase_dco band0={dco_band0} band1={dco_band1} band2={dco_band2}
+ fine_gain={dco_fine_gain} fine_reference={dco_fine_reference} tap_ratio={tap_ratio} tap_delay={tap_delay}
.model phase_ilfd_model phase_ilfd
+ free0={ilfd_free0} free1={ilfd_free1} free2={ilfd_free2} free3={ilfd_free3}
+ free4={ilfd_free4} free5={ilfd_free5} free6={ilfd_free6} free7={ilfd_free7}
+ lock0={ilfd_lock0} lock1={ilfd_lock1} lock2={ilfd_lock2} lock3={ilfd_lock3}
+ lock4={ilfd_lock4} lock5={ilfd_lock5} lock6={ilfd_lock6} lock7={ilfd_lock7}
.model phase_chain_model phase_chain ratio={chain_ratio} latency={chain_latency} boundary={chain_boundary} delay={chain_delay}
.model phase_tdc_model phase_tdc_thresholds step={tdc_step} offset={tdc_offset}
