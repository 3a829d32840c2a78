bias currents into unit mirrors and start-up
* measure.blocks puts the corner's models from PDK_ROOT in place of this line
.lib sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../build/xschem/bias.spice
.options method=trap

vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
xbias vdd_bias 0 vbn vbp bias

* unit mirrors at half supply
vun drain_n 0 {vdd/2}
xun drain_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vup drain_p 0 {vdd/2}
xup drain_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gates of the dco tail (300 units) and of the ilfd and buffer tails
cgp vbp vdd 5p
cgn vbn 0 2p

* start from the zero-current state
.ic v(vbp)={vdd} v(vbn)=0

.control
set num_threads=1
op
let bias_n_ua = -i(vun)*1e6
let bias_p_ua = i(vup)*1e6
let bias_power_uw = i(vbias)*v(vdd)*1e6
let bias_vbn = v(vbn)
let bias_vbp = v(vbp)
print bias_n_ua bias_p_ua bias_power_uw bias_vbn bias_vbp
set wr_singlescale
set wr_vecnames
tran 5n 4u uic
let bias_n = -i(vun)
let bias_p = i(vup)
wrdata blocks_bias.dat bias_n bias_p
.endc
.end
