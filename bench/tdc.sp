tdc transfer sweep
.include "tdc_header.spice"
.include "tdc_cells.spice"
.include "tdc_levels.spice"
.options method=trap klu

* copy of the divider output stage, so the feedback edge has the chain's own shape
.subckt tdc_bench_fb vdd vss a y
xna m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xpb y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends tdc_bench_fb

.param source_ohms=50 ref_load=40f fb_load=30f

vsupply vdd 0 {vdd}
vtdc vdd vdd_tdc 0

* reference through the reference buffer, edges set by alter
vref ref_source 0 pwl(0 0)
rref ref_source ref_in {source_ohms}
xref vdd 0 ref_in ref_clk ref_buffer
cref_clk ref_clk 0 {ref_load}

* feedback through the divider output stage
vfb fb_source 0 pwl(0 0)
rfb fb_source fb_in {source_ohms}
xfb vdd 0 fb_in fb_clk tdc_bench_fb
cfb_clk fb_clk 0 {fb_load}

xdut vdd_tdc 0 ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign tdc
.end
