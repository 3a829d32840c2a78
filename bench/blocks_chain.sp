chain divide by 10 with restart from the logic
* measure.blocks puts the corner's models from PDK_ROOT in place of this line
.lib sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param fin=1e9
.include ../build/xschem/tspc_div2_flop.spice
.include ../build/xschem/tspc_div2.spice
.include ../build/xschem/tspc_div5.spice
.include ../build/xschem/chain_sync.spice
.include ../spice/chain.spice
.options method=trap

vdd vdd 0 {vdd}
vchain vdd vdd_chain 0

* 1 GHz edge through two inverters, as the fb_out branch of the output buffer gives it
vclk src 0 pulse(0 {vdd} 0.1n 80p 80p {0.5/fin-80p} {1/fin})
rclk src clk_in 50
xpa mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna mid clk_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb clk mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cclk clk 0 20f

* restart as the dac bridge drives it, 50 ps edges, four releases at different clock phases
vrestart restart 0 pwl(0 {vdd} 20.30n {vdd} 20.35n 0 60n 0 60.05n {vdd} 80.60n {vdd} 80.65n 0
+ 120n 0 120.05n {vdd} 140.85n {vdd} 140.9n 0 180n 0 180.05n {vdd} 201.05n {vdd} 201.1n 0)

xchain vdd_chain 0 clk restart fb_clk chain
* tdc stop input, adc bridge and 150 um of wire
cfb fb_clk 0 45f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 240n
wrdata blocks_chain.dat v(clk) v(restart) v(fb_clk) i(vchain)
.endc
.end
