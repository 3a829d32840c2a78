reference buffer from a 50 ohm source
* measure.blocks puts the corner's models from PDK_ROOT in place of this line
.lib sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../build/xschem/ref_buffer.spice
.options method=trap

vdd vdd 0 {vdd}
vref vdd vdd_ref 0

* 100 MHz, 1.8 V swing, 200 ps edges, 50 ohm and the pad
vsrc src 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rsrc src ref_in 50
cpad ref_in 0 300f

xref vdd_ref 0 ref_in ref_clk ref_buffer
* tdc start line 20 fF, adc bridge and 200 um of wire
cload ref_clk 0 60f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 60n
wrdata blocks_ref_buffer.dat v(src) v(ref_in) v(ref_clk) i(vref)
.endc
.end
