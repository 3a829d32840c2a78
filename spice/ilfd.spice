.subckt ilfd vdd vss vbn vbp injp injn k0 k1 k2 outp outn

* code drivers
xdrive0 k0 on0 vdd vss bank_driver
xdrive1 k1 on1 vdd vss bank_driver
xdrive2 k2 on2 vdd vss bank_driver

* tank
* Three ind_05_220 in series, three times the coil area of one. The lock range grew with the tank's
* inductance for the same injection switches (at slow 45 MHz on one coil, about 150 on two, 195 or more on three).
xcoil outp middle tap vss sky130_fd_pr__ind_05_220
xcoilb middle middle2 tap4 vss sky130_fd_pr__ind_05_220
xcoilc middle2 outn tap5 vss sky130_fd_pr__ind_05_220

* common-source tank, near 2 GHz, which holds the pair as a current source there
xcoil2 second coil2sink tap2 vss sky130_fd_pr__ind_05_125
* 0 V probe of the tail's current, which the ilfd bench prints as core_current_ma
vtail coil2sink sink 0

* feedback amplifier's load, the core's supply
xcoil3 amp vdd tap3 vss sky130_fd_pr__ind_05_125

xcore vdd vss vbn injp injn on0 on1 on2 outp outn second sink amp ilfd_core

* wire loads outside the core
* coil joints 20 um, code lines 50 um
cwiremiddle middle vss 4f
cwiremiddle2 middle2 vss 4f
cwireon0 on0 vss 10f
cwireon1 on1 vss 10f
cwireon2 on2 vss 10f
.ends ilfd
