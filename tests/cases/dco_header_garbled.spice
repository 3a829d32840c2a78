* slow
.temp 125
.param vdd =
