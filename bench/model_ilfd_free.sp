model fit, free-running ilfd on every tank code
.include header.spice
.include cells.spice
.include levels.spice
.options method=trap klu
* one run a code, each from its own operating point so that no bank has to settle;
* the buffer input rests at the dco common mode and the switches see its static output
.param common=0.7 source_ohms=200
.csparam ceiling=10p
.csparam stop=11n
.csparam supply={vdd}

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp bias

vsourcep sourcep 0 {common}
vsourcen sourcen 0 {common}
rsourcep sourcep inp {source_ohms}
rsourcen sourcen inn {source_ohms}
cdco_p inp 0 10f
cdco_n inn 0 10f
xbuffer vdd 0 inp inn bufp bufn dco_buffer
cinj_p bufp 0 30f
cinj_n bufn 0 30f

vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
xilfd vdd 0 vbn vbp bufp bufn k0 k1 k2 outp outn ilfd
cilfd_p outp 0 10f
cilfd_n outn 0 10f
xout vdd 0 vbn outp outn clk_out_p clk_out_n fb_out out_buffer
cload_p clk_out_p 0 50f
cload_n clk_out_n 0 50f
cfb_out fb_out 0 20f

.ic v(outp)=1.3 v(outn)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
tran $&ceiling $&stop 0 $&ceiling
let vd = v(outp) - v(outn)
wrdata model_ilfd_free0.dat vd
alter vk0 dc = $&supply
alter vk1 dc = 0
alter vk2 dc = 0
tran $&ceiling $&stop 0 $&ceiling
let vd = v(outp) - v(outn)
wrdata model_ilfd_free1.dat vd
alter vk0 dc = 0
alter vk1 dc = $&supply
alter vk2 dc = 0
tran $&ceiling $&stop 0 $&ceiling
let vd = v(outp) - v(outn)
wrdata model_ilfd_free2.dat vd
alter vk0 dc = $&supply
alter vk1 dc = $&supply
alter vk2 dc = 0
tran $&ceiling $&stop 0 $&ceiling
let vd = v(outp) - v(outn)
wrdata model_ilfd_free3.dat vd
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = $&supply
tran $&ceiling $&stop 0 $&ceiling
let vd = v(outp) - v(outn)
wrdata model_ilfd_free4.dat vd
alter vk0 dc = $&supply
alter vk1 dc = 0
alter vk2 dc = $&supply
tran $&ceiling $&stop 0 $&ceiling
let vd = v(outp) - v(outn)
wrdata model_ilfd_free5.dat vd
alter vk0 dc = 0
alter vk1 dc = $&supply
alter vk2 dc = $&supply
tran $&ceiling $&stop 0 $&ceiling
let vd = v(outp) - v(outn)
wrdata model_ilfd_free6.dat vd
alter vk0 dc = $&supply
alter vk1 dc = $&supply
alter vk2 dc = $&supply
tran $&ceiling $&stop 0 $&ceiling
let vd = v(outp) - v(outn)
wrdata model_ilfd_free7.dat vd
rusage totalcputime
.endc
.end
