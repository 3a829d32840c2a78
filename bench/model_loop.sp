model loop, phase-domain analog blocks around the logic
* the command puts model_fit.param, controls.txt and the compiled models in the run folder
.include model_fit.param
.include phase_analog.cir
.param stop=100u
.param detune=0 detune_at=1 detune_until=2 shift=0 shift_at=1 ref_start=0.25 move=0 move_at=1
* until_lock=1 ends the run on the lock flag
.param until_lock=0

vdd vdd 0 {vdd}

* reference at the tdc and the logic, stepped in frequency at shift_at
* move_at starts a 5 ns pulse of frequency that brings every later edge move seconds earlier
vshift shift moved pwl(0 0 {shift_at} 0 {shift_at + 1n} {shift})
vmove moved 0 pwl(0 0 {move_at} 0 {move_at + 0.5n} {move / 4.5n} {move_at + 4.5n} {move / 4.5n} {move_at + 5n} 0)
nreference vdd 0 shift ref_phase ref_clk phase_reference_model
.model phase_reference_model phase_reference start={ref_start}

* dco, ilfd, chain and tap, with a frequency error from detune_at to detune_until
vdetune detune 0 pwl(0 0 {detune_at} 0 {detune_at + 1n} {detune} {detune_until} {detune} {detune_until + 1n} 0)
xoscillator vdd 0 c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ k0 k1 k2 restart detune fb_clk tap_clk fb_phase phase_oscillator
xtdc vdd 0 ref_phase fb_phase q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign phase_tdc

* reset, warm codes and register writes, one line a change
acontrols [rst_n warm_start warm_ilfd2 warm_ilfd1 warm_ilfd0 warm_coarse6 warm_coarse5 warm_coarse4 warm_coarse3 warm_coarse2 warm_coarse1 warm_coarse0 warm_fine6 warm_fine5 warm_fine4 warm_fine3 warm_fine2 warm_fine1 warm_fine0 reg_we
+ reg_addr3 reg_addr2 reg_addr1 reg_addr0 reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0] controls
.model controls d_source input_file="controls.txt"

* logic, the product rtl
asense [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign fb_clk tap_clk ref_clk]
+ [q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d sign_d fb_d tap_d ref_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [rst_n warm_start warm_ilfd2 warm_ilfd1 warm_ilfd0 warm_coarse6 warm_coarse5 warm_coarse4 warm_coarse3 warm_coarse2 warm_coarse1 warm_coarse0 warm_fine6 warm_fine5 warm_fine4 warm_fine3 warm_fine2 warm_fine1 warm_fine0 reg_we
+ reg_addr3 reg_addr2 reg_addr1 reg_addr0 reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ tap_d fb_d sign_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d ref_d]
+ [locked restart_d
+ k2_d k1_d k0_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d f63_d f62_d f61_d f60_d f59_d f58_d
+ f57_d f56_d f55_d f54_d f53_d f52_d f51_d f50_d f49_d f48_d f47_d f46_d f45_d f44_d f43_d f42_d
+ f41_d f40_d f39_d f38_d f37_d f36_d f35_d f34_d f33_d f32_d f31_d f30_d f29_d f28_d f27_d f26_d
+ f25_d f24_d f23_d f22_d f21_d f20_d f19_d f18_d f17_d f16_d f15_d f14_d f13_d f12_d f11_d f10_d
+ f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d] logic
.model logic d_cosim simulation="./fourclk_cosim.so" delay=100p
abank [restart_d
+ k2_d k1_d k0_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d f63_d f62_d f61_d f60_d f59_d f58_d
+ f57_d f56_d f55_d f54_d f53_d f52_d f51_d f50_d f49_d f48_d f47_d f46_d f45_d f44_d f43_d f42_d
+ f41_d f40_d f39_d f38_d f37_d f36_d f35_d f34_d f33_d f32_d f31_d f30_d f29_d f28_d f27_d f26_d
+ f25_d f24_d f23_d f22_d f21_d f20_d f19_d f18_d f17_d f16_d f15_d f14_d f13_d f12_d f11_d f10_d
+ f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d]
+ [restart
+ k2 k1 k0 c6 c5 c4 c3 c2 c1 c0 f63 f62 f61 f60 f59 f58
+ f57 f56 f55 f54 f53 f52 f51 f50 f49 f48 f47 f46 f45 f44 f43 f42
+ f41 f40 f39 f38 f37 f36 f35 f34 f33 f32 f31 f30 f29 f28 f27 f26
+ f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10
+ f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] bank
.model bank dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

alock [locked] [locked_a] lock_bridge
.model lock_bridge dac_bridge out_low=0 out_high={until_lock} t_rise=50p t_fall=50p

* the phases carry no operating point, so the run starts from uic; a 500 ps ceiling
* keeps the adler phase of a slipping divider and the restart anchor accurate
.options method=trap
.csparam stop={stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi phase.osdi
stop when v(locked_a) > 0.5
tran 10p $&stop 0 500p uic
wrdata model_loop.dat v(ref_phase) v(fb_phase) v(locked_a) v(xoscillator.theta) v(xoscillator.dco_freq)
rusage totalcputime
.endc
.end
