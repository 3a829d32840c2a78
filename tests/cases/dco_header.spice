* slow
.param MC_MM_SWITCH=0
.include sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.temp 125
.param vdd=1.71
