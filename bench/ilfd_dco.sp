ilfd bench, dco swing at the corner
.include header.spice
.include netlist.spice

.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=1 stop=7n step=8p
.csparam tstep={step} tstop={stop}
.options method=trap klu

vdd vdd 0 {vdd}
vdco vdd_dco 0 {vdd}
xbias vdd 0 vbn vbp bias

vc0 c0 0 {c0 * vdd}
vc1 c1 0 {c1 * vdd}
vc2 c2 0 {c2 * vdd}
vc3 c3 0 {c3 * vdd}
vc4 c4 0 {c4 * vdd}
vc5 c5 0 {c5 * vdd}
vc6 c6 0 {c6 * vdd}

* fine bank at mid-range
vlow flow 0 0
vhigh fhigh 0 {vdd}
xdco vdd_dco 0 vbp c0 c1 c2 c3 c4 c5 c6
+ fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh
+ fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh fhigh
+ flow flow flow flow flow flow flow flow flow flow flow flow flow flow flow flow
+ flow flow flow flow flow flow flow flow flow flow flow flow flow flow flow flow
+ dco_p dco_n dco

* loads as in the analog top level
cdco_p dco_p 0 10f
cdco_n dco_n 0 10f
xbuffer vdd 0 dco_p dco_n bufp bufn dco_buffer
cinj_p bufp 0 30f
cinj_n bufn 0 30f

.ic v(dco_p)=0.75 v(dco_n)=0.65

* runs are driven through ngspice's pipe, one alter and tran per run
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
