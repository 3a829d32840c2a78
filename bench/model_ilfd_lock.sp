model fit, ilfd lock at stepped input frequencies
.include header.spice
.include cells.spice
.include levels.spice
.options method=trap klu
* the input runs segment by segment from fin - half * delta up to fin + half * delta, phase continuous;
* each segment is long enough for the divider's phase to settle
.param k0=0 k1=0 k2=0 fin=3e9 delta=20e6 segments=13 segment=20n amplitude=0.55 common=0.7 source_ohms=200
.param half={(segments - 1) / 2}
.csparam ceiling=10p
.csparam stop=260n

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp bias

* dco stand-in with the dco's own swing
* each finished segment adds delta times its index less half to the phase offset
bsourcep sourcep 0 v={common} + {amplitude} * sin(2 * pi * ({fin} * time + {delta} * (
+ {segment} * (min(floor(time / {segment}), {segments} - 1) * (min(floor(time / {segment}), {segments} - 1) - 1) / 2
+ - {half} * min(floor(time / {segment}), {segments} - 1))
+ + (min(floor(time / {segment}), {segments} - 1) - {half}) * (time - {segment} * min(floor(time / {segment}), {segments} - 1)))))
bsourcen sourcen 0 v={common} - {amplitude} * sin(2 * pi * ({fin} * time + {delta} * (
+ {segment} * (min(floor(time / {segment}), {segments} - 1) * (min(floor(time / {segment}), {segments} - 1) - 1) / 2
+ - {half} * min(floor(time / {segment}), {segments} - 1))
+ + (min(floor(time / {segment}), {segments} - 1) - {half}) * (time - {segment} * min(floor(time / {segment}), {segments} - 1)))))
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
