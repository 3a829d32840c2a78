# fourclk

fourclk is a 3.0 GHz all-digital PLL on SKY130 at 1.8 V that makes the 1.0 GHz transmit clock of a 2 Gb/s half-rate serializer from a 100 MHz reference. An LC DCO at 3.0 GHz is divided by 3 in an LC injection-locked frequency divider (ILFD), whose odd-order division comes from a T-network odd-to-even harmonic converter and self-injection of the second harmonic through a feedback amplifier whose load on ind_05_125 is tuned to 2 GHz (Kim, Lee and Choi, "Injection-Locked Frequency Divider Topology and Design Techniques for Wide Locking-Range and High-Order Division", Sections II-B, II-C and III). TSPC dividers by 2 and by 5 return the 1.0 GHz clock to 100 MHz, a two-line vernier TDC compares it with the buffered reference, and a PI filter in SystemVerilog steers the DCO fine bank. The logic also calibrates the loop from a cold start (band search on the tap, ILFD tank-code search judged by the frequency monitor, band correction) and watches it with the monitor. A TSPC divide-by-32 taps the DCO for band search and the frequency monitor.

```
 ref_in ──50 Ω──► ref_buffer ──ref_clk──┬──────────────► tdc ──q[15:0], sign──► logic (PI filter, lock detect)
                                        │                 ▲                      │ fine[63:0] coarse[6:0] k[2:0] restart
                                        └──► logic clock  │ fb_clk               ▼
                                                          │            bank drivers ──► dco (3.0 GHz, ind_03_90)
                                              chain (/2, /5) ◄── fb_out                  │
                                                          ▲                              ▼
                     clk_out_p/n ◄── out_buffer ◄── ilfd (/3, 1.0 GHz, 3 x ind_05_220) ◄── dco_buffer ──► tap (/32) ──► tap_clk
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of this tree (`signoff run` on signoff/fourclk.toml and signoff/ilfd_core.toml, commit f34196e, started 07:13 UTC on 2026-12-23). The ILFD core is simulated from its extracted layout in every bench that contains it (ilfd, duty, dco, spur, loop, step and model), and every other block from its schematic. signoff's own table calls a row "met on the schematic" unless all of its blocks are drawn. Corners: tt (1.8 V, 27 C), slow (ss, 1.71 V, 125 C, passives high), fast (ff, 1.89 V, -40 C, passives low), and for the ILFD core's own configuration also slow_cold (ss, 1.71 V, -40 C, passives high) and fast_hot (ff, 1.71 V, 125 C, passives low). Every row is met at every corner except the flow rows, whose flow is not built. They stand in signoff/pending with the parts not built yet, and only SIGNOFF PASS is signed off. The fourclk configuration ended SIGNOFF OPEN and the ilfd_core configuration SIGNOFF PASS at its five corners.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| dco_low, lowest DCO frequency | at most 2.94 GHz | 2.731 | 2.556 | 2.930 | dco bench, schematic (ILFD core extracted as load) | met |
| dco_high, highest DCO frequency | at least 3.06 GHz | 3.246 | 3.082 | 3.444 | dco bench, as above | met |
| dco_overlap, smallest band overlap | at least 20 % | 45.1 | 37.2 | 55.7 | dco bench, as above | met |
| dco_fine_step, largest fine step | at most 150 kHz | 134.9 | 133.7 | 134.2 | dco bench, as above | met |
| tap_divides, tap miscounts | 0 | 0 | 0 | 0 | dco bench, as above | met |
| ilfd_low, lowest input divided by 3 | at most 2.94 GHz | 2.880 or less ¹ (code 3) | 2.880 or less ¹ (code 2) | 2.880 or less ¹ (code 3) | ilfd bench on the calibrated code, ILFD core extracted | met |
| ilfd_high, highest input divided by 3 | at least 3.06 GHz | 3.120 or more ¹ | 3.120 or more ¹ | 3.120 or more ¹ | ilfd bench, as above | met |
| ilfd_core_window, window not divided by 3 | 0 MHz | 0 | 0 | 0 | ilfd_core bench, extracted layout | met, also at slow_cold and fast_hot ³ |
| duty, output duty cycle | 48 to 52 % | 50.36 | 49.97 | 50.17 | duty bench, ILFD core extracted | met |
| duty_mismatch, 30 samples at slow | 48 to 52 % | | 48.54 to 50.88 (30 samples) | | duty bench, as above | met |
| tdc_step, largest vernier step | at most 15 ps | 8.54 | 9.61 | 6.61 | tdc bench, schematic | met |
| tdc_steps, monotonic steps | at least 16 | 16 | 16 | 16 | tdc bench, schematic | met |
| tdc_sign, wrong saturated signs | 0 | 0 | 0 | 0 | tdc bench, schematic | met |
| spur, reference spur at the output | at most -40 dBc | -61.2 | -54.2 | -67.7 | spur bench, ILFD core extracted | met (stretch -45 dBc met) |
| loop_lock_typical, loop locks and holds lock | 1 | 1 | | | loop bench: settling run (model with transistor TDC) and ten transistor cycles, ILFD core extracted | met |
| loop_lock, at every corner | 1 | 1 | 1 | 1 | loop bench, as above | met |
| power, analog blocks in the locked loop | at most 45 mW | 21.7 | | | loop bench, ten transistor cycles | met (tt is the row) |
| agree_phase, model against transistors | at most 20 % | 16.10 | 16.76 | 7.69 | loop bench, model and transistors | met |
| agree_frequency, frequency-step agreement | at most 20 % | 12.56 ² | 13.65 ² | 15.49 ² | step bench, model and transistors | met |
| jitter, 10 kHz to 50 MHz | at most 2.0 ps rms | 1.29 | 1.24 | 1.43 | model bench, estimate | met (stretch 1.5 ps met) |
| lock_time, cold start to lock | at most 100 us | 79.0 | 79.3 | 79.3 | model bench, model | met |
| monitor_detect, 1 % DCO error | at most 12 us | 5.31 ⁴ | 5.31 ⁴ | 5.31 ⁴ | model bench, model | met |
| monitor_quiet, flags in lock | 0 | 0 | 0 | 0 | model bench, model | met |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 62, 0 | | | logic bench (no corners) | met |
| flow_routing, flow_setup, flow_hold, logic_power | | | | | no flow yet | pending |

¹ The ilfd bench searches each edge from 3.0 GHz up to 4 % out (2.880 and 3.120 GHz) and reports a bound where the divider still locks there.

² Kp = 4 and Ki = 1/2 by register, a step of about +800 ppm and 15 compared cycles from fine code 24. The model with its integral path removed reads 60.60, 61.52 and 40.51 %, so the row tells it from the transistors at every corner. The fine code stayed between 22 and 53 in the compared cycles.

³ The ILFD core's own configuration also judges slow_cold and fast_hot. Its bench calibrated on code 1 at slow_cold (codes 0 to 3 pass at 3.0 GHz) and on code 5 at fast_hot (codes 3 to 7), and every corner divided from 2.880 GHz or less to 3.120 GHz or more, with 0 MHz of the window uncovered. At tt and fast all eight codes pass at 3.0 GHz.

⁴ The model bench applies the error in closed loop at one time for each sign, so at one point of a 512-cycle monitor window. The TDC saturates within a few cycles, and the loss of lock 16 saturated cycles later restarts the window for the verdict (sequencer state 12), which flags at its end, one window after the loss of lock. An error that raises no loss of lock, as with `hold` set, is flagged at the end of the window in which it begins or, when it begins late in that window, at the end of the next one, because a whole window of a 1 % error moves the tap count by only 4.8 against a threshold of more than 3.

The ILFD core passed DRC in both decks with no violation, matched its schematic in LVS (112 devices and 13 ports) and extracted with 1822 fF of wiring. The spur bench's floor is its second record, in which the fine code is held and the 100 MHz blocks' supply current is replaced by its mean, so it is a quiet-supply floor. It reads -121.0, -83.6 and -85.6 dBc for the 100 MHz line at tt, slow and fast, and every tone reported stands above its floor. The 100 MHz line comes mostly from the blocks' current on the shared supply, not from the fine code. With the code held through both records and the blocks' current still switching, the line read -61.23 dBc at tt, where the bench reads -61.3 with the code changing every cycle (`signoff sim signoff/fourclk.toml spur --corner tt` on a scratch copy of commit 47d0e18 with the dither set to zero, ILFD core extracted), and the supply carried 110 mV of ripple. The 50 MHz line reads -71.3 to -71.6 dBc, and the 200 and 300 MHz lines, lifted by the package and decoupling resonance near 260 MHz, reach -47.0 and -52.2 dBc (worst of the three corners).

The four planted faults ran after the benches and were caught: logic_monitor_wrong_count failed 127 checks of the logic bench, circuit_tdc_sign_swapped gave 33 to 40 wrong saturated signs over tt, slow and fast, model_bias_filter_bypassed raised the jitter to 1.79 to 7.37 ps, over 2.0 ps at two corners, and layout_injection_drain_swapped failed LVS (the two injection switches wired to the wrong tank nodes). The two circuit faults are planted in the xschem schematics and the netlists rebuilt from them.

Other figures of the same run: the ILFD calibrates on code 3, 2 and 3 at tt, slow and fast and draws 9.04, 6.25 and 12.47 mW, of which its common-gate self-injection stage takes about 2.5 mA at tt, and the DCO buffer 3.11, 2.68 and 3.55 mW. The power row rose from 17.4 to 21.7 mW at tt with that stage. The ilfd and duty benches drive the DCO buffer with the DCO's own swing measured in the same run (1.26, 1.23 and 1.19 V differential peak). The model's cold start locks on tank code 3, 2 and 5 at tt, slow and fast. The loop bench's preset codes are band 53, fine 19 and ILFD code 3 at tt, band 15, fine 15 and code 2 at slow, and band 108, fine 25 and code 5 at fast. In the ten transistor cycles at every corner every feedback count was 10 and the first TDC reading moved the fine code the correcting way. The settling runs locked at cycle 78 at tt (final error 9.1 ps), 70 at slow (13.5 ps) and 76 at fast (5.5 ps) from a 60 ps start.

The whole transistor loop at tt last ran on commit 08e13ef, on the ILFD core as it was before the common-gate self-injection stage, with the kit's compatibility mode (`make sim-whole`, 120 cycles from a 60 ps error, schematic with the ILFD core extracted, the loop bench's cells). Its model fit preset band 53, fine code 19 and tank code 4, the same as the loop bench under signoff (fine gain 155.9 kHz). It raised its lock flag at reference cycle 76 after the restart and ended at 0.9 ps with the fine code at 21 of 64, in 2521 CPU seconds for the transistor run and 52.6 minutes of wall time for the whole target (doc/plots/lock_transient.png). The former record on the one-coil ILFD of commit 0aaacbb was made without that mode.

`make crossings` ran every block's shortest bench at the four crossings on schematics with the kit's compatibility mode (commit 08e13ef, 4 workers, 21.3 CPU minutes). Every row was met except ilfd_low with passives low, where the ILFD schematic ran to the top of its bank (code 7, no code held both edges, divided from 2.970 GHz). The schematic carries no wiring inside the core and calibrates about two codes above the extracted core, which the crossings do not run yet. The smallest margins elsewhere were the DCO's overlap at slow-cold (29.8 %), the ILFD schematic at slow-cold (code 4 from 2.910 to 3.060 GHz) and at fast-hot (code 7 from 2.940 GHz), and the TDC's largest step at slow-cold (10.09 ps). The duty cycle stayed within 50.01 to 50.31 %. The drawn core's crossings are in the Layout section, from runs made before the mode was given to commands outside signoff.

CPU of each bench in that run, one thread a run (tt, slow, fast, in minutes): dco 1.8, 1.6, 2.1 (its ngspice runs); ilfd 4.8, 4.7, 4.9; ilfd_core 3.9, 3.7, 4.0 and 3.7 at slow_cold and 3.7 at fast_hot; tdc 1.2, 1.1, 1.3; duty 0.5, 0.6, 0.6 and 14.4 for the 30 slow samples (at most 0.7 each); spur 5.6, 5.2, 6.0; model 5.8, 5.8, 6.0; loop 14.5, 13.5, 15.2; step 15.0, 14.3, 14.6; logic 1.0. The fourclk benches took 1471 s of wall time and its faults 652 s, and the ilfd_core benches 212 s and its fault 4 s. The whole `.ci/run`, with its set-up, builds, pytest and both configurations, took 204.5 CPU minutes (12083 s user, 188 s system) and 40.1 minutes of wall time on 8 cores, against the budget of 400 CPU minutes and 80 minutes. An earlier clean-clone run of commit a89f894 ended SIGNOFF FAIL, because other simulations shared the machine and the spur bench at tt ran past its 18-minute limit and the step bench at tt past its 45 minutes.

## ILFD

The ILFD divides the DCO by 3. Its core (xschem/ilfd_core.sch) is drawn, and the level above it (spice/ilfd.spice) holds the five coils as the kit's pi models, the code drivers and the wires to them. A CMOS cross-coupled pair (lvt NMOS 32 um, PMOS 60 um) drives a tank of three ind_05_220 in series, 29.8 nH, with a 3-bit bank of MIM units of 0.047 pF and 8 fF fixed. A capacitive T-network of 0.76 pF a side joins the tank nodes at a common node that carries only even harmonics, and two lvt injection switches of 40 um run from the tank nodes to that node with their gates on opposite DCO buffer phases. The 1 GHz locking current is the product of the switches' 3 GHz conductance and the 2 GHz voltage at the common node, which is the odd-to-even harmonic converter of the reference paper's Section II-C. The pair's common source sees a 2 GHz tank on ind_05_125, and the common node drives the feedback amplifier, a common-gate lvt stage of 48 um on 72 times the local reference with its gate on a high_po divider, fed through a 3.3 pF coupling capacitor, whose load on ind_05_125, switched with the tank code, is the supply of the PMOS sources (Fig. 8 of the paper).

The range comes from the tank's impedance. With the same switches the lock range grew from about 45 MHz of input on one coil to at least 195 MHz on three at slow, because the loaded Q fell from about 8.9 to 4.1 at about the same tank resistance (the paper's Eq. 12, Design failures, Slow range, attempts 5 and 6). The three coils cost three times one coil's area. The common-source amplifier of the earlier rounds inverted the self-injected harmonic and narrowed the range (attempt 7). The common-gate stage that replaced it widens code 4 at slow-cold on the schematic from 156.1 MHz of input with its input cut to 276.0 MHz (Design failures, ILFD self-injection and headroom). On the extracted core the calibrated code at slow-cold divides from 2.832 GHz to past 3.240 GHz with the stage working and from 2.970 to 3.106 GHz with the path cut (`make ilfd-cut` below). The injection switches are lvt, so that the DCO buffer's swing still turns them on at slow-cold, and the T-network's plates are 19.3 um, which puts the codes back where the lvt switches moved them (Design failures, ILFD tail and injection switches). The core current is not held flat over the corners, because the tail sits in triode and the pair sets the current (attempt 8, ilfd_current in signoff/pending).

The ilfd bench chooses its tank code by the calibration's rule (every code judged at 3.0 GHz, then the middle codes of each run of passing codes, widest run first, rechecked at 2.934 and 3.066 GHz), and then searches the lock edges from 3.0 GHz on that code up to 4 % out. The rechecks lie just beyond the logic's worst landings, 6.10 MHz below 2.94 GHz and 5.64 MHz above 3.06 GHz, so the bench never keeps a code that the logic refuses. The window row still counts what the code leaves uncovered of 2.94 to 3.06 GHz.

The ranges of the drawn core, schematic against extracted, are in the Layout section.

`make ilfd-cut CORNER=...` measures what the self-injection path adds on the extracted core. At each corner it runs the ilfd bench with the calibration and the path working, then the same bench on the calibrated code with the path cut (`--feedback off --code N`), both with the edges bisected to 2 MHz up to 8 % out. The cut moves the lower plate of the coupling capacitor, and the extraction's plate term across it, from feedin to vss (measure/ilfd.py), so the T-network node keeps its load and the tank its centre, and the stage's input stays at its DC. A cut code that no longer divides 3.0 GHz is read as no range. The tail's current and drain voltage are read in the working run at 3.0 GHz on that code, through a 0 V probe in series with the 2 GHz coil (spice/ilfd.spice), whose lower end is the tail's drain. The runs below were made on the extracted layout of commit 362ecac (`make ilfd-cut CORNER="tt slow fast slow_cold fast_hot" JOBS=5`). CPU is that of both runs of a corner.

| corner | code | working (GHz) | cut (GHz) | working less cut | tail current | tail drain | CPU |
|---|---|---|---|---|---|---|---|
| tt | 3 | 2.7600 or less to 3.2400 or more, 480.0 MHz or more | 2.9588 to 3.1340, 175.2 MHz | +304.8 MHz or more | 2.398 mA | 0.177 V | 676 s |
| slow | 2 | 2.8380 to 3.1480, 310.0 MHz | 2.9140 to 3.0281, 114.1 MHz | +195.9 MHz (+171.7 %) | 1.677 mA | 0.151 V | 671 s |
| fast | 3 | 2.7954 to 3.2400 or more, 444.6 MHz or more | no lock at 3.0 GHz | from none | 3.256 mA | 0.212 V | 486 s |
| slow_cold | 1 | 2.8320 to 3.2400 or more, 408.0 MHz or more | 2.9700 to 3.1060, 136.0 MHz | +272.0 MHz or more | 1.572 mA | 0.091 V | 661 s |
| fast_hot | 5 | 2.8340 to 3.2400 or more, 406.0 MHz or more | 2.9625 to 3.0960, 133.5 MHz | +272.5 MHz or more | 2.292 mA | 0.208 V | 670 s |

3.240 GHz and 2.760 GHz are the search's 8 % bounds. The path widens the range at every corner. A first cut that moved the capacitor's top plate onto feedin, and so also took 3.4 pF off the T-network node, read 78 MHz more at slow and 128 to 188 MHz or more at tt, slow-cold and fast-hot with the path working, and lost code 3 at fast because the tank's centre moved (commit 53e5cb6). The tail's drain sits at 91 mV at slow-cold, in triode, and the pair sets the core current. The stage adds 2.55 mA at tt, and the ILFD draws 9.04 mW there.

`make ilfd-dco CORNER=slow_cold` drives the extracted core from the transistor DCO with its bank drivers and buffer, the output buffer and chain as load, and the bias filters of the analog top level (bench/dco_ilfd.sp). It fits the DCO's bands with the dco bench's sweep, then lands the DCO just below 2.94 GHz, near 3.0 GHz and just above 3.06 GHz, each within 3 MHz, aiming again with the offset measured from the fit. Each point runs 146 ns and counts the DCO's rising edges in each output period over the last 45 ns. A point divides when every period holds exactly 3 edges and the output's phase against a third of the DCO drifts less than 0.02 output cycle. The tank code is the one that `make ilfd-cut` chose at the same corner, or ILFD_CODE. The run below was made on commit 53e5cb6 (extracted layout, code 1, 899 CPU seconds).

| point | band, fine code | DCO (GHz) | output cycles | DCO edges a period | drift (output cycle) | verdict |
|---|---|---|---|---|---|---|
| below 2.94 GHz | 40, 49 | 2.93848 | 44 | 2 or 3 | 1.197 | does not divide |
| centre | 27, 37 | 2.99949 | 44 | 3 | 0.0002 | divides |
| above 3.06 GHz | 14, 21 | 3.06295 | 45 | 3 | 0.0001 | divides |

The target ends in FAIL at slow-cold. The ilfd bench divides on the same code from 2.832 GHz, driven by ideal sources through the DCO buffer. In scratch copies of the deck at the lower point the core divides 2.93839 GHz with the tap taken off the buffer's inj_p phase, runs free at 1.018 GHz with a second tap on inj_n, and drops lock as soon as the DCO steps to 2.9385 GHz from lock at 3.0 GHz with the tap in place. The ilfd bench with the same tap added on its buffer still divides the code from 2.880 GHz or less. The real DCO's drive through the tap-loaded buffer therefore narrows the lower edge in a way that the bench's sine stand-in does not show, and the cause inside the buffer is not yet found (ilfd_dco_edges in signoff/pending). Near the upper edge the core pulls in slowly, so the deck waits 100 ns, well within the logic's monitor windows of microseconds.

## Schematics

Every leaf cell is an xschem schematic in xschem/ with its symbol, and `make schematics` netlists each one in batch into build/xschem, where the configurations' schematic key points. The levels above the leaves (spice/ilfd.spice, chain, tap and fourclk_analog) stay hand-written SPICE. Devices are the kit's symbols with their widths, lengths, fingers and junction areas written out, and the reason for each size stands as a text beside the device or group. Repeated units are sub-schematics with their own symbols, and banks and lines are instance arrays.

| schematic | holds |
|---|---|
| dco | dco_core (the pairs, the tail mirror with its 4 kHz filter and start-up bypass, the ind_03_90 tank on xschem/ind_03_90.sym, the fixed MIMs), dco_coarse, whose bit k is the array of 2^k dco_coarse_unit cells beside its switch, and the fine bank as the array xfine[0:63] of dco_fine_slice (a bank driver and its fine unit) on f[0:63]. The coarse drivers are the array xdc[0:6]. |
| dco_buffer | two dco_buffer_phase instances |
| ilfd_core | the pair, the tail and its resistor reference, the T-network, the injection switches, the feedback amplifier and the three banks, with the halves mirrored about the differential axis. Bit 1 of each bank is an array of two units and bit 2 of four (ilfd_tank_unit, ilfd_load_unit), the code inverters are ilfd_inv, and the six decoupling plates are Cdecap[5:0]. |
| tdc | input stages, trim load, the start line xs[0:16] of tdc_slow and the stop line xt[0:16] of tdc_fast, the even tap flops xf[0:16:2] of tdc_flop and the odd taps xf[1:15:2] of tdc_odd |
| chain_sync | the five retiming flops as x[1:5] |
| bias, bank_driver, tap_input, ref_buffer, tspc_div2_flop, tspc_div2, tspc_div5, out_buffer | flat |

A leaf that another leaf places (bank_driver, tspc_div2_flop) has `spice_primitive=true` on its symbol, so its subcircuit is written once, by its own netlist. Devices are listed in the order of the SPICE files that the schematics replaced, because ngspice draws each device's mismatch and sums each node's currents in netlist order. In the other order the duty bench's mismatch samples and the loop bench's settling run moved in their last digits (Design failures, DCO and TDC sections). Before those files were retired, netgen matched every netlist with its SPICE file, every device's parameters were compared, and the dco, tdc, duty, spur, ilfd and loop benches gave the same figures at tt on both (schematic, the SPICE files of commit b6ccb0c against the first schematics), with identical waveform records and the ilfd bench's within 1e-10 V.

## Layout

The ILFD core is drawn by layout/ilfd_core.tcl, a Magic script that places the kit's devices from Magic's generators and wires them with painted metal and vias. `make layout` writes build/ilfd_core.gds, which is built and never committed, and `make layout-plot` draws doc/plots/ilfd_core_layout.png with KLayout (layout/plot_layout.py, last run on commit 53e5cb6). The coils stay outside as the kit's pi models in spice/ilfd.spice.

![ILFD core](doc/plots/ilfd_core_layout.png)

The core is 237.3 by 149.7 um (35,528 um2). The differential axis runs from left to right, with every outp part above it and its outn twin mirrored below. The injection switches sit at the left edge, where injp and injn arrive from the DCO buffer, one on each side of the T-network's common node, with the two T-network capacitors beside them. Seven bank columns follow, one for each tank unit, each with the unit's switch on the axis, its two capacitors either side, the amp load unit above and the second load unit below. The cross-coupled pair sits at the coil side, where outp and outn leave on met5 bands that run over the banks. The feedback amplifier fills a band along the top edge. Its 3.3 pF coupling capacitor stands above the T-network, and its top plate meets the upper T-network capacitor's on met4. The input device sits between the upper T-network capacitor and the first bank column, and its sink device, the gate's decoupling capacitor, the gate divider and the amp capacitor follow to the right. amp leaves at the top edge, second at the bottom and sink below the six decoupling plates at the right. The code inverters, the resistor reference, the tail and the second tank's capacitors form a strip along the bottom, where on0 to on2 and vbn enter, and vdd and vss run as met2 rails.

signoff/ilfd_core.toml signs the core off on its own: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 112 devices and 13 ports against the schematic, and a capacitance-only extraction, which every bench that lists ilfd_core in signoff/fourclk.toml simulates. Its one row, ilfd_core_window, is the part of 2.94 to 3.06 GHz that the extracted core does not divide by exactly 3 on its calibrated code, driven by the DCO buffer and loaded by the output buffer and chain (`python3 -m measure.ilfd --window`, which also tries 2.97 and 3.03 GHz). The layout fault layout_injection_drain_swapped places the two injection switches on each other's side of the axis, which DRC passes and LVS refuses.

The extraction of commit d1a9511 (`signoff run signoff/ilfd_core.toml --only drc,lvs,pex`) holds 1822 fF of wiring. It puts 147 fF on each tank node, 233 fF on the common node, 144 fF on second, 110 fF on amp, 205 fF on feedin and 97 fF on feedgate, coupling included. Of each tank node's share, 41 fF lies between the T-network's plates and 38 fF between the bank capacitors' plates, which is Magic's met4 over met3 term across each MIM, and the rest is wiring. The same term puts 139 fF across the coupling capacitor, between common and feedin. On the first drawn core this term and the wiring moved the calibrated code two steps down, which the T-network's plates took back (Design failures, ILFD core layout).

| extracted core (`signoff sim signoff/ilfd_core.toml ilfd_core --corner CORNER`, commit d1a9511) | tt | slow | fast | slow-cold | fast-hot |
|---|---|---|---|---|---|
| codes that divide 3.0 GHz | 0 to 7 | 1 to 3 | 0 to 7 | 0 to 3 | 3 to 7 |
| calibrated code | 3 | 2 | 3 | 1 | 5 |
| input divided by exactly 3 on that code (GHz) | 2.880 or less to 3.120 or more | 2.880 or less to 3.120 or more | 2.880 or less to 3.120 or more | 2.880 or less to 3.120 or more | 2.880 or less to 3.120 or more |
| ILFD power | 9.04 mW | 6.25 mW | 12.47 mW | 6.47 mW | 8.24 mW |

2.880 and 3.120 GHz are the search's 4 % bounds, so every corner holds the window with at least 60 MHz to spare on each side, and ilfd_core_window reads 0 MHz at all five. The passing codes were read from the bench's runs at 3.0 GHz. The runs reach the bottom of the bank at slow-cold and its top at fast-hot about equally, and the calibrated codes there are 1 and 5. The schematic carries no wire loads inside the core and calibrates about two codes above the extracted core, and only the extracted core is judged.

## Logic

The logic (`fourclk_logic`, rtl/) calibrates the DCO and the ILFD from a cold start, closes the PI loop on the TDC, watches the loop with the frequency monitor, and holds the register block. A cold start runs the 2 us bias wait, the binary band search on the tap, the ILFD tank-code search with its recheck at the window's edges, the band correction, the chain restart and acquisition. With `warm_start` high at reset release the stored codes go straight to the banks and the chain restart falls on the sixth reference edge after `rst_n` rises. Acquisition then starts from the stored codes if `trust_warm` was written on the third, fourth or fifth edge. Otherwise the stored codes get the same recheck at the window's edges first, and a stored code that fails either edge starts a full calibration from the band search. The first 64 filter updates after every restart or band hop use the acquisition gains (gear shifting), then the register gains. A loop that has not raised its lock flag within 4096 reference cycles of tracking goes back to the searches through the monitor verdict.

### Tank-code choice and recheck

The tank-code search judges the eight codes one monitor window each with the DCO on the searched band and the fine code at 32. A code passes when its window raises no ratio flag, which means that it divides 3.0 GHz. Over the same windows the tap is counted for 4096 reference cycles (`tap_sum`), which gives the searched band's frequency to one count, 0.78 MHz. The passing codes form runs of adjacent codes. The widest run is tried first, and of runs of equal width the one with the lowest codes. An odd run tries its middle code. An even run tries its lower middle code and then its upper middle code.

Each code tried is judged by one monitor window at each edge of the window, 3.06 GHz and then 2.94 GHz. The lower edge is judged even when the upper edge has failed, so that a code holding the lower edge alone is known. The first code that holds both edges is kept, and the band correction follows. Because the band step follows f cubed and differs between corners, the bands to each edge are measured, not assumed. One 512-cycle tap count is taken 32 bands above the searched band (the probe). Since 1/f² is linear in the band code, the bands to an edge are the linear estimate from the probe's rise over `tap_sum`, scaled by 1 + 1.5 (f_probe - f_edge) / f. The rise is used as measured, so the recheck lands just beyond each edge or a little inside it, and the bench accepts a landing inside by less than one tap count of a monitor window (6.25 MHz). In the logic bench's sweep (case recheck_sweep, 15 cold starts over the bench's band tables at tt, slow and fast with the band search up to 20 MHz off, `make logic-bench`, commit e503e3f, cycle model) it landed from 0.24 to 5.64 MHz above 3.06 GHz and from 0.06 MHz inside to 6.10 MHz below 2.94 GHz. The probe and the band counts are taken once a calibration and shared by every code tried.

When every run has been tried and no code held both edges, the logic falls back to a code that divides 3.0 GHz. It keeps the middle code of the widest run among the tried codes that held exactly one edge, or, where none held an edge, the middle code of the widest passing run. Runs are chosen and split as above (widest first, lowest of equal runs, lower middle of an even run). Only the codes that the recheck tried are judged at the edges, so an untried passing code never counts as holding an edge. The fallback sets `ilfd_narrow` and goes on to the band correction, the chain restart and acquisition as usual. Where an edge lies beyond the bank's reach or the probe's counts are implausible, no edge can be judged, and the middle code of the widest passing run is kept with `ilfd_narrow` set. The band correction then takes its band step from the probe's rise over the bands probed, or makes no band step and presets the fine code near mid-range where the rise is unusable. `cal_error` is set when no code passes at 3.0 GHz, and when a code kept by the fallback runs out the 4096-cycle acquisition limit without a lock flag. Lock is then never claimed, and the logic waits for `start`. `ilfd_narrow` is cleared by a later calibration that keeps a code holding both edges, by a calibration in which no code passes, and by reset, and it stays set when the kept narrow code times out. A calibration started by `start` leaves it as it was until that calibration keeps its code.

The band correction and fine preset that follow use `band_counts`, the tap count difference of the two edge windows, over the bands between them (`span`, 24 to 35 bands in the recheck sweep). After a warm start the stored codes get the same edge windows, with the 4096-cycle count taken at the stored band and fine code, and acquisition starts from the stored codes once both edges pass. A stored code that holds one edge alone, or fails 3.0 GHz, is never locked on. Its recheck fails and the full calibration that follows chooses again, by the fallback where it applies. A tank that runs free within the monitor's threshold of 1.0 GHz passes at 3.0 GHz and holds no edge, so it is kept with `ilfd_narrow` set. The loop cannot lock on it, and when the 4096-cycle acquisition limit runs out the calibration ends in `cal_error` with `ilfd_narrow` still set, rather than searching again and keeping the same code (case tank_free_running: `cal_error` 4100 reference edges after the restart, no lock claimed, no return to the band search).

| cold start, reset release to lock (`make logic-bench`, commit e503e3f, cycle model) | tt | slow | fast |
|---|---|---|---|
| first code tried holds both edges (cases cold_start_tt, cold_start_slow, cold_start_fast) | 79.0 us | 89.3 us | 78.9 us |

At slow the lower middle code of the run (code 2) holds the upper edge only and code 3 is kept, which costs two more monitor windows. Every code tried costs two edge windows of 5.16 us with its settling, so each code that fails adds 10.3 us to the cold start. A warm start that passes its recheck locks 58.1 us after reset release at tt (case warm_recheck).

| fallback case (`make logic-bench`, commit e503e3f, cycle model, tt band table) | passing codes | codes that held one edge | kept | lock after reset release |
|---|---|---|---|---|
| narrow_code: code 2 holds neither edge, code 3 the lower alone | 2, 3 | 3 | 3 | 89.3 us |
| narrow_split_edges: code 2 holds the upper edge alone (2.955 to 3.090 GHz, as the extracted core at slow-cold), code 3 the lower alone | 2, 3 | 2, 3 | 2 | 89.3 us |
| narrow_no_edge: codes 2 to 4 pass, code 3 (the only one tried) holds neither edge | 2, 3, 4 | none | 3 | 79.0 us |
| recheck_out_of_reach: the top band lies at 3.05 GHz | 3, 4 | not judged | 3 | locked with no hop, acquisition starting 0.81 MHz low |

Every fallback case checks that `ilfd_narrow` is set, `cal_error` is clear, and lock is claimed and held for 1600 cycles with no monitor flag or band hop. Case narrow_cleared widens code 3 and writes `start`, and the second calibration keeps code 3 with `ilfd_narrow` clear. Case warm_narrow_code stores code 4, which holds the lower edge alone and fails 3.0 GHz, and checks that no lock is claimed on it and that the calibration keeps code 2 with `ilfd_narrow` set. Case tank_unlockable checks that `cal_error` comes with `ilfd_narrow` clear.

The model's cold start with every tank code's lock range cut to miss its farther window edge by 2 MHz at the output, with every code that divided 3.0 GHz still dividing it (`make model-narrow`, commit e503e3f, model at its nominal parameters), keeps code 3, which then holds neither edge, and raises its lock flag 81.3 us after reset release with `ilfd_narrow` set and `cal_error` clear. The same run on the model fitted at tt by the model bench (`python3 -m measure.model --nominal --narrow --params` on that fit) keeps code 4, which holds the upper edge alone, and locks in 79.0 us. The nominal cold start without narrowing (`make sim-model`) locks in 81.2 us on code 3, the same as before the fallback.

### Monitor and self-test

The monitor compares the tap and chain counts over back-to-back windows of 512 reference cycles, 480 and 512 in lock, and flags a window whose tap count lies more than 3 from 480 (`monitor_freq`) or whose chain count lies more than 3 from 16/15 of the tap count (`monitor_ratio`). In closed loop, manual codes and the monitor verdict, `self_test` moves both expectations by 8 counts, so that every window flags, and its flags go to `self_test_flag` instead of the monitor flags and the loss-of-lock terms. A change of the bit starts a new window, so that no window mixes the two expectations. A window's flags are routed by the mode in which the window was judged. A write that changes `self_test` on the edge that ends a window (count 511) leaves that window judged under the mode in force while it ran, and a write on an earlier count restarts the window, which is then dropped. Clearing `self_test` on counts 508 to 511 and 0 of a locked loop therefore raises no loss of lock, no monitor flag and no recalibration, and `self_test_flag` rises for the windows that ended on or before the write (counts 511 and 0). Setting it on the same counts raises no loss of lock (case self_test_window_edges, `make logic-bench`, commit e503e3f, cycle model).

### Ports

| port | direction | meaning |
|---|---|---|
| ref_clk | input | buffered reference, 100 MHz |
| rst_n | input | asynchronous reset, released synchronously in each clock domain |
| tdc_q[15:0], tdc_sign | input | vernier taps and arbiter sign |
| fb_clk | input | chain output, 100 MHz in lock |
| tap_clk | input | DCO divided by 32, 93.75 MHz at 3.0 GHz |
| warm_start | input | start from the stored codes at reset release |
| warm_coarse[6:0], warm_fine[6:0], warm_ilfd[2:0] | input | stored codes |
| reg_we, reg_addr[3:0], reg_wdata[15:0] | input | register write, sampled on the rising edge of reg_clk |
| reg_clk | output | the buffered reference, which clocks the register block, for the register master |
| reg_rdata[15:0] | output | read data of the word at reg_addr |
| restart | output | holds the chain while high |
| ilfd_code[2:0] | output | ILFD tank code |
| coarse[6:0] | output | DCO band, a higher code being a lower frequency |
| fine[63:0] | output | DCO fine bank, thermometer |
| locked | output | lock flag |
| state[3:0], fine_code[6:0], error_half[5:0], loss_of_lock, monitor_freq, monitor_ratio, cal_error, ilfd_narrow, hops[7:0], tap_count[10:0], chain_count[10:0] | output | status, also readable through the registers |

The first register write after reset must come on the third reference edge after `rst_n` rises or later, because the register block leaves reset on the second.

### Registers

Words are 16 bits. Bits not listed read as zero. A w1 bit acts for one cycle when written with 1 and reads 0. A w1c bit is sticky and is cleared by writing 1 to it. An event wins over a clear written on the same edge.

| address | field | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0 | start | 0 | w1 | 0 | runs the calibration again from the band search |
| 0 | hold | 1 | rw | 0 | freezes the fine code and masks the loss-of-lock terms, with no hop or relock |
| 0 | manual | 2 | rw | 0 | codes from addresses 2 and 3 with the loop open. Clearing it restarts the chain and acquires from those codes |
| 0 | relock | 3 | w1 | 0 | chain restart and acquisition at the present codes |
| 0 | self_test | 4 | rw | 0 | moves the monitor's expected counts by 8, flags to self_test_flag only (Monitor and self-test) |
| 0 | trust_warm | 5 | rw | 0 | acquires on the stored codes after a warm start without their recheck, if written on the third, fourth or fifth reference edge after `rst_n` rises |
| 1 | locked | 0 | r | 0 | lock flag |
| 1 | loss_of_lock | 1 | w1c | 0 | a loss of lock in lock or while the lock returns after a band hop: 16 saturated cycles or a flagged monitor window |
| 1 | monitor_freq | 2 | w1c | 0 | a monitor window with the tap count more than 3 from 480 |
| 1 | monitor_ratio | 3 | w1c | 0 | a monitor window with the chain count more than 3 from 16/15 of the tap count |
| 1 | cal_error | 4 | r | 0 | no tank code passed at 3.0 GHz, or the code kept with `ilfd_narrow` never locked within the acquisition limit |
| 1 | self_test_flag | 5 | w1c | 0 | a monitor window judged in self-test flagged |
| 1 | hop_in_lock | 6 | w1c | 0 | a band hop in lock, which drops the lock flag until it returns |
| 1 | ilfd_narrow | 7 | r | 0 | the tank code kept by the last calibration divides 3.0 GHz but was not shown to hold both window edges |
| 1 | state | 11:8 | r | 0 | sequencer state (table below) |
| 2 | manual_coarse | 6:0 | rw | 64 | band in manual mode |
| 2 | manual_ilfd | 10:8 | rw | 4 | tank code in manual mode |
| 3 | manual_fine | 6:0 | rw | 32 | fine code in manual mode |
| 4 | kp | 7:0 | rw | 20 | proportional gain, u4.4 codes a TDC step (1.25) |
| 4 | ki | 15:8 | rw | 2 | integral gain, u1.7 codes a TDC step (1/64) |
| 5 | gear_kp | 7:0 | rw | 64 | proportional gain in acquisition (4.0) |
| 5 | gear_ki | 15:8 | rw | 32 | integral gain in acquisition (1/4) |
| 6 | gear_cycles | 7:0 | rw | 64 | filter updates at the acquisition gains |
| 6 | band_units | 13:8 | rw | 36 | fine units by which a band hop shifts the fine code |
| 7 | count_units | 5:0 | rw | 25 | quarter fine units a tap count of the band correction (0.78 MHz) |
| 8 | coarse | 6:0 | r | 64 | band |
| 8 | ilfd_code | 10:8 | r | 4 | tank code |
| 9 | fine_code | 6:0 | r | 32 | fine code |
| 9 | hops | 15:8 | r | 0 | band hops since reset, held at 255 |
| 10 | tap_count | 10:0 | r | 0 | tap count of the last monitor window |
| 11 | chain_count | 10:0 | r | 0 | chain count of the last monitor window |
| 12 | error_half | 5:0 | r | | TDC error in half steps, two's complement |
| 13 | pass_map | 7:0 | r | 0 | tank codes that passed at 3.0 GHz |
| 14 | tap_sum | 12:0 | r | 0 | tap count over 4096 reference cycles of the tank-code search, or of a warm start's recheck (3840 at 3.0 GHz) |
| 15 | band_counts | 10:0 | r | 0 | tap count difference of the recheck windows at 3.06 and 2.94 GHz, or the probe's rise in counts of a 512-cycle window where no edge could be reached |

The reset values of addresses 8 and 9 are those of a cold start. A warm start shows the stored codes.

### Sequencer states

| state | name | chain |
|---|---|---|
| 0 | start, one edge after reset release | held |
| 1 | bias wait, 2 us | held |
| 2 | band search, 7 windows of 256 cycles | held |
| 3 | tank-code search, 8 windows of 512 cycles | running |
| 4 | recheck: the warm start's 4096-cycle count, the probe 32 bands up, the bands to each edge, the window at 3.06 GHz, and the choice of the fallback code | running |
| 5 | recheck window at 2.94 GHz | running |
| 6 | band correction and fine preset | held |
| 7 | chain restart, 4 cycles, also the first cycles of a warm start | held |
| 8 | acquisition at the gear gains | running |
| 9 | tracking at the register gains | running |
| 10 | manual codes | running |
| 11 | cal_error, lock never claimed | held |
| 12 | monitor verdict after a loss of lock: one whole monitor window at the held codes, then the band search | running |

### Verification

`make logic-test` runs the logic bench (tb/fourclk_tb.sv in Verilator, with a cycle model of the DCO bands, the ILFD's tank codes, the chain, the tap and the TDC) and the reset test (tb/fourclk_reset_tb.sv in Icarus, which fails on any unknown output). On commit 0e00565 the bench ran 62 cases and 610 checks with no failure, and the reset test made 2404 checks with no unknown output, in 46 CPU seconds for both (`make logic-test`). `make logic-synth` synthesises `fourclk_logic` in Yosys and finds no latch. The planted fault logic_monitor_wrong_count, applied to a copy of that commit, failed 127 of the 610 checks. The narrowed cold start of the model (`make model-narrow`, same commit) still locks in 81.3 us with `ilfd_narrow` set.

### Co-simulation

`make cosim` builds `fourclk_cosim`, the d_cosim wrapper, into build/cosim/fourclk_cosim.so. Its input vector of 60 bits is split most significant first into `din_2`, `din_1` and `din_0`: {rst_n, warm_start, warm_ilfd[2:0], warm_coarse[6:0], warm_fine[6:0], reg_we, reg_addr[3:0], reg_wdata[15:0], tap_clk, fb_clk, tdc_sign, tdc_q[15:0], ref_clk}. Its output vector of 76 bits is split into `dout_3` to `dout_0`: {locked, restart, ilfd_code[2:0], coarse[6:0], fine[63:0]}. On every rising reference edge it prints

    loop_trace CYCLE RST_N ERROR_HALF FINE_CODE LOCKED COARSE ILFD_CODE STATE LOSS MON_FREQ MON_RATIO CAL_ERROR HOPS TAP_COUNT CHAIN_COUNT ILFD_NARROW

in decimal, where LOSS is the sticky loss-of-lock bit and the monitor fields are those of the last window. ILFD_NARROW is last, so that a reader of the first fifteen fields finds them where they were. The wrapper flushes each line, but ngspice can still print its own progress text in front of the trace on the same line, so a reader must search for `loop_trace` within the line.

The benches that start the loop from preset codes (the model's warm starts, the loop and step decks and tb/cosim_smoke.cir) write `trust_warm` on the third reference edge after `rst_n` rises, ahead of their own register writes, to keep acquisition starting on the sixth edge from their codes.

## Analog pins

The IP runs from one 1.8 V supply within 5 % (1.71 to 1.89 V) from -40 to 125 C, as the specification sets. The reference input is a CMOS inverter with no termination on chip, and the output drives the serializer's clock input directly.

| pin | direction | level and load | source |
|---|---|---|---|
| vdd, vss | supply | 1.8 V within 5 %. The analog blocks draw 21.7 mW at tt in the locked loop. | specification; loop bench, ten transistor cycles, clean-clone run of commit f34196e, schematic with the ILFD core extracted (Results) |
| ref_in | input | 100 MHz from a 50 ohm source, driven 0 to 1.8 V with 200 ps edges (250 ps in the loop benches). The pin sees the input inverter's gates (PMOS 2/0.15 um, NMOS 1/0.15 um) and 10 fF of wire, and the benches add 300 fF of pad. ref_clk follows the source by 168 ps (rising) and 186 ps (falling) at tt. | specification; xschem/ref_buffer.sch; bench/blocks_ref_buffer.sp, `python3 -m measure.blocks --corner tt` on the cells of commit d43391d, schematic |
| clk_out_p, clk_out_n | output | 1.0 GHz differential, CMOS levels from -0.02 to 1.84 V at tt into 50 fF a side, duty 50.36 %, 3.5 ps from the rising edge of clk_out_p to the falling edge of clk_out_n | specification (50 fF a side); bench/blocks_out_buffer.sp, same run, driven by a 1.2 V peak differential 1 GHz source through 300 ohm a side in place of the ILFD tank |

## Commands

Every target writes under build/ and ends with a verdict line, `TARGET: PASS` or `TARGET: FAIL`, with a matching exit status, and so does a target stopped by a bad argument or a missing tool. `make crossings` prints the `crossings:` line of measure.crossings before its own, and `make pending` counts its open rows. Targets that run ngspice first check that it is on PATH and that `$PDK_ROOT/sky130A` exists, and otherwise stop with one line. The kit is taken from PDK_ROOT alone, and no script or deck names a kit folder.

Every ngspice run outside signoff reads the start-up file ngspice/.spiceinit, which holds the lines that signoff gives its own runs (ngbehavior=hsa, ng_nomodcheck, norefvalue, numdgt=10 and num_threads=1). The Makefile exports SPICE_USERINIT_DIR to that folder, and the bench commands name it for every ngspice they start unless they run under signoff, which names its own file. Each run's log must say `Compatibility modes selected: hs a`, under signoff too, and a run whose log lacks it fails. Without ngbehavior=hsa the kit bins its multi-finger devices on their total width, so such a run simulates another circuit (a 4-finger nfet of 12 um fails BSIM4's parameter check). The folder is kept apart from the decks, because a .spiceinit beside a deck would win over signoff's.

| command | what it does | passes when |
|---|---|---|
| `make setup` | installs the Python packages of requirements.txt (numpy, matplotlib, pytest), which pytest and the bench commands of `signoff sim` import | pip succeeds |
| `make` | builds the d_cosim library of the logic (Verilator through ngspice's vlnggen) into build/cosim (`make cosim`), the Verilog-A models (OpenVAF) into build/osdi (`make osdi`), the leaf netlists (`make schematics`) and the ILFD core's GDS (`make layout`) | all are built and the library's port order matches the d_cosim vectors |
| `make schematics` | netlists every leaf cell's xschem schematic in batch into build/xschem | xschem writes each netlist with its subcircuit line and reports no missing symbol or error |
| `make layout` | runs layout/ilfd_core.tcl in Magic and writes build/ilfd_core.gds | Magic reports no error and writes the GDS |
| `make layout-plot` | draws doc/plots/ilfd_core_layout.png from the GDS with KLayout (`$PYTHON_EXE`, which has the klayout module) | the picture is written |
| `make sim` | refuses SIM_CODES, runs the loop bench at tt (`signoff sim`), then the cold start of the model fitted there, and writes build/sim/loop_settle.png, loop_lock_transient.png and cold_start.png | `signoff sim` meets every row of the loop bench with locked = 1, and the model's cold start raises its lock flag |
| `make sim-whole` | checks SIM_CODES, then runs the whole transistor loop at tt for 120 cycles from a 60 ps error (`python3 -m measure.loop --whole`, about 45 CPU minutes) into build/sim/whole, and copies its plot to build/lock_transient.png. It takes the loop bench's header and cells at tt, and runs that bench first where they are missing. | the whole loop holds lock over its last 50 cycles |
| `make step` | `signoff sim signoff/fourclk.toml step --corner $(CORNER)`, the frequency-step bench, 12 to 19 CPU minutes a corner when run alone (CORNER defaults to tt) | `signoff sim` meets every row of the step bench |
| `make sim-model` | the model's cold start at its nominal parameters with the product RTL, into build/model_run, and prints the lock time | the lock flag rises within 140 us |
| `make model-unlockable` | the model's cold start with every tank code 10 % high | cal_error rises with `ilfd_narrow` clear and no lock is claimed |
| `make model-narrow` | the model's cold start at its nominal parameters with every tank code's lock range cut to miss its farther window edge by 2 MHz at the output, every code that divided 3.0 GHz still dividing it, into build/model_run/narrow | the lock flag rises with `ilfd_narrow` set and `cal_error` clear |
| `make pytest` | pytest of measure | every test passes |
| `make logic-test` | the logic bench (`make logic-bench`, Verilator) and the reset test (`make logic-reset`, Icarus) | the bench's log counts no failed check and the reset test finds no unknown output |
| `make cosim-smoke` | the co-simulation smoke deck, tb/cosim_smoke.cir | the deck prints smoke passed |
| `make logic-synth` | synthesises the logic with Yosys | no latch is found |
| `make test` | set-up, build, logic bench, reset test, smoke deck and pytest, then `signoff run` on signoff/fourclk.toml and signoff/ilfd_core.toml, and prints signoff/pending | both runs end in SIGNOFF PASS or SIGNOFF OPEN |
| `make crossings` | each block's shortest bench once at the crossings (slow and cold, fast and hot at 1.71 V, tt with passives high and low) into build/crossings | every bench run exits 0 and no row fails at any crossing |
| `make ilfd-cut CORNER=tt` | the ilfd bench on the extracted core (`make layout`, `signoff extract`), calibrated with the feedback path working and then on that code with the amplifier's input cut, into build/ilfd_cut/CORNER/on and off, with one table of both ranges, their difference, the tail's current and drain voltage and the CPU seconds. CORNER is one or more of tt, slow, fast, slow_cold and fast_hot, run side by side on at most JOBS ngspice processes (default 2). | both runs of every corner complete and are read |
| `make ilfd-dco CORNER=slow_cold` | the transistor DCO driving the extracted core (bench/dco_ilfd.sp) on the tank code of build/ilfd_cut/CORNER/on or ILFD_CODE, with the DCO landed just below 2.94 GHz, at 3.0 GHz and just above 3.06 GHz, into build/ilfd_dco/CORNER | at every point the DCO lands and its edges come exactly 3 to an output period over 40 or more output cycles, with a phase drift under 0.02 output cycle |
| `make pending` | prints signoff/pending and the number of open rows | always |
| `make signoff` | `signoff run` on both configurations alone, after the build | both runs end in SIGNOFF PASS or SIGNOFF OPEN |
| `make clean` | removes build/ | always |

SIM_CODES presets the whole loop of `make sim-whole` as `SIM_CODES="COARSE FINE ILFD"`, from the command line or the environment, three integers with the band from 0 to 127, the fine code from 0 to 64 (the thermometer's end codes in the RTL) and the ILFD code from 0 to 7. Anything else is refused in one line before anything is simulated. Left empty, the codes come from the model fitted at tt. `make sim` refuses any codes, because its loop bench takes its preset from its own model fit.

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, OpenVAF, Yosys, xschem 3.4.7, Magic 8.3, Netgen 1.5, KLayout 0.30 (with its Python module for the layout plot), Python 3.11 with numpy, matplotlib and pytest, the SKY130 PDK under `$PDK_ROOT/sky130A`, and `signoff`, the sign-off command of these machines. In a fresh clone run `make setup` before `signoff sim` or pytest. `signoff run` compares the project with its locked limits, runs every bench at every corner and the planted faults, and judges each figure. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

One bench at one corner runs with `signoff sim signoff/fourclk.toml BENCH --corner CORNER`, on the extracted ILFD core, or on its schematic with `--schematic`. For the duty bench add `--samples 0` at tt and fast, because `signoff sim` otherwise runs the 30 mismatch samples at that corner as well, although the sampled row is set at slow alone (`signoff run` samples only at slow). The bench commands print their figures as `name = value` lines on stdout and their progress on stderr, which `signoff sim` keeps in the run folder's command.log.

## Repository

| folder | holds |
|---|---|
| xschem | the leaf cells as xschem schematics with their symbols, one block a schematic, and the xschemrc and make rules that netlist them |
| spice | the hand-written levels above the leaves (ilfd, chain, tap, fourclk_analog) |
| layout | the ILFD core's Magic script, its make rules and the plot script |
| rtl, tb | the logic in SystemVerilog, its d_cosim wrapper, and its benches |
| model | the phase-domain Verilog-A models and their subcircuits |
| bench | the ngspice decks of every bench, filled by the Python commands through .param, .include and alter |
| measure | Python bench commands, measurement, fitting, the noise budget and plotting |
| tests | pytest of measure, tests/cases for inputs the project writes, tests/faults for the planted faults |
| signoff | configuration, the locked limits and the pending list |
| doc | design review table, design failure notes, plots |

## Floorplan sketch and wire loads

Every schematic carries 0.2 fF/um on its routed nets, with lengths from this sketch, except the drawn ILFD core, whose extracted capacitance takes the place of estimates inside it. The wires from the core to its coils and drivers keep their estimates in spice/ilfd.spice. The DCO coil (ind_03_90) sits at the left edge with the DCO core and banks beside it. The DCO buffer is placed between the DCO and the ILFD, whose coils (three ind_05_220 in series for the tank, one ind_05_125 for the common-source tank and one for the feedback amplifier's load) take the middle, the three tank coils in a row along the differential axis. The output buffer sits at the ILFD's right edge next to the serializer, and the chain, tap, reference buffer and TDC form a digital strip along the bottom beside the logic.

| net | length | load |
|---|---|---|
| bias lines to the blocks | 300 um | 60 fF and 45 ohm as a pi section |
| DCO tank to DCO buffer | 50 um | 10 fF a side |
| DCO buffer to ILFD injection gates | 150 um | 30 fF a side |
| DCO buffer to tap | 200 um | 40 fF |
| ILFD tank to output buffer | 50 um | 10 fF a side |
| output buffer to chain | 100 um | 20 fF |
| chain to TDC | 150 um | 30 fF |
| reference buffer to TDC and logic | 200 um | 40 fF |
| logic to bank drivers | 200 um | 40 fF each |

Nets inside each block carry their own estimate beside the devices.
