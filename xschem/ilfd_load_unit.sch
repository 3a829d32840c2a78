v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit of the 2 GHz load banks (common-source tank and feedback
amplifier), switched on the same code bits as the tank. 0.06 pF,
the same share of a 2 GHz load as a tank unit has of the 1 GHz tank.} -300 -320 0 0 0.3 0.3 {}
N 0 -160 0 -130 {lab=top}
N 0 -70 0 0 {lab=x}
N 0 0 0 30 {lab=x}
N 0 0 300 0 {lab=x}
N 300 0 300 30 {lab=x}
N 0 60 0 90 {lab=vss}
N 0 90 0 120 {lab=vss}
N -40 60 -80 60 {lab=on}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=top}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=on}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=off}
C {iopin.sym} -300 -80 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=Cunit W=5.33 L=5.33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -160 0 1 {name=l1 lab=top}
C {lab_pin.sym} 0 0 0 0 {name=l2 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} -20 60 0 0 {name=Mswitch
W=6
L=0.15
nf=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd="'0.14/6'"
nrs="'0.14/6'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 0 120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=on}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 60 2 0 {name=Rpull
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 90 0 1 {name=l5 lab=off}
C {lab_pin.sym} 320 60 0 1 {name=l6 lab=vss}
