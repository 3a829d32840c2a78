v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO buffer. Each DCO phase drives one ILFD injection switch through
its own buffer phase, and one phase also drives the tap.} 60 -600 0 0 0.3 0.3 {}
T {outputs 100 um each to the
ilfd switch and the tap} 600 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -440 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -410 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -380 0 0 {name=port3 lab=inp}
C {devices/ipin.sym} 80 -350 0 0 {name=port4 lab=inn}
C {devices/opin.sym} 60 -320 0 0 {name=port5 lab=bufp}
C {devices/opin.sym} 60 -290 0 0 {name=port6 lab=bufn}
C {dco_buffer_phase.sym} 340 -400 0 0 {name=xphasep}
C {devices/lab_pin.sym} 340 -440 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 340 -360 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 290 -400 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 390 -400 0 1 {name=l4 lab=bufp}
C {dco_buffer_phase.sym} 340 -240 0 0 {name=xphasen}
C {devices/lab_pin.sym} 340 -280 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 290 -240 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 390 -240 0 1 {name=l8 lab=bufn}
C {devices/capa.sym} 620 -400 0 0 {name=cwirep m=1 value=20f}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l9 lab=bufp}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l10 lab=vss}
C {devices/capa.sym} 720 -400 0 0 {name=cwiren m=1 value=20f}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l11 lab=bufn}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l12 lab=vss}
