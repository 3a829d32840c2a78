fourclk behavioural loop, phase step from preset codes

.param vdd=1.8
* tref puts the first feedback edge after the restart 60 ps behind its reference edge
.param tref=4.696n

vdd vdd 0 {vdd}

* reference, 50 ohm source with 200 ps edges into the receiver input
vref ref_source 0 pulse(0 {vdd} {tref} 200p 200p 4.8n 10n)
rref ref_source ref_in 50
* bench load standing for the reference buffer input
cref ref_in 0 50f
* 30 ps stands for the reference buffer
aref [ref_in] [ref_clk] ref_receiver
.model ref_receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=30p fall_delay=30p

* reset and presets (coarse 64, fine 41, ilfd code 4)
* fine 41 rather than 32 makes up the 1 MHz that trapezoidal integration takes
* off the dco at this time step
vrst rst_source 0 pulse(0 {vdd} 15n 200p 200p 10u 20u)
arst [rst_source] [rst_n] reset_receiver
.model reset_receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
atie_high one tie_high
atie_low zero tie_low
.model tie_high d_pullup
.model tie_low d_pulldown

* dco and ilfd models
* every analog part of this deck is behavioural, and only the logic is the product rtl
ndco vdd 0 0 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18
+ f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40
+ f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ f63 dco_p dco_n dco_model
.model dco_model dco
nilfd vdd 0 0 0 dco_p dco_n k0 k1 k2 ilfd_p ilfd_n ilfd_model
.model ilfd_model ilfd
* tanks start near their swing
.ic v(dco_p)=1.35 v(dco_n)=0.45 v(ilfd_p)=1.35 v(ilfd_n)=0.45

* chain, restart holds /2 high and /5 one clock past the feedback edge, which
* brings the first feedback edge about ten ilfd cycles after restart falls
* 25 ps stands for the output buffer branch into the chain
aout [%vd(ilfd_p ilfd_n)] [chain_clk] chain_receiver
.model chain_receiver adc_bridge in_low=0 in_high=0 rise_delay=25p fall_delay=25p
* d_dff fed from its own output divides by four here, so /2 is a toggle
adiv2 one chain_clk restart null half half_b div2_toggle
.model div2_toggle d_tff clk_delay=60p set_delay=60p reset_delay=60p
adiv5_0 next0 half restart null fb fb_b div5_flop
adiv5_1 fb half restart null state1 state1_b div5_flop
adiv5_2 state1 half null restart state2 state2_b div5_flop
adiv5_next [state1 state2] next0 div5_nor
.model div5_flop d_dff clk_delay=70p set_delay=70p reset_delay=70p
.model div5_nor d_nor rise_delay=30p fall_delay=30p

* tap, five toggles from the dco
atap [%vd(dco_p dco_n)] [tap0] tap_receiver
.model tap_receiver adc_bridge in_low=0 in_high=0 rise_delay=20p fall_delay=20p
atap1 one tap0 null null tap1 tap1_b tap_toggle
atap2 one tap1 null null tap2 tap2_b tap_toggle
atap3 one tap2 null null tap3 tap3_b tap_toggle
atap4 one tap3 null null tap4 tap4_b tap_toggle
atap5 one tap4 null null tap5 tap5_b tap_toggle
.model tap_toggle d_tff clk_delay=50p set_delay=50p reset_delay=50p

* vernier tdc with 28 ps start stages and 20 ps stop stages, an 8 ps step
* the stop line starts eight steps late, so tap 8 decides the sign
astart0 ref_clk start0 tdc_lead
astop0 fb stop0 tdc_stop_lead
.model tdc_lead d_buffer rise_delay=20p fall_delay=20p
.model tdc_stop_lead d_buffer rise_delay=84p fall_delay=84p
astart1 start0 start1 tdc_start_stage
astop1 stop0 stop1 tdc_stop_stage
astart2 start1 start2 tdc_start_stage
astop2 stop1 stop2 tdc_stop_stage
astart3 start2 start3 tdc_start_stage
astop3 stop2 stop3 tdc_stop_stage
astart4 start3 start4 tdc_start_stage
astop4 stop3 stop4 tdc_stop_stage
astart5 start4 start5 tdc_start_stage
astop5 stop4 stop5 tdc_stop_stage
astart6 start5 start6 tdc_start_stage
astop6 stop5 stop6 tdc_stop_stage
astart7 start6 start7 tdc_start_stage
astop7 stop6 stop7 tdc_stop_stage
astart8 start7 start8 tdc_start_stage
astop8 stop7 stop8 tdc_stop_stage
astart9 start8 start9 tdc_start_stage
astop9 stop8 stop9 tdc_stop_stage
astart10 start9 start10 tdc_start_stage
astop10 stop9 stop10 tdc_stop_stage
astart11 start10 start11 tdc_start_stage
astop11 stop10 stop11 tdc_stop_stage
astart12 start11 start12 tdc_start_stage
astop12 stop11 stop12 tdc_stop_stage
astart13 start12 start13 tdc_start_stage
astop13 stop12 stop13 tdc_stop_stage
astart14 start13 start14 tdc_start_stage
astop14 stop13 stop14 tdc_stop_stage
astart15 start14 start15 tdc_start_stage
astop15 stop14 stop15 tdc_stop_stage
astart16 start15 start16 tdc_start_stage
astop16 stop15 stop16 tdc_stop_stage
.model tdc_start_stage d_buffer rise_delay=28p fall_delay=28p
.model tdc_stop_stage d_buffer rise_delay=20p fall_delay=20p
aflop0 start0 stop0 null null q0 q0_b tdc_flop
aflop1 start1 stop1 null null q1 q1_b tdc_flop
aflop2 start2 stop2 null null q2 q2_b tdc_flop
aflop3 start3 stop3 null null q3 q3_b tdc_flop
aflop4 start4 stop4 null null q4 q4_b tdc_flop
aflop5 start5 stop5 null null q5 q5_b tdc_flop
aflop6 start6 stop6 null null q6 q6_b tdc_flop
aflop7 start7 stop7 null null q7 q7_b tdc_flop
aflop8 start8 stop8 null null sign sign_b tdc_flop
aflop9 start9 stop9 null null q8 q8_b tdc_flop
aflop10 start10 stop10 null null q9 q9_b tdc_flop
aflop11 start11 stop11 null null q10 q10_b tdc_flop
aflop12 start12 stop12 null null q11 q11_b tdc_flop
aflop13 start13 stop13 null null q12 q12_b tdc_flop
aflop14 start14 stop14 null null q13 q13_b tdc_flop
aflop15 start15 stop15 null null q14 q14_b tdc_flop
aflop16 start16 stop16 null null q15 q15_b tdc_flop
.model tdc_flop d_dff clk_delay=40p set_delay=40p reset_delay=40p

* logic
alogic [rst_n one zero zero one zero zero zero zero zero zero zero one zero one zero zero one
+ sign q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ref_clk]
+ [locked restart k2_d k1_d k0_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d f63_d f62_d f61_d
+ f60_d f59_d f58_d f57_d f56_d f55_d f54_d f53_d f52_d f51_d f50_d f49_d f48_d f47_d
+ f46_d f45_d f44_d f43_d f42_d f41_d f40_d f39_d f38_d f37_d f36_d f35_d f34_d f33_d
+ f32_d f31_d f30_d f29_d f28_d f27_d f26_d f25_d f24_d f23_d f22_d f21_d f20_d f19_d
+ f18_d f17_d f16_d f15_d f14_d f13_d f12_d f11_d f10_d f9_d f8_d f7_d f6_d f5_d f4_d
+ f3_d f2_d f1_d f0_d] logic
* 100 ps stands for the clock-to-output of the logic
.model logic d_cosim simulation="./fourclk_cosim.so" delay=100p

* bank and code inputs
abank [k0_d k1_d k2_d c0_d c1_d c2_d c3_d c4_d c5_d c6_d f0_d f1_d f2_d f3_d f4_d f5_d f6_d
+ f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d f15_d f16_d f17_d f18_d f19_d f20_d f21_d
+ f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d f30_d f31_d f32_d f33_d f34_d f35_d
+ f36_d f37_d f38_d f39_d f40_d f41_d f42_d f43_d f44_d f45_d f46_d f47_d f48_d f49_d
+ f50_d f51_d f52_d f53_d f54_d f55_d f56_d f57_d f58_d f59_d f60_d f61_d f62_d f63_d]
+ [k0 k1 k2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38
+ f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60
+ f61 f62 f63] bank_bridge
.model bank_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* 100 points a dco cycle hold the trapezoidal frequency error near 1 MHz
.options method=trap

.control
set num_threads=1
pre_osdi dco.osdi
pre_osdi ilfd.osdi
* 150 reference cycles after the chain restart
tran 3.33p 1.6u 0 3.33p uic
rusage time
eprvcd ref_clk fb locked restart tap5 > loop.vcd
.endc

.end
