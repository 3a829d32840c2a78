fourclk analog part at its preset codes

.include header.spice
.include cells.spice
.include ../spice/chain.spice
.include ../spice/tap.spice
.include ../spice/fourclk_analog.spice
.include ../spice/ilfd.spice
.include loop_codes.param

vdd vdd 0 {vdd}
vref ref_source 0 0
rref ref_source ref_in 50
vrestart restart 0 {vdd}

* codes as the bank drivers see them from the logic
vcoarse0 c0 0 {vdd*(floor(preset_coarse/1)-2*floor(preset_coarse/2))}
vcoarse1 c1 0 {vdd*(floor(preset_coarse/2)-2*floor(preset_coarse/4))}
vcoarse2 c2 0 {vdd*(floor(preset_coarse/4)-2*floor(preset_coarse/8))}
vcoarse3 c3 0 {vdd*(floor(preset_coarse/8)-2*floor(preset_coarse/16))}
vcoarse4 c4 0 {vdd*(floor(preset_coarse/16)-2*floor(preset_coarse/32))}
vcoarse5 c5 0 {vdd*(floor(preset_coarse/32)-2*floor(preset_coarse/64))}
vcoarse6 c6 0 {vdd*(floor(preset_coarse/64)-2*floor(preset_coarse/128))}
vcode0 k0 0 {vdd*(floor(preset_ilfd/1)-2*floor(preset_ilfd/2))}
vcode1 k1 0 {vdd*(floor(preset_ilfd/2)-2*floor(preset_ilfd/4))}
vcode2 k2 0 {vdd*(floor(preset_ilfd/4)-2*floor(preset_ilfd/8))}
vfine0 f0 0 {vdd*(preset_fine>0)}
vfine1 f1 0 {vdd*(preset_fine>1)}
vfine2 f2 0 {vdd*(preset_fine>2)}
vfine3 f3 0 {vdd*(preset_fine>3)}
vfine4 f4 0 {vdd*(preset_fine>4)}
vfine5 f5 0 {vdd*(preset_fine>5)}
vfine6 f6 0 {vdd*(preset_fine>6)}
vfine7 f7 0 {vdd*(preset_fine>7)}
vfine8 f8 0 {vdd*(preset_fine>8)}
vfine9 f9 0 {vdd*(preset_fine>9)}
vfine10 f10 0 {vdd*(preset_fine>10)}
vfine11 f11 0 {vdd*(preset_fine>11)}
vfine12 f12 0 {vdd*(preset_fine>12)}
vfine13 f13 0 {vdd*(preset_fine>13)}
vfine14 f14 0 {vdd*(preset_fine>14)}
vfine15 f15 0 {vdd*(preset_fine>15)}
vfine16 f16 0 {vdd*(preset_fine>16)}
vfine17 f17 0 {vdd*(preset_fine>17)}
vfine18 f18 0 {vdd*(preset_fine>18)}
vfine19 f19 0 {vdd*(preset_fine>19)}
vfine20 f20 0 {vdd*(preset_fine>20)}
vfine21 f21 0 {vdd*(preset_fine>21)}
vfine22 f22 0 {vdd*(preset_fine>22)}
vfine23 f23 0 {vdd*(preset_fine>23)}
vfine24 f24 0 {vdd*(preset_fine>24)}
vfine25 f25 0 {vdd*(preset_fine>25)}
vfine26 f26 0 {vdd*(preset_fine>26)}
vfine27 f27 0 {vdd*(preset_fine>27)}
vfine28 f28 0 {vdd*(preset_fine>28)}
vfine29 f29 0 {vdd*(preset_fine>29)}
vfine30 f30 0 {vdd*(preset_fine>30)}
vfine31 f31 0 {vdd*(preset_fine>31)}
vfine32 f32 0 {vdd*(preset_fine>32)}
vfine33 f33 0 {vdd*(preset_fine>33)}
vfine34 f34 0 {vdd*(preset_fine>34)}
vfine35 f35 0 {vdd*(preset_fine>35)}
vfine36 f36 0 {vdd*(preset_fine>36)}
vfine37 f37 0 {vdd*(preset_fine>37)}
vfine38 f38 0 {vdd*(preset_fine>38)}
vfine39 f39 0 {vdd*(preset_fine>39)}
vfine40 f40 0 {vdd*(preset_fine>40)}
vfine41 f41 0 {vdd*(preset_fine>41)}
vfine42 f42 0 {vdd*(preset_fine>42)}
vfine43 f43 0 {vdd*(preset_fine>43)}
vfine44 f44 0 {vdd*(preset_fine>44)}
vfine45 f45 0 {vdd*(preset_fine>45)}
vfine46 f46 0 {vdd*(preset_fine>46)}
vfine47 f47 0 {vdd*(preset_fine>47)}
vfine48 f48 0 {vdd*(preset_fine>48)}
vfine49 f49 0 {vdd*(preset_fine>49)}
vfine50 f50 0 {vdd*(preset_fine>50)}
vfine51 f51 0 {vdd*(preset_fine>51)}
vfine52 f52 0 {vdd*(preset_fine>52)}
vfine53 f53 0 {vdd*(preset_fine>53)}
vfine54 f54 0 {vdd*(preset_fine>54)}
vfine55 f55 0 {vdd*(preset_fine>55)}
vfine56 f56 0 {vdd*(preset_fine>56)}
vfine57 f57 0 {vdd*(preset_fine>57)}
vfine58 f58 0 {vdd*(preset_fine>58)}
vfine59 f59 0 {vdd*(preset_fine>59)}
vfine60 f60 0 {vdd*(preset_fine>60)}
vfine61 f61 0 {vdd*(preset_fine>61)}
vfine62 f62 0 {vdd*(preset_fine>62)}
vfine63 f63 0 {vdd*(preset_fine>63)}

xana vdd 0 ref_in clk_out_p clk_out_n c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ k0 k1 k2 restart ref_clk fb_clk tap_clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign fourclk_analog
cload_p clk_out_p 0 50f
cload_n clk_out_n 0 50f

* a gigaohm from every node gives the held dynamic stages of the chain and the tap a dc path,
* without which the operating point at fast fails gmin and source stepping
.options rshunt=1e9 klu

.control
set num_threads=1
op
print all > operating_point.txt
.endc
.end
