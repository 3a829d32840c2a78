.subckt bank_driver in out vdd vss
R1 in out 1k
.ends bank_driver

.subckt dco vdd vss
X1 vdd vss vdd vss bank_driver
.ends dco
