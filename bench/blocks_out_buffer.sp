output buffer from an ilfd-like tank into the serializer and the chain
* measure.blocks puts the corner's models from PDK_ROOT in place of this line
.lib sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param fin=1e9 amp=0.6 vcm=1.0
.include ../build/xschem/bias.spice
.include ../build/xschem/out_buffer.spice
.include ../build/xschem/tspc_div2.spice
.include ../build/xschem/tspc_div2_flop.spice
.include ../build/xschem/chain_sync.spice
.include ../build/xschem/tspc_div5.spice
.include ../spice/chain.spice
.options method=trap

vdd vdd 0 {vdd}
vbuf vdd vdd_buf 0
vrestart restart 0 0

xbias vdd 0 vbn vbp bias

* tank nodes as the ilfd gives them, 1.2 V differential peak around 1.0 V, 300 ohm each
vtp tank_p 0 sin({vcm} {amp} {fin} 0 0 0)
vtn tank_n 0 sin({vcm} {amp} {fin} 0 0 180)
rtp tank_p inp 300
rtn tank_n inn 300

xbuf vdd_buf 0 vbn inp inn clk_out_p clk_out_n fb_out out_buffer

* serializer clock inputs
clp clk_out_p 0 50f
cln clk_out_n 0 50f
* 100 um to the chain, then the chain itself
cfb fb_out 0 20f
xchain vdd 0 fb_out restart fb_clk chain
cfbclk fb_clk 0 45f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 40n
wrdata blocks_out_buffer.dat v(inp) v(inn) v(clk_out_p) v(clk_out_n) v(fb_out) i(vbuf)
.endc
.end
