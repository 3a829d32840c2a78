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

The figures below come from one run of `.ci/run` on a clean clone of this tree (`signoff run signoff/fourclk.toml`, schematic benches and the model at each corner, commit 0675d4d, started 22:25 UTC on 2026-12-21). Corners: tt (1.8 V, 27 C), slow (ss, 1.71 V, 125 C, passives high), fast (ff, 1.89 V, -40 C, passives low). Every row is met at every corner except the flow rows, whose flow is not built. They stand in signoff/pending with the parts not built yet, and only SIGNOFF PASS is signed off.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| dco_low, lowest DCO frequency | at most 2.94 GHz | 2.731 | 2.556 | 2.930 | dco bench, schematic | met |
| dco_high, highest DCO frequency | at least 3.06 GHz | 3.246 | 3.083 | 3.444 | dco bench, schematic | met |
| dco_overlap, smallest band overlap | at least 20 % | 44.8 | 36.4 | 56.0 | dco bench, schematic | met |
| dco_fine_step, largest fine step | at most 150 kHz | 134.7 | 133.9 | 134.2 | dco bench, schematic | met |
| tap_divides, tap miscounts | 0 | 0 | 0 | 0 | dco bench, schematic | met |
| ilfd_low, lowest input divided by 3 | at most 2.94 GHz | 2.880 or less ¹ (code 4) | 2.880 or less ¹ (code 2) | 2.880 or less ¹ (code 6) | ilfd bench on the calibrated code, schematic | met (no layout yet) |
| ilfd_high, highest input divided by 3 | at least 3.06 GHz | 3.120 or more ¹ | 3.075 | 3.120 or more ¹ | ilfd bench on the calibrated code, schematic | met (no layout yet) |
| duty, output duty cycle | 48 to 52 % | 50.35 | 49.96 | 50.15 | duty bench, schematic | met |
| duty_mismatch, 30 samples at slow | 48 to 52 % | | 48.90 to 51.22 (30 samples) | | duty bench, schematic | met |
| tdc_step, largest vernier step | at most 15 ps | 8.54 | 9.61 | 6.61 | tdc bench, schematic | met |
| tdc_steps, monotonic steps | at least 16 | 16 | 16 | 16 | tdc bench, schematic | met |
| tdc_sign, wrong saturated signs | 0 | 0 | 0 | 0 | tdc bench, schematic | met |
| spur, reference spur at the output | at most -40 dBc | -61.2 | -54.2 | -67.5 | spur bench, schematic | met (stretch -45 dBc met) |
| loop_lock_typical, loop locks and holds lock | 1 | 1 | | | loop bench: settling run (model with transistor TDC) and ten transistor cycles (schematic) | met |
| loop_lock, at every corner | 1 | 1 | 1 | 1 | loop bench, as above | met |
| power, analog blocks in the locked loop | at most 45 mW | 17.4 | 14.7 | 20.1 | loop bench, ten transistor cycles, schematic | met (tt is the row) |
| agree_phase, model against transistors | at most 20 % | 16.02 | 16.84 | 7.11 | loop bench, model and schematic | met |
| agree_frequency, frequency-step agreement | at most 20 % | 13.27 ² | 13.53 ² | 15.28 ² | step bench, model and schematic | met |
| jitter, 10 kHz to 50 MHz | at most 2.0 ps rms | 1.29 | 1.24 | 1.43 | model bench, estimate | met (stretch 1.5 ps met) |
| lock_time, cold start to lock | at most 100 us | 79.0 | 79.3 | 79.3 | model bench, model | met |
| monitor_detect, 1 % DCO error | at most 12 us | 5.31 | 5.31 | 5.31 | model bench, model | met |
| monitor_quiet, flags in lock | 0 | 0 | 0 | 0 | model bench, model | met |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 55, 0 | | | logic bench (no corners) | met |
| flow_routing, flow_setup, flow_hold, logic_power | | | | | no flow yet | pending |

¹ The ilfd bench searches each edge from 3.0 GHz up to 4 % out (2.880 and 3.120 GHz) and reports a bound where the divider still locks there.

² Kp = 4 and Ki = 1/2 by register, a step of about +800 ppm and 15 compared cycles from fine code 24. The model with its integral path removed reads 61.17, 58.19 and 38.92 %, so the row tells it from the transistors at every corner. The fine code stayed between 22 and 54 in the compared cycles.

The spur bench's floor, from the record with the fine code held, is -120.3, -124.4 and -94.3 dBc for the 100 MHz line at tt, slow and fast, and every tone reported stands above its floor. The 50 MHz line reads -71.0 to -71.4 dBc, and the 200 and 300 MHz lines, lifted by the package and decoupling resonance near 260 MHz, reach -47.0 and -52.1 dBc (worst of the three corners).

The three planted faults ran after the benches and were caught: logic_monitor_wrong_count failed 96 checks of the logic bench, circuit_tdc_sign_swapped gave 37, 33 and 40 wrong saturated signs at tt, slow and fast, and model_bias_filter_bypassed raised the jitter to 4.30, 1.80 and 7.36 ps, over 2.0 ps at tt and fast.

Other figures of the same run: the ILFD calibrates on code 4, 2 and 6 at tt, slow and fast and draws 4.49, 2.88 and 6.94 mW, and the DCO buffer 3.41, 2.87 and 3.89 mW. The ilfd and duty benches drive the DCO buffer with the DCO's own swing measured in the same run (1.26, 1.23 and 1.19 V differential peak). The model's cold start locks on tank code 4, 2 and 5 at tt, slow and fast. The loop bench's preset codes are band 53, fine 19 and ILFD code 4 at tt, band 15, fine 15 and code 2 at slow, and band 108, fine 25 and code 6 at fast. In the ten transistor cycles at every corner every feedback count was 10 and the first TDC reading moved the fine code the correcting way. The settling runs locked at cycle 77 at tt (final error 9.2 ps), 70 at slow (13.3 ps) and 76 at fast (6.2 ps) from a 60 ps start.

The whole transistor loop at tt (now `make sim-whole`) ran on the one-coil ILFD of commit 0aaacbb (`python3 -m measure.loop --whole`, 120 cycles from a 60 ps error, schematic). It raised its lock flag at reference cycle 77 after the restart and ended at -1.0 ps with the fine code at 20 of 64, drawing 19.4 mW, in 7000 CPU seconds (doc/plots/lock_transient.png). It has not been rerun on the three-coil ILFD.

The crossings (`python3 -m measure.crossings --bench ilfd --bench duty`, what `make crossings` runs for those two benches, commit 184361a, schematic) meet both ILFD rows and the duty row at all four crossings on the calibrated code. Slow-cold divides on code 2 from 2.910 to 3.060 GHz, with no margin at 3.06 GHz and 150 MHz wide, fast-hot on code 5 from 2.925 GHz, and tt with passives high and low on codes 2 and 6 from 2.895 GHz, all three up to 3.120 GHz or more. Duty reads 50.25, 49.76, 50.31 and 50.32 %. The dco, tdc, bias, tap, chain, reference buffer and output buffer benches met their rows at all four crossings in the former make crossings run (commit 61d63d5, one-coil ILFD as the DCO buffer's load), and have not been rerun.

CPU of each bench in that run, one thread a run (tt, slow, fast, in minutes): dco 2.6, 2.2, 2.6; ilfd 4.3, 4.0, 4.5; tdc 2.3, 1.9, 2.8; duty 0.7, 0.7, 0.8 and 19.0 for the 30 slow samples (at most 0.7 each); spur 9.9, 9.1, 11.1; model 7.2, 6.9, 7.7 (ILFD fit 1.0 to 1.5); loop 21.7, 20.0, 22.6 (model fit 3.7 to 4.8, ten transistor cycles 13.0 to 14.1, settling run 3.3 to 3.7); step 21.0, 19.4, 19.7 (model fit 4.2 to 4.8, fifteen transistor cycles 14.9 to 16.4); logic 1.2. The longest wall times of a bench under the full load were 23 minutes (loop at fast), 22 (step at tt) and 8 (model at fast), within the 30 and 10 minutes allowed. The faults rerun the tdc, model and logic benches at their rows' corners (745 s of wall time). The whole `.ci/run`, with its set-up, pytest and the faults, took 254 CPU minutes (15070 s user, 144 s system) and 48.8 minutes of wall time on 8 cores, against the budget of 400 CPU minutes and 80 minutes.

## ILFD

The ILFD (spice/ilfd.spice) divides the DCO by 3. A CMOS cross-coupled pair (lvt NMOS 32 um, PMOS 60 um) drives a tank of three ind_05_220 in series, 29.8 nH, with a 3-bit bank of MIM units of 0.047 pF and 8 fF fixed. A capacitive T-network of 0.85 pF a side joins the tank nodes at a common node that carries only even harmonics, and two standard-threshold injection switches of 64 um run from the tank nodes to that node with their gates on opposite DCO buffer phases. The 1 GHz locking current is the product of the switches' 3 GHz conductance and the 2 GHz voltage at the common node, which is the odd-to-even harmonic converter of the reference paper's Section II-C. The pair's common source sees a 2 GHz tank on ind_05_125, and the common node drives the feedback amplifier, whose load on ind_05_125, switched with the tank code, is the supply of the PMOS sources (Fig. 8 of the paper).

The range comes from the tank's impedance. With the same switches the lock range grew from about 45 MHz of input on one coil to at least 195 MHz on three at slow, because the loaded Q fell from about 8.9 to 4.1 at about the same tank resistance (the paper's Eq. 12, Design failures, Slow range, attempts 5 and 6). The three coils cost three times one coil's area. The self-injection path, as built, adds no range that the bench can see, and with its amplifier given the bias and current to work it narrowed the slow range (attempt 7). The core current is not held flat over the corners, because the tail sits in triode and the pair sets the current (attempt 8, ilfd_current in signoff/pending).

The ilfd bench chooses its tank code by the calibration's rule (every code judged at 3.0 GHz, then the middle codes of each run of passing codes, widest run first, rechecked at 2.94 and 3.06 GHz), and then searches the lock edges from 3.0 GHz on that code up to 4 % out. `make ilfd-cut CORNER=tt` runs the same bench with the amplifier's input cut.

| ilfd bench, schematic (commit 80e537b) | tt | slow | fast |
|---|---|---|---|
| amplifier working (`signoff sim`) | code 4, 2.880 or less to 3.120 or more | code 2, 2.880 or less to 3.075 | code 6, 2.880 or less to 3.120 or more |
| amplifier input cut (`make ilfd-cut`) | code 4, 2.880 or less to 3.120 or more | code 2, 2.880 or less to 3.075 | code 5, 2.910 to 3.120 or more |
| divider power | 4.49 mW | 2.88 mW | 6.94 mW |

Frequencies are of the input in GHz, and 2.880 and 3.120 GHz are the search's 4 % bounds. The slow figures of this table come from the bench's former code choice (the middle of the longest run), which also took code 2. The clean-clone run on the calibration's rule (results above) read the same codes and edges with the amplifier working.

## Logic

The logic (`fourclk_logic`, rtl/) calibrates the DCO and the ILFD from a cold start, closes the PI loop on the TDC, watches the loop with the frequency monitor, and holds the register block. A cold start runs the 2 us bias wait, the binary band search on the tap, the ILFD tank-code search with its recheck at the window's edges, the band correction, the chain restart and acquisition. With `warm_start` high at reset release the stored codes go straight to the banks and the chain restart falls on the sixth reference edge after `rst_n` rises. Acquisition then starts from the stored codes if `trust_warm` was written on the third, fourth or fifth edge. Otherwise the stored codes get the same recheck at the window's edges first, and a stored code that fails it starts a full calibration from the band search. The first 64 filter updates after every restart or band hop use the acquisition gains (gear shifting), then the register gains.

### Tank-code choice and recheck

The tank-code search judges the eight codes one monitor window each with the DCO on the searched band and the fine code at 32. Over the same windows the tap is counted for 4096 reference cycles (`tap_sum`), which gives the searched band's frequency to one count, 0.78 MHz. The passing codes form runs of adjacent codes. The widest run is tried first, and of runs of equal width the one with the lowest codes. An odd run tries its middle code. An even run tries its lower middle code and then its upper middle code. Every run is tried before `cal_error` is set, and no passing code at all sets it at once.

A code is kept only if one monitor window at each edge of the window, 3.06 GHz and then 2.94 GHz, raises no ratio flag. Because the band step follows f cubed and differs between corners, the bands to each edge are measured, not assumed. One 512-cycle tap count is taken 32 bands above the searched band (the probe). Since 1/f squared is linear in the band code, the bands to an edge are the linear estimate from the probe's rise over `tap_sum`, scaled by 1 + 1.5 (f_probe - f_edge) / f. The band count is rounded up, so the recheck lands at or just beyond each edge. The quantisation of the two counts moves the landing either way by at most one count of `tap_sum` plus the share of the distance that 9 counts of rise make, at most about 6 MHz with the searched band 5 bands off on the bench's tables. The recheck can therefore fall inside an edge by up to that, less than one tap count of a monitor window (6.25 MHz), and lie beyond it by up to that plus one band step. This holds as far as 1/f squared is linear in the band code, so a bank whose bits are not exactly binary moves the landing by its own error. In the logic bench's sweep (case recheck_sweep, 15 cold starts over its tt, slow and fast band tables with the band search up to 20 MHz off, `make logic-bench`, commit 8a3aa24, cycle model) the recheck landed from 0.24 to 5.64 MHz beyond 3.06 GHz and from 0.06 MHz inside to 6.10 MHz beyond 2.94 GHz. Taking the rise 9 counts low (parameter PROBE_SLACK) would never land inside by more than one count of `tap_sum`, but lands about a band further out, and then the model's cold start ended in cal_error at tt and fast (Design failures, Recheck a band beyond the edge). The probe and the band counts are taken once a calibration and shared by every code tried. An edge the bank cannot reach, or counts outside their plausible range, fail the recheck.

The band correction and fine preset that follow use `band_counts`, the tap count difference of the two edge windows, over the bands between them (`span`, 24 to 35 bands on the bench's tables). After a warm start the stored codes get the same sequence, with the 4096-cycle count taken at the stored band and fine code, and acquisition starts from the stored codes once both edges pass.

| cold start, reset release to lock (logic bench, cycle model) | tt | slow | fast |
|---|---|---|---|
| recheck 10 bands either side (commit bda263b) | 73.0 us | 73.1 us | 73.0 us |
| recheck at the window's edges (commit 8a3aa24) | 79.0 us | 89.3 us | 78.9 us |

At slow the lower middle code of the run (code 2, divided from 2.953 GHz) fails its edge recheck and code 3 is kept, which costs two more monitor windows. A warm start that passes its recheck locks 58.1 us after reset release at tt (case warm_recheck). Both rows come from `make logic-bench` on the bench's band tables, not from the model.

### Lock detection and band hops

The lock flag rises after 64 consecutive filter updates with the error within 1.5 TDC steps. A loss of lock is 16 consecutive saturated TDC words or a monitor window that raises a flag while the loop is locked. It sets `loss_of_lock` and sends the sequencer to the monitor verdict (state 12).

A band hop moves the band by one and the fine code by `band_units` the other way, so that the DCO frequency stays where it was, and restarts the gear shift and the monitor window. A hop in lock drops the lock flag until the error has again been within 1.5 steps for 64 updates. It is counted in `hops` and sets `hop_in_lock`, not `loss_of_lock`, because a slow drift of the DCO hops the band with the loop still in lock. A second hop before the lock flag is back sets it as well. Until the lock flag is back, 16 saturated words or a monitor flag are still a loss of lock, and so is a relock because no lock came within 4096 cycles. In hold and self-test these terms are masked and no hop is made, and with manual codes the loop is open.

In the logic bench's case slow_drift_hops (tt band table, the DCO falling at 2 MHz per 10 us for 50 us and rising at the same rate for 50 us, `make logic-bench`, commit e3d8ba4, cycle model) the band hopped twice up and once down. The lock flag dropped at each hop and came back within 68 reference cycles, `hop_in_lock` was set and `loss_of_lock` stayed clear.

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
| state[3:0], fine_code[6:0], error_half[5:0], loss_of_lock, monitor_freq, monitor_ratio, cal_error, hops[7:0], tap_count[10:0], chain_count[10:0] | output | status, also readable through the registers |

The first register write after reset must come on the third reference edge after `rst_n` rises or later, because the register block leaves reset on the second.

### Registers

Words are 16 bits. Bits not listed read as zero. A w1 bit acts for one cycle when written with 1 and reads 0. A w1c bit is sticky and is cleared by writing 1 to it.

| address | field | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0 | start | 0 | w1 | 0 | runs the calibration again from the band search |
| 0 | hold | 1 | rw | 0 | freezes the fine code and masks the loss-of-lock terms, with no hop or relock |
| 0 | manual | 2 | rw | 0 | codes from addresses 2 and 3, loop open; clearing it restarts the chain and acquires from those codes |
| 0 | relock | 3 | w1 | 0 | chain restart and acquisition at the present codes |
| 0 | self_test | 4 | rw | 0 | moves the monitor's expected counts by 8, flags to self_test_flag only |
| 0 | trust_warm | 5 | rw | 0 | acquires on the stored codes after a warm start without their recheck, if written on the third, fourth or fifth reference edge after `rst_n` rises |
| 1 | locked | 0 | r | 0 | lock flag |
| 1 | loss_of_lock | 1 | w1c | 0 | a loss of lock (16 saturated cycles or a monitor flag, in lock or after a band hop in lock until the lock flag is back) |
| 1 | monitor_freq | 2 | w1c | 0 | a monitor window with the tap count more than 3 from 480 |
| 1 | monitor_ratio | 3 | w1c | 0 | a monitor window with the chain count more than 3 from 16/15 of the tap count |
| 1 | cal_error | 4 | r | 0 | no tank code passed, or none passed its recheck at the window's edges |
| 1 | self_test_flag | 5 | w1c | 0 | a monitor flag raised during self-test |
| 1 | hop_in_lock | 6 | w1c | 0 | a band hop in lock |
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
| 13 | pass_map | 7:0 | r | 0 | tank codes that passed the search |
| 14 | tap_sum | 12:0 | r | 0 | tap count over 4096 reference cycles of the tank-code search, or of a warm start's recheck (3840 at 3.0 GHz) |
| 15 | band_counts | 10:0 | r | 0 | tap count difference of the recheck windows at 3.06 and 2.94 GHz |

The reset values of addresses 8 and 9 are those of a cold start. A warm start shows the stored codes.

### Sequencer states

| state | name | chain |
|---|---|---|
| 0 | start, one edge after reset release | held |
| 1 | bias wait, 2 us | held |
| 2 | band search, 7 windows of 256 cycles | held |
| 3 | tank-code search, 8 windows of 512 cycles | running |
| 4 | recheck: the warm start's 4096-cycle count, the probe 32 bands up, the bands to each edge, and the window at 3.06 GHz | running |
| 5 | recheck window at 2.94 GHz | running |
| 6 | band correction and fine preset | held |
| 7 | chain restart, 4 cycles, also the first cycles of a warm start | held |
| 8 | acquisition at the gear gains | running |
| 9 | tracking at the register gains | running |
| 10 | manual codes | running |
| 11 | cal_error, lock never claimed | held |
| 12 | monitor verdict after a loss of lock: one whole monitor window at the held codes, then the band search | running |

### Co-simulation

`make cosim` builds `fourclk_cosim`, the d_cosim wrapper, into build/cosim/fourclk_cosim.so. Its input vector of 60 bits is split most significant first into `din_2`, `din_1` and `din_0`: {rst_n, warm_start, warm_ilfd[2:0], warm_coarse[6:0], warm_fine[6:0], reg_we, reg_addr[3:0], reg_wdata[15:0], tap_clk, fb_clk, tdc_sign, tdc_q[15:0], ref_clk}. Its output vector of 76 bits is split into `dout_3` to `dout_0`: {locked, restart, ilfd_code[2:0], coarse[6:0], fine[63:0]}. On every rising reference edge it prints

    loop_trace CYCLE RST_N ERROR_HALF FINE_CODE LOCKED COARSE ILFD_CODE STATE LOSS MON_FREQ MON_RATIO CAL_ERROR HOPS TAP_COUNT CHAIN_COUNT

in decimal, where LOSS is the sticky loss-of-lock bit and the monitor fields are those of the last window. ngspice can print its own progress text in front of the trace on the same line, so a reader must search for `loop_trace` within the line.

The benches that start the loop from preset codes (the model's warm starts, the loop and step decks and tb/cosim_smoke.cir) write `trust_warm` on the third reference edge after `rst_n` rises, ahead of their own register writes, to keep acquisition starting on the sixth edge from their codes.

## Model

The model is the loop in the phase domain, in ngspice, so that a 100 us cold start runs in minutes (model/). The DCO (model/dco.va) integrates its frequency, the fitted band frequency plus the fine code times the fitted fine gain, into its phase and puts out the tap's clock from a thirty-second of it. The ILFD (model/ilfd.va) follows Adler's equation for its phase against a third of the DCO's, with its free-running frequency and lock range fitted per code, so it locks and slips by itself. The chain's clock is made from the ILFD's own phase, so that a slipping ILFD shows in the chain count. The TDC (model/tdc.va) is a set of thresholds on the continuous phase difference of reference and feedback, sampled by the logic on the reference edge. The logic is the product RTL through Verilator and d_cosim. The model bench (`python3 -m measure.model`) fits the model at its corner to short transistor runs (bench/model_dco.sp, model_ilfd_free.sp, model_ilfd_lock.sp, model_dividers.sp), then runs a cold start to the lock flag, a 1 % DCO error both ways in lock, at least 50 us of lock for false monitor flags, and the jitter budget on the locked error sequence.

The jitter budget (measure/noise.py) is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis. The DCO's impulse sensitivity comes from 20 charge kicks and a zero kick in one transient of the transistor DCO on the locked band (bench/noise_isf.sp), its device noise from `.noise` at eight points of the cycle (bench/noise_bias.sp), and the TDC and fine-step quantisation from the spectrum of the model's locked error sequence, with the TDC's 2.8 ps memory of its last decision added from a discrete-time run of the same loop. The loop's transfer functions shape each source, and the sum is referred to the 1.0 GHz output and integrated from 10 kHz to 50 MHz (doc/plots/noise_by_source.png, a direct run at tt).

## Loop bench

The whole PLL on transistors runs at about 4.5 to 6 s of CPU a nanosecond of simulated time on this netlist (the more under a full CI load) (KLU solver, the time step near 6.5 ps under its ceiling of 50 steps a DCO cycle, about 3.9 Newton iterations and 30 ms a point, three quarters of it device load), so a run of 120 reference cycles takes about an hour and a half. The loop bench therefore makes the specification's pair of runs at each corner, and the whole transistor loop is a make target (`make sim-whole`).

1. Preset. The model is fitted at the corner. The band whose fine code for 3.0 GHz lies nearest mid-range, that fine code, and the passing ILFD code whose fitted lock range is most nearly centred on 1.0 GHz are the preset codes. They reach the logic as its warm-start straps.
2. Ten cycles on transistors (bench/loop_whole.sp). The analog part starts from its operating point at the preset codes (found with a 1 Gohm shunt on every node, because the held TSPC stages have dynamic nodes with no dc path) with both tanks moved apart. Reset is released at 41 ns and the chain restarts at 67 ns. The DCO frequency is timed over 81 of its cycles from 48 ns, before any compared edge, and after the alignment pause the reference runs at exactly a thirtieth of it, its first compared edge 20 ps ahead of the feedback edge. The run ends 2 ns after the last compared edge. The bench checks the feedback count over ten cycles, the mean feedback period against thirty DCO periods within 0.5 %, and that the fine code moves the way the first TDC word asks (transistor_count_ok, transistor_sign_ok). Power is taken over these cycles.
3. Settling run (bench/loop_settle.sp). The DCO, ILFD, chain and tap are the model fitted at the corner, and the reference buffer and the TDC are the transistor cells, driven by the model's feedback clock (design review R15). It starts 60 ps late and ends 16 cycles after its lock flag rises, or at cycle 120.
4. Phase-step agreement. The model's TDC takes its step from a rising sweep of 8 ps slides in the dividers' fitting run and its offset from the sign tap's threshold in a falling sweep of 2 ps slides after it. The model runs once unmoved from the transistor run's codes, and again with the reference alone moved after the chain restart, so that its row 0 (the word the filter skips) holds the transistor run's row 0 error within 0.5 ps. loop.phase_step_error_pct compares rows 1 to 10 and is the larger of the RMS difference in percent of the transistor response's peak and the difference of the fitted per-cycle decay rates.

loop.locked is 1 when the settling run holds lock (lock flag high, the TDC error within 1.5 steps over the last 50 cycles and equal feedback and reference counts over them) and the ten transistor cycles show the right count and a correction of the right sign.

The step bench (python3 -m measure.step, bench step of the sign-off configuration) judges agree_frequency. Its preset puts the fine code at 24 on the band whose fitted frequency there lies nearest 3.0 GHz, and takes the ILFD code as above for that frequency, because the fine code climbs 27 to 29 units after the step. The whole transistor loop runs from that preset with Kp = 4 and Ki = 1/2 in the gains register and gear_cycles = 0, the reference is stepped by about +800 ppm at row 0, and the 15 cycles after it are run. The model gets the step that the loop saw in the first cycle, where the fine code is still the preset's, and the same registers. step.freq_step_error_pct compares rows 1 to 15 as the phase step compares its rows, and the same figure for the model with its integral path removed is printed beside it (design review R14). The bench fails if the transistor run's fine code reaches either end of the bank (0 or 64) in the compared cycles, because on a rail a model without its integral would agree with the transistors (design review R26).

| step bench in the clean-clone run of commit 0675d4d, model and schematic | tt | slow | fast |
|---|---|---|---|
| step.freq_step_error_pct (RMS part, decay-rate part) | 13.27 % (13.27, 1.32) | 13.53 % (13.53, 1.49) | 15.28 % (15.28, 0.28) |
| model with its integral removed | 61.17 % | 58.19 % | 38.92 % |
| preset band, fine code, ILFD code | 53, 24, 4 | 15, 24, 2 | 108, 24, 6 |
| step set and seen in the first cycle | 801 and 816 ppm | 800 and 813 ppm | 799 and 817 ppm |
| transistor peak, its cycle, half back by cycle | 25.7 ps, 5, 11 | 28.0 ps, 6, 12 | 26.3 ps, 4, 10 |
| model peak, its cycle, half back by cycle | 21.3 ps, 5, 13 | 23.5 ps, 6, 14 | 19.2 ps, 4, 10 |
| fine code in rows 1 to 15 | 24 to 52 | 24 to 54 | 22 to 53 |
| CPU (model fit, transistor run) | 1260 s (273, 986) | 1163 s (249, 914) | 1181 s (285, 896) |
| wall time under the full CI load | 22 min | 20 min | 20 min |

The model's peak lies 4.5 to 7.1 ps below the transistors' at every corner, which makes most of the RMS part. Run alone (`signoff sim` on commit 4b4c3d1) the bench gave the same figures in 715 to 1029 CPU s. The two model runs take about a second together.

## Spur bench

The spur bench (`python3 -m measure.spur`, bench/spur.sp) runs the DCO with its bank drivers, the DCO buffer, the ILFD as the buffer's load on its own bias and code 4, and the tap's input stage on one supply network. The reference buffer, chain, TDC and logic share that network as their supply current, replayed each reference cycle.

| part of the supply network | model |
|---|---|
| board | ideal source at the corner's supply |
| package, vdd and vss each | one bond wire and pin, 1 nH and 0.3 ohm (ideal L and R outside the IP) |
| on-chip decoupling | 100 cap_mim_m3_1 units of 30 by 30 um between vdd and vss, 182 pF at typical in 0.090 mm² of MIM |
| reference buffer, chain, TDC | supply current measured in the same bench at the corner, repeated every reference cycle |
| logic | the 5 mW budget at 100 MHz (27.8 pC a cycle at 1.8 V), drawn as a triangle that rises for 0.5 ns and falls for 2 ns after every buffered reference edge |

The package and the decoupling resonate near 260 MHz with a Q of about 5.5 (by hand), which lifts the 200 and 300 MHz lines above the 100 MHz line in the runs below.

The blocks' current comes from bench/spur_blocks.sp at the same corner. The reference buffer is driven from a 50 ohm source with 200 ps edges, the chain is clocked at 1 GHz through two inverters and restarted once, and the TDC compares the two. A first run of 40 ns finds the feedback edge, the reference is moved onto it as in lock, and a second run gives the current of the last whole reference period, taken from 1 ns before the buffered reference edge.

In the main run the carrier is measured on band 63 and on the band that it predicts, and the two give the band nearest 3.0 GHz. From the jump to that band the fine code alternates between 33 and 32 through the bank drivers at every reference edge, 0.3 ns after the buffered edge of the replayed current, which is the worst case for a locked loop that moves about half a unit a cycle. After two settling cycles 200 ns are recorded. The code is then held at 32 and the blocks' and logic current is replaced by its mean, so that nothing in the bench repeats at the reference rate, and after two more cycles a second record of 200 ns gives the floor. Both records come from one ngspice session at a fixed 10 ps step.

Each record is read under a Hann window at the carrier plus and minus 50 MHz and every multiple of 100 MHz up to 500 MHz (5 MHz resolution), and the worse sideband of each pair is taken, which holds amplitude as well as phase modulation. Every tone is referred to the output through the divide-by-3 (9.54 dB). A tone that does not rise above its floor is reported as below it.

| figure | meaning |
|---|---|
| ref_spur_dbc | the 100 MHz tone at the output where it stands above its floor, otherwise the floor as an upper bound (the specification's spur rows) |
| ref_floor_dbc, ref_spur_below_floor | the floor of the 100 MHz line, and 1 when ref_spur_dbc is that floor |
| tone_NNN_dbc, floor_NNN_dbc, tone_NNN_below_floor | tone, floor and flag at NNN MHz (050, 100, 200, 300, 400, 500) |
| dco_spur_lower_dbc, dco_spur_upper_dbc | the two 100 MHz sidebands at the DCO |
| supply_ripple_mv, held_supply_ripple_mv | peak-to-peak on-chip supply in each record |
| power_mw, supply_power_mw, blocks_current_ma | DCO power, power from the board, mean replayed current |
| cpu_s | CPU seconds of both ngspice sessions |

The figures below come from `signoff sim signoff/fourclk.toml spur --corner CORNER --out build/signoff/spur_CORNER` on commit f174954 (schematic), with each tone and its floor at the output in dBc.

| figure | tt | slow | fast |
|---|---|---|---|
| band, carrier (GHz) | 51, 3.0013 | 14, 3.0007 | 104, 3.0014 |
| 100 MHz tone and floor, ref_spur_dbc and ref_floor_dbc | -61.15, -118.56 | -54.21, -128.92 | -67.67, -135.96 |
| 50 MHz | -71.03, -95.87 | -71.38, -108.00 | -71.59, -104.49 |
| 200 MHz | -54.40, -120.23 | -47.03, -141.11 | -60.74, -143.83 |
| 300 MHz | -55.68, -131.12 | -52.08, -142.79 | -57.35, -140.86 |
| 400 MHz | -70.24, -131.97 | -65.30, -148.03 | -71.40, -140.07 |
| 500 MHz | -77.52, -140.93 | -74.26, -145.72 | -79.65, -143.41 |
| supply ripple peak to peak, code changing and held (mV) | 114.0, 3.3 | 107.7, 2.4 | 136.4, 4.4 |
| power from the board (mW) | 21.95 | 19.26 | 23.85 |
| cpu_s | 536.5 | 479.7 | 578.8 |

Every tone stands above its floor, so ref_spur_below_floor is 0 at every corner. The lower 100 MHz sideband at the DCO lies 6 to 18 dB above the upper one (-51.60 against -68.80 dBc at tt), so part of the line is amplitude modulation, and the figure takes the worse sideband all the same.

## Analog pins

The IP runs from one 1.8 V supply within 5 % (1.71 to 1.89 V) from -40 to 125 C, as the specification sets. The reference input is a CMOS inverter with no termination on chip, and the output drives the serializer's clock input directly.

| pin | direction | level and load | source |
|---|---|---|---|
| vdd, vss | supply | 1.8 V within 5 %. The analog blocks draw 17.4 mW at tt in the locked loop. | specification; loop bench, ten transistor cycles, commit 28d7602, schematic (Results) |
| ref_in | input | 100 MHz from a 50 ohm source, driven 0 to 1.8 V with 200 ps edges (250 ps in the loop benches). The pin sees the input inverter's gates (PMOS 2/0.15 um, NMOS 1/0.15 um) and 10 fF of wire, and the benches add 300 fF of pad. ref_clk follows the source by 168 ps (rising) and 186 ps (falling) at tt. | specification; spice/ref_buffer.spice; bench/blocks_ref_buffer.sp, `python3 -m measure.blocks --corner tt` on the cells of commit d43391d, schematic |
| clk_out_p, clk_out_n | output | 1.0 GHz differential, CMOS levels from -0.02 to 1.84 V at tt into 50 fF a side, duty 50.36 %, 3.5 ps from the rising edge of clk_out_p to the falling edge of clk_out_n | specification (50 fF a side); bench/blocks_out_buffer.sp, same run, driven by a 1.2 V peak differential 1 GHz source through 300 ohm a side in place of the ILFD tank |

## Commands

Every target writes under build/ and ends with a verdict line, `TARGET: PASS` or `TARGET: FAIL`, with a matching exit status. `make crossings` and `make ilfd-cut` end with the `crossings:` line of measure.crossings instead, and `make pending` with its count of open rows. Targets that run ngspice first check that it is on PATH and that `$PDK_ROOT/sky130A` exists, and otherwise stop with one line (ngspice not found on PATH, or PDK_ROOT is not set or has no sky130A).

| command | what it does | passes when |
|---|---|---|
| `make setup` | installs the Python packages of requirements.txt (numpy, matplotlib, pytest), which pytest and the bench commands of `signoff sim` import | pip succeeds |
| `make` | builds the d_cosim library of the logic (Verilator through ngspice's vlnggen) into build/cosim (`make cosim`) and the Verilog-A models (OpenVAF) into build/osdi (`make osdi`) | both are built and the library's port order matches the d_cosim vectors |
| `make sim` | checks SIM_CODES, runs the loop bench at tt (`signoff sim`), then the cold start of the model fitted there, and writes build/sim/loop_settle.png, loop_lock_transient.png and cold_start.png | `signoff sim` meets every row of the loop bench with locked = 1, and the model's cold start raises its lock flag |
| `make sim-whole` | checks SIM_CODES, then runs the whole transistor loop at tt for 120 cycles from a 60 ps error (`python3 -m measure.loop --whole`, over two CPU hours) into build/sim/whole, and copies its plot to build/lock_transient.png. It takes the loop bench's header and cells at tt, and runs that bench first where they are missing. | the whole loop holds lock over its last 50 cycles |
| `make step` | `signoff sim signoff/fourclk.toml step --corner $(CORNER)`, the frequency-step bench, 12 to 19 CPU minutes a corner when run alone (CORNER defaults to tt) | `signoff sim` meets every row of the step bench |
| `make sim-model` | the model's cold start at its nominal parameters with the product RTL, into build/model_run, and prints the lock time | the lock flag rises within 140 us |
| `make model-unlockable` | the model's cold start with every tank code 10 % high | cal_error rises and no lock is claimed |
| `make pytest` | pytest of measure | every test passes |
| `make logic-test` | the logic bench (`make logic-bench`, Verilator) and the reset test (`make logic-reset`, Icarus) | the bench's log counts no failed check and the reset test finds no unknown output |
| `make cosim-smoke` | the co-simulation smoke deck, tb/cosim_smoke.cir | the deck prints smoke passed |
| `make logic-synth` | synthesises the logic with Yosys | no latch is found |
| `make test` | set-up, build, logic bench, reset test, smoke deck and pytest, then `signoff run signoff/fourclk.toml`, and prints signoff/pending | `signoff run` ends in SIGNOFF PASS or SIGNOFF OPEN |
| `make crossings` | each block's shortest bench once at the crossings (slow and cold, fast and hot at 1.71 V, tt with passives high and low) into build/crossings | every bench run exits 0 and no row fails at any crossing |
| `make ilfd-cut CORNER=tt` | the ilfd bench with the feedback amplifier's input cut, at tt, slow or fast, into build/ilfd_cut | the bench exits 0 and both ILFD rows are met |
| `make pending` | prints signoff/pending and the number of open rows | always |
| `make signoff` | `signoff run signoff/fourclk.toml` alone, after the build | `signoff run` ends in SIGNOFF PASS or SIGNOFF OPEN |
| `make clean` | removes build/ | always |

SIM_CODES presets the whole loop as `SIM_CODES="COARSE FINE ILFD"`, three integers with the band from 0 to 127, the fine code from 0 to 64 (the thermometer's end codes in the RTL) and the ILFD code from 0 to 7. Anything else is refused in one line before anything is simulated. Left empty, the codes come from the model fitted at tt.

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, OpenVAF, Yosys, Python 3.11 with numpy, matplotlib and pytest, the SKY130 PDK under `$PDK_ROOT/sky130A`, and `signoff`, the sign-off command of these machines. In a fresh clone run `make setup` before `signoff sim` or pytest. `signoff run` compares the project with its locked limits, runs every bench at every corner and the planted faults, and judges each figure. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

One bench at one corner runs with `signoff sim signoff/fourclk.toml BENCH --corner CORNER`. For the duty bench add `--samples 0` at tt and fast, because `signoff sim` otherwise runs the 30 mismatch samples at that corner as well, although the sampled row is set at slow alone (`signoff run` samples only at slow). The bench commands print their figures as `name = value` lines on stdout and their progress on stderr, which `signoff sim` keeps in the run folder's command.log.

## Repository

| folder | holds |
|---|---|
| spice | one block a file, hand-written SPICE subcircuits, and the levels above them (chain, tap, fourclk_analog); spice/dco.spice is written by spice/generate_dco.py |
| rtl, tb | the logic in SystemVerilog, its d_cosim wrapper, and its benches |
| model | the phase-domain Verilog-A models and their subcircuits |
| bench | the ngspice decks of every bench, filled by the Python commands through .param, .include and alter |
| measure | Python bench commands, measurement, fitting, the noise budget and plotting |
| tests | pytest of measure, tests/cases for inputs the project writes, tests/faults for the planted faults |
| signoff | configuration, the locked limits and the pending list |
| doc | design review table, design failure notes, plots |

## Floorplan sketch and wire loads

Every schematic carries 0.2 fF/um on its routed nets, with lengths from this sketch. The DCO coil (ind_03_90) sits at the left edge with the DCO core and banks beside it. The DCO buffer is placed between the DCO and the ILFD, whose coils (three ind_05_220 in series for the tank, one ind_05_125 for the common-source tank and one for the feedback amplifier's load) take the middle, the three tank coils in a row along the differential axis. The output buffer sits at the ILFD's right edge next to the serializer, and the chain, tap, reference buffer and TDC form a digital strip along the bottom beside the logic.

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
