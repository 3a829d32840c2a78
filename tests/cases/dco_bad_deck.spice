dco bench with a device whose model is missing
v1 a 0 1
x1 a 0 nokit_resistor
.end
