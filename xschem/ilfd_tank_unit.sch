v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit of the ILFD tank bank, 0.047 pF across the tank when on.
When off, the plates are pulled to vdd through the resistors.
The halves are mirror images about the differential axis.} -300 -320 0 0 0.3 0.3 {}
N -200 -70 -200 40 {lab=x}
N -200 40 -200 120 {lab=x}
N -200 40 -30 40 {lab=x}
N 200 -70 200 40 {lab=y}
N 200 40 200 120 {lab=y}
N 30 40 200 40 {lab=y}
N 0 80 0 120 {lab=on}
N 0 40 0 0 {lab=vss}
C {iopin.sym} -420 -240 0 1 {name=p1 lab=a}
C {iopin.sym} -420 -200 0 1 {name=p2 lab=b}
C {ipin.sym} -420 -160 0 0 {name=p3 lab=on}
C {ipin.sym} -420 -120 0 0 {name=p4 lab=off}
C {iopin.sym} -420 -80 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 1 {name=Ca W=6.75 L=6.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=Cb W=6.75 L=6.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -200 -160 -200 -130 {lab=a}
N 200 -160 200 -130 {lab=b}
C {lab_pin.sym} -200 -160 0 0 {name=l1 lab=a}
C {lab_pin.sym} 200 -160 0 1 {name=l2 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 3 0 {name=Mswitch
W=12
L=0.15
nf=4
ad=3.48
as=3.48
pd=24.6
ps=24.6
nrd="'0.14/12'"
nrs="'0.14/12'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 0 120 0 1 {name=l3 lab=on}
C {lab_pin.sym} 0 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 150 2 1 {name=Ra
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 150 2 0 {name=Rb
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 180 0 0 {name=l5 lab=off}
C {lab_pin.sym} 200 180 0 1 {name=l6 lab=off}
C {lab_pin.sym} -220 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -200 40 0 0 {name=l9 lab=x}
C {lab_pin.sym} 200 40 0 1 {name=l10 lab=y}
