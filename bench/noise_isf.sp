dco impulse sensitivity from small differential charge kicks into the tank
.include noise_header.spice
.include noise_cells.spice
.param coarse=54 fine=32 kick_cm=0.7 kick=0.045
.options method=trap klu

vdd vdd 0 {vdd}
vddco vdd_dco 0 {vdd}

* dco bias as in the analog top level
xbias_dco vdd 0 vbn_dco vbp_dco_b bias
rvbp_dco_a vbp_dco_b vbp_dco_m 22
cvbp_dco_a vbp_dco_b 0 30f
rvbp_dco_b vbp_dco_m vbp_dco 22
cvbp_dco_b vbp_dco 0 30f
cvbn_dco vbn_dco 0 4f

xdco vdd_dco 0 vbp_dco c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ dco_p dco_n dco
cdco_p dco_p 0 10f
cdco_n dco_n 0 10f
xdcobuf vdd 0 dco_p dco_n inj_p inj_n dco_buffer
cinj_p inj_p 0 30f
cinj_n inj_n 0 30f

* next stages of the buffer: the ilfd's two injection switches, their channels at
* the ilfd tank's common mode, and the tap's input stage
vchannel channel 0 {vdd/2}
xinjp channel inj_p channel 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.9 as=13.9 pd=97 ps=97
xinjn channel inj_n channel 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.9 as=13.9 pd=97 ps=97
xtap_input vdd 0 inj_p tap_local tap_input
ctap_local tap_local 0 6f

vcoarse0 c0 0 {vdd*(floor(coarse/1)-2*floor(coarse/2))}
vcoarse1 c1 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
vcoarse2 c2 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
vcoarse3 c3 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}
vcoarse4 c4 0 {vdd*(floor(coarse/16)-2*floor(coarse/32))}
vcoarse5 c5 0 {vdd*(floor(coarse/32)-2*floor(coarse/64))}
vcoarse6 c6 0 {vdd*(floor(coarse/64)-2*floor(coarse/128))}
vfine0 f0 0 {vdd*(fine>0)}
vfine1 f1 0 {vdd*(fine>1)}
vfine2 f2 0 {vdd*(fine>2)}
vfine3 f3 0 {vdd*(fine>3)}
vfine4 f4 0 {vdd*(fine>4)}
vfine5 f5 0 {vdd*(fine>5)}
vfine6 f6 0 {vdd*(fine>6)}
vfine7 f7 0 {vdd*(fine>7)}
vfine8 f8 0 {vdd*(fine>8)}
vfine9 f9 0 {vdd*(fine>9)}
vfine10 f10 0 {vdd*(fine>10)}
vfine11 f11 0 {vdd*(fine>11)}
vfine12 f12 0 {vdd*(fine>12)}
vfine13 f13 0 {vdd*(fine>13)}
vfine14 f14 0 {vdd*(fine>14)}
vfine15 f15 0 {vdd*(fine>15)}
vfine16 f16 0 {vdd*(fine>16)}
vfine17 f17 0 {vdd*(fine>17)}
vfine18 f18 0 {vdd*(fine>18)}
vfine19 f19 0 {vdd*(fine>19)}
vfine20 f20 0 {vdd*(fine>20)}
vfine21 f21 0 {vdd*(fine>21)}
vfine22 f22 0 {vdd*(fine>22)}
vfine23 f23 0 {vdd*(fine>23)}
vfine24 f24 0 {vdd*(fine>24)}
vfine25 f25 0 {vdd*(fine>25)}
vfine26 f26 0 {vdd*(fine>26)}
vfine27 f27 0 {vdd*(fine>27)}
vfine28 f28 0 {vdd*(fine>28)}
vfine29 f29 0 {vdd*(fine>29)}
vfine30 f30 0 {vdd*(fine>30)}
vfine31 f31 0 {vdd*(fine>31)}
vfine32 f32 0 {vdd*(fine>32)}
vfine33 f33 0 {vdd*(fine>33)}
vfine34 f34 0 {vdd*(fine>34)}
vfine35 f35 0 {vdd*(fine>35)}
vfine36 f36 0 {vdd*(fine>36)}
vfine37 f37 0 {vdd*(fine>37)}
vfine38 f38 0 {vdd*(fine>38)}
vfine39 f39 0 {vdd*(fine>39)}
vfine40 f40 0 {vdd*(fine>40)}
vfine41 f41 0 {vdd*(fine>41)}
vfine42 f42 0 {vdd*(fine>42)}
vfine43 f43 0 {vdd*(fine>43)}
vfine44 f44 0 {vdd*(fine>44)}
vfine45 f45 0 {vdd*(fine>45)}
vfine46 f46 0 {vdd*(fine>46)}
vfine47 f47 0 {vdd*(fine>47)}
vfine48 f48 0 {vdd*(fine>48)}
vfine49 f49 0 {vdd*(fine>49)}
vfine50 f50 0 {vdd*(fine>50)}
vfine51 f51 0 {vdd*(fine>51)}
vfine52 f52 0 {vdd*(fine>52)}
vfine53 f53 0 {vdd*(fine>53)}
vfine54 f54 0 {vdd*(fine>54)}
vfine55 f55 0 {vdd*(fine>55)}
vfine56 f56 0 {vdd*(fine>56)}
vfine57 f57 0 {vdd*(fine>57)}
vfine58 f58 0 {vdd*(fine>58)}
vfine59 f59 0 {vdd*(fine>59)}
vfine60 f60 0 {vdd*(fine>60)}
vfine61 f61 0 {vdd*(fine>61)}
vfine62 f62 0 {vdd*(fine>62)}
vfine63 f63 0 {vdd*(fine>63)}
* charge kicks from dco_n into dco_p, the schedule written by alter
ikick dco_n dco_p pwl(0 0)

* tank started about the common mode of its operating point; the coil's current at that
* point already holds about the energy of a full swing
.ic v(dco_p)={kick_cm+kick} v(dco_n)={kick_cm-kick}
.end
