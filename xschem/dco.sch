v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LC DCO at 3.0 GHz. The core drives the ind_03_90 tank, the 7-bit
binary coarse bank sets the band, and 64 thermometer slices of the fine
bank steer it within the band. Every code line from the logic reaches
its switch through its own bank driver.} 60 -1000 0 0 0.3 0.3 {}
T {coarse bank, a high bit adds capacitance} 100 -500 0 0 0.25 0.25 {}
T {fine bank, a high bit removes capacitance} 620 -320 0 0 0.25 0.25 {}
T {wiring, 110 um of tank net a side
round the banks and to the buffer} 660 -840 0 0 0.25 0.25 {}
T {wiring, 40 um a coarse switch gate} 220 -310 0 0 0.25 0.25 {}
T {wiring, 60 um a fine control net} 980 -100 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -860 0 0 {name=port1 lab=vdd}
C {devices/iopin.sym} 60 -830 0 0 {name=port2 lab=vss}
C {devices/ipin.sym} 80 -800 0 0 {name=port3 lab=vbp}
C {devices/ipin.sym} 80 -770 0 0 {name=port4 lab=c[0:6]}
C {devices/ipin.sym} 80 -740 0 0 {name=port5 lab=f[0:63]}
C {devices/iopin.sym} 60 -710 0 0 {name=port6 lab=outp}
C {devices/iopin.sym} 60 -680 0 0 {name=port7 lab=outn}
C {dco_core.sym} 400 -700 0 0 {name=xcore}
C {devices/lab_pin.sym} 380 -760 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 -640 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 330 -700 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 470 -720 0 1 {name=l4 lab=outp}
C {devices/lab_pin.sym} 470 -680 0 1 {name=l5 lab=outn}
C {dco_coarse.sym} 400 -400 0 0 {name=xcoarse}
C {devices/lab_pin.sym} 380 -460 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 380 -340 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 330 -400 0 0 {name=l12 lab=s[0:6]}
C {devices/lab_pin.sym} 470 -420 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 470 -380 0 1 {name=l14 lab=outn}
C {bank_driver.sym} 160 -400 0 0 {name=xdc[0:6]}
C {devices/lab_pin.sym} 110 -400 0 0 {name=l6 lab=c[0:6]}
C {devices/lab_pin.sym} 210 -400 0 1 {name=l7 lab=s[0:6]}
C {devices/lab_pin.sym} 160 -435 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 160 -365 0 1 {name=l9 lab=vss}
C {dco_fine_slice.sym} 760 -200 0 0 {name=xfine[0:63]}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l17 lab=f[0:63]}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 740 -140 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l24 lab=outp}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 780 -140 0 1 {name=l18 lab=t[0:63]}
C {devices/capa.sym} 700 -720 0 0 {name=Cwp m=1 value=22f}
C {devices/lab_pin.sym} 700 -750 0 1 {name=l28 lab=outp}
C {devices/lab_pin.sym} 700 -690 0 1 {name=l29 lab=vss}
C {devices/capa.sym} 800 -720 0 0 {name=Cwn m=1 value=22f}
C {devices/lab_pin.sym} 800 -750 0 1 {name=l30 lab=outn}
C {devices/lab_pin.sym} 800 -690 0 1 {name=l31 lab=vss}
C {devices/capa.sym} 260 -240 0 0 {name=Cws[0:6] m=1 value=8f}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l15 lab=s[0:6]}
C {devices/lab_pin.sym} 260 -210 0 1 {name=l16 lab=vss}
C {devices/capa.sym} 940 -60 0 0 {name=Cwt[0:63] m=1 value=12f}
C {devices/lab_pin.sym} 940 -90 0 1 {name=l26 lab=t[0:63]}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l27 lab=vss}
