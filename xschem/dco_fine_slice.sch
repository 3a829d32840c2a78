v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One slice of the fine bank, a fine code line with its own bank driver
and fine unit. The DCO holds 64 of these as one instance array.
ngspice draws mismatch per device in netlist order, so moving the unit
ahead of its driver changes every mismatch sample of the DCO.} 60 -600 0 0 0.3 0.3 {}
T {t is a port, and its wire load is placed in the DCO after the tank's,
because ngspice sums each node's stamps in device order and moving a
capacitor on vss changes long runs in their last digits.} 540 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -460 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -430 0 0 {name=port2 lab=vss}
C {devices/iopin.sym} 60 -400 0 0 {name=port3 lab=outp}
C {devices/iopin.sym} 60 -370 0 0 {name=port4 lab=outn}
C {devices/ipin.sym} 80 -340 0 0 {name=port5 lab=f}
C {devices/opin.sym} 60 -310 0 0 {name=port6 lab=t}
C {bank_driver.sym} 280 -380 0 0 {name=xdf}
C {devices/lab_pin.sym} 230 -380 0 0 {name=l1 lab=f}
C {devices/lab_pin.sym} 330 -380 0 1 {name=l2 lab=t}
C {devices/lab_pin.sym} 280 -415 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 280 -345 0 1 {name=l4 lab=vss}
C {dco_fine_unit.sym} 460 -380 0 0 {name=xfu}
C {devices/lab_pin.sym} 400 -380 0 0 {name=l5 lab=t}
C {devices/lab_pin.sym} 440 -440 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 440 -320 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l8 lab=outp}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l9 lab=outn}
