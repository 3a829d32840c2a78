v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One unit of the coarse bank, a MIM capacitor of 14.3 fF from each tank
node to its switch plate. A bit of weight n is n of these units in
parallel on its own plates, and its switch and pull devices are n unit
devices wide, so the bits stay binary.} 60 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -460 0 0 {name=port1 lab=outp}
C {devices/iopin.sym} 60 -430 0 0 {name=port2 lab=outn}
C {devices/iopin.sym} 60 -400 0 0 {name=port3 lab=xp}
C {devices/iopin.sym} 60 -370 0 0 {name=port4 lab=xn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -420 0 0 {name=cp model=cap_mim_m3_1 W=2.525 L=2.525 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -450 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 240 -390 0 1 {name=l2 lab=xp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -420 0 0 {name=cn model=cap_mim_m3_1 W=2.525 L=2.525 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -450 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 360 -390 0 1 {name=l4 lab=xn}
