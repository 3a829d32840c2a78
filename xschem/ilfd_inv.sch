v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Code inverter of the ILFD banks. Its output feeds the plate resistors
of the switched units, so the plates of a unit that is off are pulled
to vdd.} 0 -260 0 0 0.3 0.3 {}
N 220 -110 220 -80 {lab=vdd}
N 220 -140 220 -110 {lab=vdd}
N 220 80 220 110 {lab=vss}
N 220 110 220 140 {lab=vss}
N 220 -50 220 0 {lab=out}
N 220 0 220 50 {lab=out}
N 220 0 300 0 {lab=out}
N 180 -80 140 -80 {lab=in}
N 140 -80 140 0 {lab=in}
N 140 0 140 80 {lab=in}
N 140 80 180 80 {lab=in}
N 80 0 140 0 {lab=in}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=in}
C {opin.sym} 0 -80 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} 0 -40 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=Mp
W=1
L=0.15
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.14/1'"
nrs="'0.14/1'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=Mn
W=0.5
L=0.15
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd="'0.14/0.5'"
nrs="'0.14/0.5'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -140 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 140 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l3 lab=out}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=in}
