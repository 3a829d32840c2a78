tap divide by 32 from an inverter at the top of the dco range
* measure.blocks puts the corner's models from PDK_ROOT in place of this line
.lib sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param fin=3.3e9
.include ../build/xschem/tspc_div2_flop.spice
.include ../build/xschem/tspc_div2.spice
.include ../build/xschem/tap_input.spice
.include ../spice/tap.spice
.options method=trap

vdd vdd 0 {vdd}
vtap vdd vdd_tap 0

* dco phase through 50 ohm into a self-biased inverter pair, as in the dco buffer
vdco dco 0 sin(0 {0.35*vdd} {fin})
rdco dco dco_r 50
xcc dco_r bias_in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrf mid bias_in 0 sky130_fd_pr__res_high_po_0p35 l=20
xpa mid bias_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna mid bias_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb clk mid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ilfd injection gate on the same phase
cinj clk 0 30f

xtap vdd_tap 0 clk tap_clk tap
* adc bridge and 200 um to the logic
ctap tap_clk 0 40f

* second tap on a 40 % duty clock, the margin against a skewed buffer
vskew skew 0 pulse({vdd} 0 0 50p 50p {0.4/fin-50p} {1/fin})
rskew skew skew_r 50
xps clk_skew skew_r vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xnsa clk_skew skew_r 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnsb clk_skew skew_r 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cinjs clk_skew 0 30f
xtaps vdd 0 clk_skew tap_skew tap
ctaps tap_skew 0 40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4p 70n
wrdata blocks_tap.dat v(clk) v(xtap.div2) v(xtap.div4) v(xtap.div8) v(xtap.div16) v(tap_clk) v(clk_skew) v(xtaps.div2) v(tap_skew) i(vtap)
.endc
.end
