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
T {wiring, 60 um a fine control net} 540 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -460 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -430 0 0 {name=port2 lab=vss}
C {devices/iopin.sym} 60 -400 0 0 {name=port3 lab=outp}
C {devices/iopin.sym} 60 -370 0 0 {name=port4 lab=outn}
C {devices/ipin.sym} 80 -340 0 0 {name=port5 lab=f}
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
C {devices/capa.sym} 600 -380 0 0 {name=Cwt m=1 value=12f}
C {devices/lab_pin.sym} 600 -410 0 1 {name=l10 lab=t}
C {devices/lab_pin.sym} 600 -350 0 1 {name=l11 lab=vss}
