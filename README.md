# fourclk

fourclk is a 3.0 GHz all-digital PLL on SKY130 at 1.8 V that makes the 1.0 GHz transmit clock of a 2 Gb/s half-rate serializer from a 100 MHz reference. An LC DCO at 3.0 GHz is divided by 3 in an LC injection-locked frequency divider (ILFD), whose odd-order division comes from a T-network odd-to-even harmonic converter and self-injection of the second harmonic through a feedback amplifier tuned near 2 GHz (Kim, Lee and Choi, "Injection-Locked Frequency Divider Topology and Design Techniques for Wide Locking-Range and High-Order Division", Sections II-B, II-C and III). TSPC dividers by 2 and by 5 return the 1.0 GHz clock to 100 MHz, a two-line vernier TDC compares it with the buffered reference, and a PI filter in SystemVerilog steers the DCO fine bank. A TSPC divide-by-32 taps the DCO for band search and the frequency monitor.

```
 ref_in ──50 Ω──► ref_buffer ──ref_clk──┬──────────────► tdc ──q[15:0], sign──► logic (PI filter, lock detect)
                                        │                 ▲                      │ fine[63:0] coarse[6:0] k[2:0] restart
                                        └──► logic clock  │ fb_clk               ▼
                                                          │            bank drivers ──► dco (3.0 GHz, ind_03_90)
                                              chain (/2, /5) ◄── fb_out                  │
                                                          ▲                              ▼
                     clk_out_p/n ◄── out_buffer ◄── ilfd (/3, 1.0 GHz, ind_05_220) ◄── dco_buffer ──► tap (/32) ──► tap_clk
```

## Results

The figures below come from one run of `.ci/run` on a clean clone (`signoff run signoff/fourclk.toml`, schematic benches at each corner unless the column says model). Corners: tt (1.8 V, 27 C), slow (ss, 1.71 V, 125 C, passives high), fast (ff, 1.89 V, -40 C, passives low). The run ended SIGNOFF OPEN: everything that failed stands in signoff/pending, and only SIGNOFF PASS is signed off.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| dco_low, lowest DCO frequency | at most 2.94 GHz | 2.733 | 2.556 | 2.930 | dco bench, schematic | met |
| dco_high, highest DCO frequency | at least 3.06 GHz | 3.250 | 3.085 | 3.449 | dco bench, schematic | met |
| dco_overlap, smallest band overlap | at least 20 % | 46.6 | 33.8 | 56.3 | dco bench, schematic | met |
| dco_fine_step, largest fine step | at most 150 kHz | 130.2 | 129.7 | 131.4 | dco bench, schematic | met |
| tap_divides, tap miscounts | 0 | 0 | 0 | 0 | dco bench, schematic | met |
| ilfd_low, lowest input divided by 3 | at most 2.94 GHz | 2.935 | 2.970 | 2.965 | ilfd bench, schematic | pending (slow, fast; no layout yet) |
| ilfd_high, highest input divided by 3 | at least 3.06 GHz | 3.075 | 3.045 | 3.005 | ilfd bench, schematic | pending (slow, fast; no layout yet) |
| tdc_step, largest vernier step | at most 15 ps | 8.00 | 9.01 | 6.22 | tdc bench, schematic | met |
| tdc_steps, monotonic steps | at least 16 | 16 | 16 | 16 | tdc bench, schematic | met |
| tdc_sign, wrong saturated signs | 0 | 0 | 0 | 0 | tdc bench, schematic | met |
| loop_lock_typical, loop locks and holds lock | 1 | 1 | | | loop bench: settling run (model, fitted at the corner) and ten transistor cycles (schematic) | met |
| loop_lock, at every corner | 1 | 1 | 1 | 1 | loop bench, as above | met |
| power, analog blocks in the locked loop | at most 45 mW | 16.3 | 14.6 | 16.0 | loop bench, ten transistor cycles, schematic | met (tt is the row) |
| duty, duty_mismatch, spur, spur_stretch | | | | | no bench yet | pending |
| agree_phase, agree_frequency | at most 20 % | | | | no comparison yet | pending |
| jitter, jitter_stretch, lock_time, monitor_detect, monitor_quiet | | | | | no model bench yet | pending |
| logic_bench, logic_cases, logic_reset, flow_routing, flow_setup, flow_hold, logic_power | | | | | no logic bench command or flow yet | pending |

Loop bench details of the same run (tt, slow, fast): preset codes coarse 54, 16 and 107 with fine 56, 52 and 39 and ILFD codes 3, 1 and 6; DCO in the loop at the preset 2.999986, 2.999970 and 2.999970 GHz. In the ten transistor cycles every feedback count was 10, and the first TDC reading (+3.5, +2.5 and +3.5 steps) moved the fine code up by 4, 3 and 4 units, the correcting sense. The phase error fell from 19.7 to 4.6 ps at tt, from 19.7 to 6.0 ps at slow and from 20.0 to 6.7 ps at fast over twelve cycles (doc/plots/loop_tt_transistor.png, written by measure.loop in that run). The fitted settling runs locked at cycles 81, 82 and 80 after a 60 ps start, with final errors of -2.3, -3.2 and 1.8 ps (model). CPU of the loop bench at tt: 1000 s for the preset codes, 772 s for the transistor cycles, 50 s for the fits and about 30 s for the settling run.

Other figures of the same run: DCO swing 1.09, 0.83 and 1.15 V differential and DCO power 5.9, 5.6 and 5.3 mW (tt, slow, fast); ILFD power 3.85 mW and DCO buffer 2.38 mW at tt, ILFD codes 3, 1 and 6; TDC mean step 6.34, 7.77 and 5.10 ps and TDC power 0.28 mW at tt. The output buffer's duty cycle is 50.15 % at tt from the dividers' own deck (bench/blocks_out_buffer.sp), which is not a signoff bench. Everything that is not met stands in signoff/pending, with the parts of the specification not built yet.

## Loop bench

The whole PLL on transistors costs 14 to 20 ms of CPU a time point, and 120 reference cycles at the 5 ps step took about 85 minutes at tt on the netlist before the TDC was slimmed (about 1,500 MOS devices, 1,150 now), well over the 30 minutes a corner that the specification allows a bench run. The loop bench therefore makes the specification's pair of runs at each corner, and the whole transistor loop is a make target.

1. Preset. The DCO bench finds the band and fine code nearest 3.0 GHz and the ILFD code search finds the tank code. Short runs of the whole loop deck (80 ns each) then trim the fine preset, because the DCO in the loop sees other loads than in its bench.
2. Ten cycles on transistors. The whole transistor loop starts from the operating point of its analog part at the preset codes, with both tanks moved apart about their common mode. The chain restarts on the eighth reference edge, the run pauses after the first feedback edge, and the later reference edges are moved so that the next feedback edge is 20 ps late. The bench checks that the feedback count equals the reference count over ten cycles and that the fine code moves in the direction of the TDC error (transistor_count_ok, transistor_sign_ok). Power is taken over these locked cycles.
3. Settling run. The DCO, the ILFD, the dividers and the TDC are behavioural (Verilog-A and XSPICE), fitted at the corner to short transistor runs: the DCO's frequency at the preset and its fine step, the ILFD's free-running frequency at its code, the delays of the output buffer, chain and reference buffer, and the TDC's step and offset. The logic is the product RTL through Verilator. The run starts 60 ps late and lasts 120 reference cycles. The ILFD's injection strength is not fitted yet.

loop.locked is 1 when the settling run holds lock (lock flag high, the TDC error within 1.5 steps over the last 50 cycles and equal feedback and reference counts over them) and the ten transistor cycles show the right count and a correction of the right sign. `make sim` runs the whole transistor loop for 120 cycles from a 60 ps phase error at tt, judged the same way. Its one run so far, on the netlist before the last ILFD and TDC passes, pulled the error in within about 25 cycles and held it within 1.5 steps with equal counts over the last 50 cycles, but raised no lock flag, so it reads locked = 0 (doc/plots/loop_tt_whole_transistor.png, schematic, 100 minutes of one CPU).

## Commands

| command | what it does |
|---|---|
| `make` | builds the d_cosim library of the logic (Verilator through ngspice's vlnggen) into build/cosim and the Verilog-A models (OpenVAF) into build/osdi |
| `make sim` | runs the loop bench at tt (about 30 minutes of one CPU), then the whole transistor loop for 120 cycles (about 85 minutes), prints whether it locked and writes build/lock_transient.png |
| `make test` | runs the logic benches, the co-simulation smoke deck and pytest, then `signoff run signoff/fourclk.toml`, and prints signoff/pending |
| `make sim-model` | runs the behavioural loop (Verilog-A DCO and ILFD, XSPICE dividers and TDC, the real logic) |

CI runs `.ci/run`, which installs the Python packages of requirements.txt and calls `make test`.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, OpenVAF, Yosys, Python 3.11 with numpy, matplotlib and pytest, the SKY130 PDK under `$PDK_ROOT/sky130A`, and `signoff`, the sign-off command of these machines. `signoff run` compares the project with its locked limits, runs every bench at every corner and judges each figure. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Repository

| folder | holds |
|---|---|
| spice | one block a file, hand-written SPICE subcircuits, and the levels above them (chain, tap, fourclk_analog) |
| rtl, tb | the logic in SystemVerilog, its d_cosim wrapper, and its benches |
| model | Verilog-A DCO and ILFD and the behavioural loop deck |
| bench | short ngspice decks of the bias, dividers and buffers |
| measure | Python benches, measurement and plotting |
| tests | pytest of measure, with tests/cases for inputs the project writes |
| signoff | configuration, the locked limits and the pending list |
| doc | design review table, design failure notes |

## Floorplan sketch and wire loads

Every schematic carries 0.2 fF/um on its routed nets, with lengths from this sketch. The DCO coil (ind_03_90) sits at the left edge with the DCO core and banks beside it. The DCO buffer is placed between the DCO and the ILFD, whose coils (ind_05_220 for the tank, ind_05_125 for the feedback amplifier) take the middle. The output buffer sits at the ILFD's right edge next to the serializer, and the chain, tap, reference buffer and TDC form a digital strip along the bottom beside the logic.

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
