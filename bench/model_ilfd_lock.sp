model fit, ilfd lock at seven input frequencies
.include header.spice
.include cells.spice
.options method=trap klu
* the input runs segment by segment at fin - 3 delta up to fin + 3 delta, phase continuous;
* each segment is long enough for the divider's phase to settle
.param k0=0 k1=0 k2=0 fin=3e9 delta=36e6 segment=20n amplitude=0.55 common=0.7 source_ohms=200
.csparam ceiling=10p
.csparam stop=140n

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp bias

* dco stand-in with the dco's own swing
bsourcep sourcep 0 v={common} + {amplitude} * sin(2 * pi * ({fin} * time + {delta} * (-3 * min(time, {segment})
+ - 2 * min(max(time - {segment}, 0), {segment}) - min(max(time - 2 * {segment}, 0), {segment})
+ + min(max(time - 4 * {segment}, 0), {segment}) + 2 * min(max(time - 5 * {segment}, 0), {segment})
+ + 3 * max(time - 6 * {segment}, 0))))
bsourcen sourcen 0 v={common} - {amplitude} * sin(2 * pi * ({fin} * time + {delta} * (-3 * min(time, {segment})
+ - 2 * min(max(time - {segment}, 0), {segment}) - min(max(time - 2 * {segment}, 0), {segment})
+ + min(max(time - 4 * {segment}, 0), {segment}) + 2 * min(max(time - 5 * {segment}, 0), {segment})
+ + 3 * max(time - 6 * {segment}, 0))))
rsourcep sourcep inp {source_ohms}
rsourcen sourcen inn {source_ohms}
cdco_p inp 0 10f
cdco_n inn 0 10f
xbuffer vdd 0 inp inn bufp bufn dco_buffer
cinj_p bufp 0 30f
cinj_n bufn 0 30f

vk0 k0 0 {k0 * vdd}
vk1 k1 0 {k1 * vdd}
vk2 k2 0 {k2 * vdd}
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
tran $&ceiling $&stop 0 $&ceiling
let vd = v(outp) - v(outn)
wrdata model_ilfd_lock.dat vd
rusage totalcputime
.endc
.end
