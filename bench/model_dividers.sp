model fit, output buffer, chain and tdc
.include header.spice
.include cells.spice
.include levels.spice
* a gigaohm from every node lets the operating point settle the dynamic nodes of the
* held dividers, which it cannot find otherwise
.options method=trap rshunt=1e9 gmin=1e-10 klu
* the tank stand-in gives divider edges at whole nanoseconds; restart falls at two
* phases of the divider cycle, the first time for two feedback periods. The tdc sees two sweeps of a feedback edge
* against the reference. The first slides it later by coarse_slide a cycle for coarse_count readings, from about 50 ps
* before the reference to 50 ps after it, and gives the step. The second slides it earlier by fine_slide a cycle,
* from about 14 ps after the reference to 18 ps before it, and gives the sign tap's threshold to 2 ps. It runs from
* late to early because the loop's transients reach lock from a late feedback edge. With one 18 ps sweep the sign
* tap's threshold was 9 ps uncertain and the loop's model settled 5 ps away from the transistor loop.
.param tank_common=1.0 tank_amplitude=0.6 tank_ohms=300
.param period=2.5n coarse_slide=8p coarse_count=14 advance=7p
.param fine_slide=2p fine_count=17 fine_advance=71p
.csparam ceiling=8p
.csparam stop=79n

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp bias

* ilfd tank stand-in, 1 GHz
vtank_p tank_p 0 sin({tank_common} {tank_amplitude} 1e9 0 0 0)
vtank_n tank_n 0 sin({tank_common} {tank_amplitude} 1e9 0 0 180)
rtank_p tank_p inp {tank_ohms}
rtank_n tank_n inn {tank_ohms}
cilfd_p inp 0 10f
cilfd_n inn 0 10f
xout vdd 0 vbn inp inn clk_out_p clk_out_n fb_out out_buffer
cload_p clk_out_p 0 50f
cload_n clk_out_n 0 50f
cfb_out fb_out 0 20f

* restart from the logic through two bank drivers, released at 0.3 and 0.8 of a divider cycle
vrestart_in restart_in 0 pwl(0 {vdd} 5.25n {vdd} 5.3n 0 25.2n 0 25.25n {vdd} 30.75n {vdd} 30.8n 0)
xrestart restart_in restart_b vdd 0 bank_driver
xrestart_b restart_b restart vdd 0 bank_driver
xchain vdd 0 fb_out restart fb_clk chain
* tdc stop input, adc bridge and 150 um of wire
cfb_clk fb_clk 0 45f

* reference, 50 ohm source and pad, through the reference buffer
vref ref_source 0 pulse(0 {vdd} 1n 200p 200p {period / 2 - 200p} {period})
rref ref_source ref_in 50
cpad ref_in 0 300f
xref vdd 0 ref_in ref_clk ref_buffer
cref_clk ref_clk 0 40f

* copy of the divider output stage, so the stop edge has the chain's own shape
.subckt model_fit_fb vdd vss a y
xna m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xpb y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends model_fit_fb

* feedback into the tdc through the divider output stage, loaded as fb_clk in the analog top level
vfb fb_source fb_fine pulse(0 {vdd} {1n + advance} 100p 100p {0.4 * period - 100p} {period + coarse_slide} {coarse_count})
vfb_fine fb_fine 0 pulse(0 {vdd} {1n + coarse_count * period + fine_advance} 100p 100p {0.4 * period - 100p}
+ {period - fine_slide} {fine_count})
rfb fb_source fb_in 50
xfb vdd 0 fb_in fb_tdc model_fit_fb
cfb_tdc fb_tdc 0 30f
xtdc vdd 0 ref_clk fb_tdc q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign tdc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&ceiling $&stop 0 $&ceiling
let tank = v(tank_p) - v(tank_n)
wrdata model_dividers.dat tank v(restart) v(fb_clk) v(ref_clk) v(fb_tdc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
+ v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(sign)
rusage totalcputime
.endc
.end
