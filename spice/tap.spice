.subckt tap vdd vss clk tap_clk

xin vdd vss clk clk_local tap_input
x1 vdd vss clk_local vss div2 tspc_div2
x2 vdd vss div2 vss div4 tspc_div2
x3 vdd vss div4 vss div8 tspc_div2
x4 vdd vss div8 vss div16 tspc_div2
x5 vdd vss div16 vss tap_clk tspc_div2

* wiring, 10 um between stages and 100 um to the logic
cw0 clk_local vss 2f
cw1 div2 vss 2f
cw2 div4 vss 2f
cw3 div8 vss 2f
cw4 div16 vss 2f
cw5 tap_clk vss 20f
.ends tap
