fourclk logic d_cosim smoke test
.param vdd=1.8

vdd vdd 0 {vdd}
vlow low 0 0
vrst rst_a 0 pwl(0 0 22n 0 22.2n {vdd})

* reference, feedback and tap
vref ref_source 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
rref ref_source ref_a 50
cref ref_a 0 20f
vfb fb_source 0 pulse(0 {vdd} 105.1n 200p 200p 4.8n 10n)
rfb fb_source fb_a 50
cfb fb_a 0 20f
vtap tap_source 0 pulse(0 {vdd} 7n 200p 200p 5.13333n 10.66667n)
rtap tap_source tap_a 50
ctap tap_a 0 20f

* register writes on the edges at 45 ns, trust_warm so that the warm codes are
* taken at once, and at 55 ns, gains ki = 16/128 and kp = 20/16
vwe we_a 0 pwl(0 0 40n 0 40.2n {vdd} 60n {vdd} 60.2n 0)
vtrust trust_a 0 pwl(0 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0)
vgains gains_a 0 pwl(0 0 50n 0 50.2n {vdd} 60n {vdd} 60.2n 0)

* warm start at ilfd 3, coarse 64 and fine 32, TDC held at n = 9 (e = +0.5 step)
ain [rst_a vdd low vdd vdd vdd low low low low low low low vdd low low low low low
+ we_a low gains_a low low
+ low low low gains_a low low low low low low trust_a gains_a low gains_a low low
+ tap_a fb_a vdd low low low low low low low low vdd vdd vdd vdd vdd vdd vdd vdd ref_a]
+ [rst_n warm wi2 wi1 wi0 wc6 wc5 wc4 wc3 wc2 wc1 wc0 wf6 wf5 wf4 wf3 wf2 wf1 wf0
+ we a3 a2 a1 a0
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ tap_clk fb_clk sign q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ref_clk]
+ logic_adc

alogic [rst_n warm wi2 wi1 wi0 wc6 wc5 wc4 wc3 wc2 wc1 wc0 wf6 wf5 wf4 wf3 wf2 wf1 wf0
+ we a3 a2 a1 a0
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ tap_clk fb_clk sign q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ref_clk]
+ [locked restart k2 k1 k0 c6 c5 c4 c3 c2 c1 c0 f63 f62 f61 f60 f59 f58 f57 f56
+ f55 f54 f53 f52 f51 f50 f49 f48 f47 f46 f45 f44 f43 f42 f41 f40 f39 f38 f37
+ f36 f35 f34 f33 f32 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18
+ f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0]
+ fourclk_logic

aout [locked restart k2 k1 k0 c6 c5 c4 c3 c2 c1 c0 f63 f62 f61 f60 f59 f58 f57 f56
+ f55 f54 f53 f52 f51 f50 f49 f48 f47 f46 f45 f44 f43 f42 f41 f40 f39 f38 f37
+ f36 f35 f34 f33 f32 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18
+ f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0]
+ [locked_a restart_a k2_a k1_a k0_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a fine_63
+ fine_62 fine_61 fine_60 fine_59 fine_58 fine_57 fine_56 fine_55 fine_54
+ fine_53 fine_52 fine_51 fine_50 fine_49 fine_48 fine_47 fine_46 fine_45
+ fine_44 fine_43 fine_42 fine_41 fine_40 fine_39 fine_38 fine_37 fine_36
+ fine_35 fine_34 fine_33 fine_32 fine_31 fine_30 fine_29 fine_28 fine_27
+ fine_26 fine_25 fine_24 fine_23 fine_22 fine_21 fine_20 fine_19 fine_18
+ fine_17 fine_16 fine_15 fine_14 fine_13 fine_12 fine_11 fine_10 fine_9
+ fine_8 fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0]
+ logic_dac

.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p
.model fourclk_logic d_cosim simulation="build/cosim/fourclk_cosim.so" delay=200p

.options method=trap
.tran 20p 1.2u

.control
set num_threads=1
run
let code = 0 * time
let bit = 0
while bit < 64
  let code = code + v(fine_$&bit) / v(vdd)
  let bit = bit + 1
end

* restart falls on the 6th reference edge after rst_n rises (75 ns) and the
* filter first updates 2 edges later (95 ns). The first 64 updates use the
* gear gains (kp 4, ki 1/4) and the remaining 46 up to 1.19 us the written
* ones, so the integral reaches 32 + 64 * 0.125 + 46 * 0.03125 and the
* proportional adds 1.25 * 0.5. The error stays within 1.5 steps, so lock is
* claimed after 64 updates.
* a failed meas leaves its vector as it was, so each starts negative
foreach name fine_preset fine_first fine_last restart_early restart_late locked_last ilfd_last coarse_last
  let $name = -1
end
meas tran fine_preset find code at=90n
meas tran fine_first find code at=100n
meas tran fine_last find code at=1.19u
meas tran restart_early find v(restart_a) at=70n
meas tran restart_late find v(restart_a) at=80n
meas tran locked_last find v(locked_a) at=1.19u
meas tran ilfd_last find v(k1_a) at=1.19u
meas tran coarse_last find v(c6_a) at=1.19u

let failures = 0
foreach name fine_preset fine_first fine_last restart_early restart_late locked_last ilfd_last coarse_last
  if $name < 0
    echo "smoke: $name not measured"
    let failures = failures + 1
  end
end
if abs(fine_preset - 32) > 0.01
  let failures = failures + 1
end
if abs(fine_first - 34) > 0.01
  let failures = failures + 1
end
if abs(fine_last - 44) > 0.01
  let failures = failures + 1
end
if restart_early < 1.7 or restart_late > 0.1
  let failures = failures + 1
end
if locked_last < 1.7 or ilfd_last < 1.7 or coarse_last < 1.7
  let failures = failures + 1
end
echo "fine_preset = $&fine_preset"
echo "fine_first = $&fine_first"
echo "fine_last = $&fine_last"
echo "locked_last = $&locked_last"
if failures = 0
  echo "smoke passed"
  quit 0
else
  echo "smoke failed: $&failures checks"
  quit 1
end
.endc

.end
