.subckt chain vdd vss clk restart fb_clk

xsync vdd vss clk restart hold chain_sync
xdiv2 vdd vss clk hold half tspc_div2
xdiv5 vdd vss half hold fb_clk tspc_div5

* wiring, 20 um inside the chain
Cw1 hold vss 4f
Cw2 half vss 4f
.ends chain
