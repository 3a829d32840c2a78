duty cycle of the divider and output buffer at 3.0 GHz input
.include header.spice
.include netlist.spice
.include ../spice/chain.spice
.include ../spice/ilfd.spice

.param fin=3e9 swing=1.09 source_ohms=200 code=3 stop=30n step=8p
.param k0={vdd * (code - 2 * floor(code / 2))} k1={vdd * (floor(code / 2) - 2 * floor(code / 4))} k2={vdd * floor(code / 4)}
.csparam tstep={step} tstop={stop}
.options method=trap klu

vsupply vdd 0 {vdd}
vilfd vdd_ilfd 0 {vdd}
vout vdd_out 0 {vdd}
xbias vdd 0 vbn vbp bias

* dco tank behind its own impedance at resonance, at the swing of the transistor dco measured in the same run
vsourcep sourcep 0 sin({vdd / 2} {swing / 2} {fin} 0 0 0)
vsourcen sourcen 0 sin({vdd / 2} {swing / 2} {fin} 0 0 180)
rsourcep sourcep dco_p {source_ohms}
rsourcen sourcen dco_n {source_ohms}
cdco_p dco_p 0 10f
cdco_n dco_n 0 10f

vk0 k0 0 {k0}
vk1 k1 0 {k1}
vk2 k2 0 {k2}

xdcobuf vdd 0 dco_p dco_n inj_p inj_n dco_buffer
cinj_p inj_p 0 30f
cinj_n inj_n 0 30f
xilfd vdd_ilfd 0 vbn vbp inj_p inj_n k0 k1 k2 ilfd_p ilfd_n ilfd
cilfd_p ilfd_p 0 10f
cilfd_n ilfd_n 0 10f
xout vdd_out 0 vbn ilfd_p ilfd_n clk_out_p clk_out_n fb_out out_buffer

* serializer clock inputs, and the chain behind its wire
cload_p clk_out_p 0 50f
cload_n clk_out_n 0 50f
cfb_out fb_out 0 20f
vrestart restart 0 0
xchain vdd 0 fb_out restart fb_clk chain
cfb_clk fb_clk 0 30f

* no kick on the divider's tank: an .ic that holds its nodes apart drives the coil's dc current through the
* transient's operating point, which then fails gmin and source stepping at fast, so the divider starts
* from the injection alone

.control
set num_threads=1
tran $&tstep $&tstop
set wr_singlescale
set wr_vecnames
wrdata duty.dat v(sourcep) v(sourcen) v(ilfd_p) v(ilfd_n) v(clk_out_p) v(clk_out_n) v(fb_out) i(vout)
rusage totalcputime
quit
.endc
.end
