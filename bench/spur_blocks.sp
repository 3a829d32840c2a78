spur bench, supply current of the reference buffer, chain and tdc
.include "spur_header.spice"
.include "spur_cells.spice"
.include "spur_levels.spice"
.options method=trap klu

.param ref_delay=2n

vdd vdd 0 {vdd}
vref_supply vdd vdd_ref 0
vchain_supply vdd vdd_chain 0

* 100 MHz, 1.8 V swing, 200 ps edges, 50 ohm and the pad
vsrc src 0 pulse(0 {vdd} {ref_delay} 200p 200p 4.8n 10n)
rsrc src ref_in 50
cpad ref_in 0 300f
xref vdd_ref 0 ref_in ref_clk ref_buffer
cref_clk ref_clk 0 40f

* 1 GHz edge through two inverters, as the fb_out branch of the output buffer gives it
vclk clk_src 0 pulse(0 {vdd} 0.1n 80p 80p 420p 1n)
rclk clk_src clk_in 50
xpa clk_mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna clk_mid clk_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cclk clk 0 20f

* one restart from the logic, so the chain's phase is the same in every run
vrestart restart 0 pwl(0 {vdd} 5.30n {vdd} 5.35n 0)
xchain vdd_chain 0 clk restart fb_clk chain
cfb_clk fb_clk 0 30f

xtdc vdd_ref 0 ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign tdc

.save v(ref_clk) v(fb_clk) i(vref_supply) i(vchain_supply)
.end
