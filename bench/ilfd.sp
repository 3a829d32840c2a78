ilfd bench
.include header.spice
.include netlist.spice
.include ../spice/chain.spice
.include ../spice/ilfd.spice

.param fin=3e9 amplitude=0.45 source_ohms=200 k0=0 k1=0 k2=0 stop=32.5n step=8p
.csparam tstep={step} tstop={stop}
.options method=trap klu

vsupply vdd 0 {vdd}
vilfd vdd_ilfd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
xbias vdd 0 vbn vbp bias

* dco stand-in, its swing taken from the transistor dco at the corner
vsourcep sourcep 0 sin({vdd / 2} {amplitude} {fin} 0 0 0)
vsourcen sourcen 0 sin({vdd / 2} {amplitude} {fin} 0 0 180)
rsourcep sourcep inp {source_ohms}
rsourcen sourcen inn {source_ohms}
cdco_p inp 0 10f
cdco_n inn 0 10f

vk0 k0 0 {k0 * vdd}
vk1 k1 0 {k1 * vdd}
vk2 k2 0 {k2 * vdd}

xbuffer vdd_buffer 0 inp inn bufp bufn dco_buffer
cinj_p bufp 0 30f
cinj_n bufn 0 30f
.include ilfd_two_phases.sp
cilfd_p outp 0 10f
cilfd_n outn 0 10f

* next stages
xout vdd 0 vbn outp outn clk_out_p clk_out_n fb_out out_buffer
cloadp clk_out_p 0 50f
cloadn clk_out_n 0 50f
cfb fb_out 0 20f
vrestart restart 0 0
xchain vdd 0 fb_out restart fb_clk chain
cfbclk fb_clk 0 45f

.ic v(outp)=1.3 v(outn)=0.5

* runs are driven through ngspice's pipe, one alter and tran per run
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
