.subckt bias vdd vss vbn vbp

* pmos mirror, two units
Xp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos unit and four units over the resistor
Xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2a vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2b vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2c vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2d vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degeneration, about 4 k of poly and 8 k of n diffusion
* the diffusion part has 1400 ppm/K against 500 for the poly, which narrows the temperature drift of the current
Xr1 rs rm vss sky130_fd_pr__res_high_po_0p35 l=3.5
Xr2 rm vss vss sky130_fd_pr__res_generic_nd w=0.42 l=28

* start-up, pulls vbp down until vbn rises
Xp3 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn3 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn4 vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decoupling of the bias lines
Xc1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xc2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wiring, 20 um a net
Cvbn vbn vss 4f
Cvbp vbp vss 4f
Crs rs vss 4f
.ends bias
