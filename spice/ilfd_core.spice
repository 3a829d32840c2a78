.subckt ilfd_core vdd vss vbn injp injn on0 on1 on2 outp outn second sink amp

* code inverters
xinvert0 on0 off0 vdd vss ilfd_inv
xinvert1 on1 off1 vdd vss ilfd_inv
xinvert2 on2 off2 vdd vss ilfd_inv

* tank bank
* 8 fF, the trim position for the centre, because the pair, switches and t-network already tune the tank
xfixed outp outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xbit0 outp outn on0 off0 vss ilfd_tank_unit
xbit1a outp outn on1 off1 vss ilfd_tank_unit
xbit1b outp outn on1 off1 vss ilfd_tank_unit
xbit2a outp outn on2 off2 vss ilfd_tank_unit
xbit2b outp outn on2 off2 vss ilfd_tank_unit
xbit2c outp outn on2 off2 vss ilfd_tank_unit
xbit2d outp outn on2 off2 vss ilfd_tank_unit

* cross-coupled pair
* the pmos sources take the core supply from the feedback amplifier's load, which the amplifier modulates at 2 GHz
xnp outp outn second vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=65 ps=65
xnn outn outp second vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=65 ps=65
xpp outp outn amp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xpn outn outp amp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=15 ad=17.4 as=17.4 pd=120.6 ps=120.6

* tail
* 200 units, 60 on the shared bias and 140 on the divider's own resistor reference. Its drain sits near
* 0.1 V at tt, so it acts as a resistor and the pair's devices set the core current, which follows the corner.
xtail sink vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=120.6 ps=120.6
xtailref sink ref vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14 ad=40.6 as=40.6 pd=281.4 ps=281.4

* resistor reference, about 34 uA at tt
xrref vdd ref vss sky130_fd_pr__res_high_po_0p35 l=22
xdiode ref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefcap ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-source tank
* 10 pF in six plates of the largest size the kit draws, which holds the tail at ground for 2 GHz
xdecap1 sink vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdecap2 sink vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdecap3 sink vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdecap4 sink vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdecap5 sink vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdecap6 sink vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
* 1.3 pF with the coil's own capacitance puts this tank below 2 GHz, as when it was linked to the t-network
xfixed2 second vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xlink second vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsecond0 second on0 off0 vss ilfd_load_unit
xsecond1a second on1 off1 vss ilfd_load_unit
xsecond1b second on1 off1 vss ilfd_load_unit
xsecond2a second on2 off2 vss ilfd_load_unit
xsecond2b second on2 off2 vss ilfd_load_unit
xsecond2c second on2 off2 vss ilfd_load_unit
xsecond2d second on2 off2 vss ilfd_load_unit

* feedback amplifier
* The t-network node drives the gate, and the load on ind_05_125 is the core supply, so the converter's
* own second harmonic is amplified and injected back through the pair. Its input is cut for the record
* with self-injection off (measure/ilfd.py), which expects exactly this device with its gate on common.
xfeed amp common feedsource vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34 ps=34
* 24 times the reference
xfeedtail feedsource ref vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=13.92 as=13.92 pd=97 ps=97
xfeeddecap feedsource vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 0.8 pF gave the widest range at tt on the middle code of 0.4, 0.6 and 0.8 pF, tried on one tank coil
xfeedfixed amp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xfeed0 amp on0 off0 vss ilfd_load_unit
xfeed1a amp on1 off1 vss ilfd_load_unit
xfeed1b amp on1 off1 vss ilfd_load_unit
xfeed2a amp on2 off2 vss ilfd_load_unit
xfeed2b amp on2 off2 vss ilfd_load_unit
xfeed2c amp on2 off2 vss ilfd_load_unit
xfeed2d amp on2 off2 vss ilfd_load_unit

* t-network and injection
* 0.85 pF a side, what the three-coil tank leaves once the pair and switches are counted. The top plates
* meet on the common node, so the bottom plates' substrate capacitance falls on the tank.
xteep common outp sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
xteen common outn sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
* Standard threshold on purpose. The two switches must not conduct together, because their overlap
* shorts the tank through the common node. With lvt devices at fast it halved the tank swing.
* 64 um balances the range at tt and slow, which wants more width, against the swing at fast.
xinjp outp injp common vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=129 ps=129
xinjn outn injn common vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=129 ps=129
.ends ilfd_core

.subckt ilfd_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ilfd_inv

* 0.047 pF across the tank when on, plates pulled to vdd when off
.subckt ilfd_tank_unit a b on off vss
xca a x sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xcb b y sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75
xswitch x on y vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xra x off vss sky130_fd_pr__res_high_po_0p35 l=20
xrb y off vss sky130_fd_pr__res_high_po_0p35 l=20
.ends ilfd_tank_unit

* 0.06 pF, the same share of a 2 GHz load as a tank unit has of the 1 GHz tank
.subckt ilfd_load_unit top on off vss
xc top x sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xswitch x on vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr x off vss sky130_fd_pr__res_high_po_0p35 l=20
.ends ilfd_load_unit
