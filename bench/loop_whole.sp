fourclk whole transistor loop

.include header.spice
.include cells.spice
.include ../spice/chain.spice
.include ../spice/tap.spice
.include ../spice/fourclk_analog.spice
.include ../spice/ilfd.spice
.include loop_run.param
.include loop_start.ic

vdd vdd 0 {vdd}
vobserve observe 0 {vdd}
vrst rst_a 0 pwl(0 0 {reset_release} 0 {reset_release + 200p} {vdd})

* reference, 50 ohm source and pad
* vref gives the edges up to the chain restart and vlate every edge after the pause
vref ref_source ref_late pulse(0 {vdd} {ref_start} {ref_edge} {ref_edge} {ref_high} {ref_period} {early_edges})
vlate ref_late 0 pulse(0 {vdd} 1 {ref_edge} {ref_edge} {late_high} {late_period})
rref ref_source ref_in 50
cpad ref_in 0 300f

xana vdd 0 ref_in clk_out_p clk_out_n c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ k0 k1 k2 restart ref_clk fb_clk tap_clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign fourclk_analog

* serializer clock input
cload_p clk_out_p 0 50f
cload_n clk_out_n 0 50f

* logic, with its straps and register port from loop_straps.txt
astraps [
+ warm_start warm_k2 warm_k1 warm_k0 warm_c6 warm_c5 warm_c4 warm_c3 warm_c2 warm_c1 warm_c0 warm_f6 warm_f5 warm_f4 warm_f3 warm_f2
+ warm_f1 warm_f0 reg_we reg_a3 reg_a2 reg_a1 reg_a0 reg_d15 reg_d14 reg_d13 reg_d12 reg_d11 reg_d10 reg_d9 reg_d8 reg_d7
+ reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0
+ ] straps
alogic [
+ d_rst_n warm_start warm_k2 warm_k1 warm_k0 warm_c6 warm_c5 warm_c4 warm_c3 warm_c2 warm_c1 warm_c0 warm_f6 warm_f5 warm_f4 warm_f3
+ warm_f2 warm_f1 warm_f0 reg_we reg_a3 reg_a2 reg_a1 reg_a0 reg_d15 reg_d14 reg_d13 reg_d12 reg_d11 reg_d10 reg_d9 reg_d8
+ reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0 d_tap_clk d_fb_clk d_sign d_q15 d_q14 d_q13 d_q12 d_q11
+ d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_ref_clk
+ ] [
+ d_locked d_restart d_k2 d_k1 d_k0 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f63 d_f62 d_f61 d_f60
+ d_f59 d_f58 d_f57 d_f56 d_f55 d_f54 d_f53 d_f52 d_f51 d_f50 d_f49 d_f48 d_f47 d_f46 d_f45 d_f44
+ d_f43 d_f42 d_f41 d_f40 d_f39 d_f38 d_f37 d_f36 d_f35 d_f34 d_f33 d_f32 d_f31 d_f30 d_f29 d_f28
+ d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12
+ d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ ] fourclk_logic
asense [rst_a tap_clk fb_clk sign q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ref_clk]
+ [d_rst_n d_tap_clk d_fb_clk d_sign d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_ref_clk] logic_adc
aout [
+ d_locked d_restart d_k2 d_k1 d_k0 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f63 d_f62 d_f61 d_f60
+ d_f59 d_f58 d_f57 d_f56 d_f55 d_f54 d_f53 d_f52 d_f51 d_f50 d_f49 d_f48 d_f47 d_f46 d_f45 d_f44
+ d_f43 d_f42 d_f41 d_f40 d_f39 d_f38 d_f37 d_f36 d_f35 d_f34 d_f33 d_f32 d_f31 d_f30 d_f29 d_f28
+ d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12
+ d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ ] [
+ locked restart k2 k1 k0 c6 c5 c4 c3 c2 c1 c0 f63 f62 f61 f60
+ f59 f58 f57 f56 f55 f54 f53 f52 f51 f50 f49 f48 f47 f46 f45 f44
+ f43 f42 f41 f40 f39 f38 f37 f36 f35 f34 f33 f32 f31 f30 f29 f28
+ f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12
+ f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ ] logic_dac
cwire_f0 f0 0 40f
cwire_f1 f1 0 40f
cwire_f2 f2 0 40f
cwire_f3 f3 0 40f
cwire_f4 f4 0 40f
cwire_f5 f5 0 40f
cwire_f6 f6 0 40f
cwire_f7 f7 0 40f
cwire_f8 f8 0 40f
cwire_f9 f9 0 40f
cwire_f10 f10 0 40f
cwire_f11 f11 0 40f
cwire_f12 f12 0 40f
cwire_f13 f13 0 40f
cwire_f14 f14 0 40f
cwire_f15 f15 0 40f
cwire_f16 f16 0 40f
cwire_f17 f17 0 40f
cwire_f18 f18 0 40f
cwire_f19 f19 0 40f
cwire_f20 f20 0 40f
cwire_f21 f21 0 40f
cwire_f22 f22 0 40f
cwire_f23 f23 0 40f
cwire_f24 f24 0 40f
cwire_f25 f25 0 40f
cwire_f26 f26 0 40f
cwire_f27 f27 0 40f
cwire_f28 f28 0 40f
cwire_f29 f29 0 40f
cwire_f30 f30 0 40f
cwire_f31 f31 0 40f
cwire_f32 f32 0 40f
cwire_f33 f33 0 40f
cwire_f34 f34 0 40f
cwire_f35 f35 0 40f
cwire_f36 f36 0 40f
cwire_f37 f37 0 40f
cwire_f38 f38 0 40f
cwire_f39 f39 0 40f
cwire_f40 f40 0 40f
cwire_f41 f41 0 40f
cwire_f42 f42 0 40f
cwire_f43 f43 0 40f
cwire_f44 f44 0 40f
cwire_f45 f45 0 40f
cwire_f46 f46 0 40f
cwire_f47 f47 0 40f
cwire_f48 f48 0 40f
cwire_f49 f49 0 40f
cwire_f50 f50 0 40f
cwire_f51 f51 0 40f
cwire_f52 f52 0 40f
cwire_f53 f53 0 40f
cwire_f54 f54 0 40f
cwire_f55 f55 0 40f
cwire_f56 f56 0 40f
cwire_f57 f57 0 40f
cwire_f58 f58 0 40f
cwire_f59 f59 0 40f
cwire_f60 f60 0 40f
cwire_f61 f61 0 40f
cwire_f62 f62 0 40f
cwire_f63 f63 0 40f
cwire_c0 c0 0 40f
cwire_c1 c1 0 40f
cwire_c2 c2 0 40f
cwire_c3 c3 0 40f
cwire_c4 c4 0 40f
cwire_c5 c5 0 40f
cwire_c6 c6 0 40f
cwire_k0 k0 0 40f
cwire_k1 k1 0 40f
cwire_k2 k2 0 40f
xobserve locked locked_seen observe 0 bank_driver

.model straps d_source input_file="loop_straps.txt"
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
.model fourclk_logic d_cosim simulation="./fourclk_cosim.so" delay=200p

.options method=trap klu

.control
set num_threads=1
* the XSPICE parts would cut trtol to 1; the 50 steps a DCO cycle of max_step bound the step here
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(ref_clk) v(fb_clk) v(tap_clk) v(locked) v(xana.dco_p) v(xana.dco_n) i(vdd)
stop when time > $&pause_time
tran 2p $&stop_time 0 $&max_step uic

* dco at the preset codes over dco_rises of its cycles before the pause
let dco_first = -1
let dco_last = -1
meas tran dco_first when v(xana.dco_p)=v(xana.dco_n) rise=1 from=$&dco_from
meas tran dco_last when v(xana.dco_p)=v(xana.dco_n) rise=$&dco_rises from=$&dco_from
let dco_hz = (dco_rises - 1) / (dco_last - dco_first)
echo "dco_preset_hz = $&dco_hz"

* the reference after the pause runs at the feedback frequency of the preset codes times
* frequency_scale, and its first compared edge comes phase_error ahead of the feedback edge
let feedback_period = total_ratio / dco_hz
let late_period = feedback_period / frequency_scale
let late_high = late_period / 2 - ref_edge
let first_feedback = -1
let restart_clock = -1
meas tran first_feedback when v(fb_clk)=$&half_vdd rise=1 from=$&feedback_from
meas tran restart_clock when v(ref_clk)=$&half_vdd rise=1 from=$&clock_from
let late_start = first_feedback + feedback_period - phase_error - (restart_clock - restart_time)
if dco_first < 0 or dco_last < 0 or first_feedback < 0 or restart_clock < 0
  let late_start = -1
end
echo "alignment_start = $&late_start"
echo "reference_period = $&late_period"
delete all
alter @vlate[pulse] = [ 0 $&vdd_level $&late_start $&ref_edge $&ref_edge $&late_high $&late_period ]

* the run ends end_margin after the last compared edge
let run_end = late_start + (compared_cycles - 1) * late_period + end_margin
if late_start < 0 or run_end > stop_time
  let run_end = stop_time
end
stop when time > $&run_end
resume

wrdata loop_edges.dat v(ref_clk) v(fb_clk) v(tap_clk) v(locked)
let supply_current = 1
meas tran supply_current avg i(vdd) from=$&power_from to=$&run_end
echo "supply_current = $&supply_current"
echo "run_end = $&run_end"
rusage totaltime
.endc
.end
