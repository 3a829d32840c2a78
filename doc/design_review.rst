Design review
=============

The plan was reviewed before design work began, by reviewers who saw only the requirements and the plan and worked concrete cases through it. Each finding below was folded into the architecture. A second reading of the plan and the specification added cases S1 to S3, a review of the plan as revised after the first loop added R11 to R15, a review of the corners added R16 to R29, and a reading of the drawn ILFD core, the logic, the scripts and the documents added R30 to R42. The table gives the failing case, its severity, the fix, and the test or run that covers it, with the figures of that run where it has been made. Runs named here are schematic runs unless the text says model or logic bench (the cycle model of the analog blocks in tb/fourclk_tb.sv). Figures of the ilfd, dco, tdc, spur, duty, loop and model benches are from ``signoff sim`` at one corner or from the bench's command run directly with the corner's header, as each entry says, unless the README's results table gives the clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - One injection switch on one buffer phase gives no 1 GHz current that depends on the 3 GHz phase, so the divider cannot lock.
     - blocks the design
     - Two injection switches, one from each tank node to the T-network node, gates on opposite DCO buffer phases.
     - ilfd bench at tt with one phase against two (``python3 -m measure.ilfd --phases 1``). On the second ILFD with two phases code 3 divides by exactly 3 from 2.940 to 3.060 GHz. With both switches on one phase no code divides 3.0 GHz (code 3 runs at 1.0011 GHz and code 4 at 0.9758 GHz) and the bench fails.
   * - R2
     - A TDC with a zero code is a dead zone, and the locked loop wanders a whole step (2.3 to 4.2 ps rms against 2.0 ps).
     - fails jitter
     - The vernier is offset by half a step, so it reads plus or minus 0.5 to 8.5 steps and has no zero code. The quantisation part of the jitter budget comes from the model's locked phase-error sequence.
     - tdc bench: 16 monotonic steps and no wrong sign at tt, slow and fast (largest step 8.00, 9.90 and 5.41 ps). tests/test_noise.py reads 4.33 ps rms from a plus or minus 7.5 ps triangle from the sequence's spectrum, where a step squared over 12 would read 2.2 ps. In the model bench at tt, slow and fast the locked error sits at the TDC's sign threshold (mean 8.8, 9.4 and 7.2 ps) with a spread of 0.40, 0.63 and 0.22 ps, one fine unit of dither and no dead zone. The TDC's 2.8 ps memory of its last decision is added to the budget from a discrete-time run of the same loop (1.23 ps of the 1.31 ps at tt). The sweep of the fine residual over a 50 us locked model run is written (``--residual``) and was not run.
   * - R3
     - A band hop fires on an ordinary phase error, and acquisition hunts.
     - blocks the design
     - The chain restarts on a reference edge when acquisition starts. Hops come only on a cycle slip with the fine code or the integral on a rail, and a hop shifts the fine code by one band.
     - Logic bench: warm starts over 16 start phases from -60 to +60 ps and plus or minus 150 kHz lock on edges 71 to 95 with no hop, a 2 ns start at the right frequency locks with no hop, and a slip with the code on its rail hops exactly one band. Model cold start at fast: no hop (lock_hops = 0).
   * - R4
     - The band search leaves up to four bands of error, which the loop cannot pull in.
     - fails lock_time at slow
     - Band correction and fine preset from a long tap count of the tank search. One count over 4096 reference cycles replaces the sum of the eight window counts, because windows a few cycles apart round alike, and the band step is measured from the two recheck windows.
     - Logic bench: band searches left -14.4, +15.6 and +20.0 MHz off start acquisition within 0.8 MHz, and cold starts at the tt, slow and fast band tables start within 0.62 MHz and lock in about 73 us. The exact 12.5 and 16.8 MHz offsets cannot be made, because the searched error comes in band steps of about 4.3 MHz. Model at nominal parameters: searches moved +16 and -16 MHz end on bands 56 and 48, and the correction brings both to 53.
   * - R5
     - Hold, manual codes and self-test turn into an automatic relock.
     - blocks those modes
     - Mask the loss-of-lock terms in those modes, make no hop or relock, report flags in status only.
     - Logic bench: 100 us of hold with 2.9 codes of drift keeps the codes with no loss or relock, hold with the code on its rail makes no hop, manual codes make no hop or relock while the flags go to status, and self-test sets only self_test_flag and keeps lock.
   * - R6
     - A TDC step of 8 to 13 ps at typical becomes 16 to 22 ps at slow.
     - fails tdc_step
     - Mean step at most 8 ps and largest at most 10 ps at typical.
     - tdc bench in the clean-clone run (README): largest step 8.54 ps at tt, 9.61 ps at slow and 6.61 ps at fast, within 15 ps. make crossings read 9.80 ps at slow-cold, 8.32 ps at fast-hot and 8.10 ps with passives high and low.
   * - R7
     - The transistor loop cannot finish in its 30 minutes.
     - fails five rows by time-out
     - The specification's pair of runs: a settling run on the fitted model and ten transistor cycles from lock. The preset codes come from the model fitted at the corner, and the reference after the alignment pause runs at a thirtieth of the DCO frequency measured in the same run, so no trim runs of the whole loop are needed.
     - Loop bench in the clean-clone run of commit 28d7602 (README): 16.2 CPU minutes at tt, 15.6 at slow and 16.9 at fast (model fit 3.5 to 3.8, ten transistor cycles 9.8 to 11.3, settling run 1.9 to 2.4), within the 30 minutes a bench may take and the architecture's 20. The former run on the one-coil ILFD took 30.2, 28.5 and 31.6 minutes. The transistor decks run on the KLU solver and the whole-loop deck with trtol 7. The runs end 2 ns after the last compared edge and the settling run 16 cycles after its lock flag. The step bench took 38 to 45 CPU minutes a corner beside a CI run on commit 0aaacbb, so it runs outside the configuration (make step).
   * - R8
     - The 2 GHz feedback amplifier does not follow the ILFD code, which costs range at slow and fast.
     - costs ILFD range
     - The amplifier's load and the common-source tank switch on the same code bits with the tank's MIM share.
     - ilfd bench in the clean-clone run (README, schematic): slow locks on code 1 from 3.000 to 3.030 GHz and fast on code 5 from 2.925 GHz to past 3.120 GHz (the search stops 4 % out). Slow misses 2.94 to 3.06 GHz, so ilfd_low and ilfd_high stay in signoff/pending.
   * - R9
     - The coarse-bank numbers do not add up, and the fine range is short at slow.
     - costs dco_overlap
     - Fine unit of 110 to 120 kHz at typical, band steps restated.
     - dco bench in the clean-clone run (README): smallest overlap 45.2, 37.1 and 55.7 % and largest fine step 134.6, 134.0 and 134.2 kHz at tt, slow and fast. make crossings: smallest overlap 30.1 % at slow-cold (at the 31 to 32 carry) and largest fine step 139.8 kHz with passives high. A direct run of bands 15 and 16 at slow gave 34.5 % across the 15 to 16 carry.
   * - R10
     - The bias current leaves its window at the crossings.
     - costs DCO swing and ILFD range
     - Size every block for 0.53 to 1.93 times typical bias, or flatten the bias.
     - ``make crossings``: the bias gives 9.95 uA at tt, 7.69 uA (0.77) at slow-cold, 11.62 uA (1.17) at fast-hot, 8.33 uA (0.84) with passives high and 12.23 uA (1.23) with passives low. Tap, chain and reference buffer count without error at every crossing run. The DCO buffer drove the ILFD bench with 1.15 to 1.40 V of swing there, and the ILFD misses at slow-cold (no code divides), fast-hot (2.970 to 3.030 GHz in make crossings on commit 61d63d5, this netlist before the decks moved to the KLU solver) and with passives high (from 2.970 GHz, on the former ilfd bench). The dco and tdc benches meet every row at all four crossings (schematic, make crossings on this tree).
   * - R11
     - The amplifier alone cannot give the ILFD its range at slow and fast.
     - fails ilfd_low, ilfd_high, ilfd_core_window
     - Hold the core's oscillation current flat over the corners and size the injection for fast and fast-hot.
     - ilfd bench in the clean-clone run (README, schematic): tt code 3 from 2.940 to 3.060 GHz, slow code 1 from 3.000 to 3.030, fast code 5 from 2.925 to past 3.120, and in make crossings on commit 61d63d5 (this netlist, sparse solver) fast-hot code 5 from 2.970 to 3.030, and no code at slow-cold. With the amplifier's input cut in a copy of the netlist tt locks from 2.9175 to 3.060 GHz, so the amplifier as built narrows the range (Design failures, ILFD feedback amplifier and range). Fast was a third as wide as tt because the lvt injection switches loaded the tank (0.56 V of swing against 1.16 V at tt), and standard-threshold switches restored 1.13 V. The fourth attempt on slow tried both levers in copies. All 200 tail units on the shared bias (0.86 to 1.07 of typical current against 0.84 to 1.18 for the resistor mix) left slow unchanged and narrowed tt and fast. A doubled DCO buffer drive widened every corner by about 7.5 MHz but not by a step of the bench's 15 MHz grid, and drew 4.13 mW against 4 mW. At slow code 1 covers about 1.5 % while the tank codes lie 2.5 to 3 % apart, so neither lever closes the gap. Rows unmet at slow and both crossings. The drawn and extracted core of commit 6e62823 meets ilfd_core_window at tt, slow and fast (``signoff run signoff/ilfd_core.toml``), on codes 4, 2 and 6, and at fast-hot on code 5 from 2.940 GHz (R27).
   * - R12
     - CI exceeds its budget on the plan's own figures.
     - fails landing by time-out
     - Budget of 300 CPU-minutes with faults and both configurations, faults aimed at short benches.
     - The clean-clone run of commit 0675d4d (README), with the step bench in the configuration, took 254 CPU minutes and 48.8 minutes of wall time on 8 cores, faults included, against the 400 and 80 of R25. The faults are aimed at the tdc bench (circuit_tdc_sign_swapped, 1.9 to 2.8 minutes a corner), the logic bench (logic_monitor_wrong_count) and the model bench (model_bias_filter_bypassed, 6.9 to 7.7 minutes a corner, at most 8 minutes of wall time against its 10). The dco bench measures only the bands that its rows judge (2.2 to 2.6 minutes a corner).
   * - R13
     - In the model an ILFD slip never reaches the chain.
     - fails logic_cases, hides cal_error
     - The model's chain clock is made from the ILFD's own phase.
     - ``make model-unlockable``: with every tank code 10 % high, cal_error is set at 61.8 us and lock is never claimed, at nominal parameters and at fitted fast parameters (model). On the three-coil ILFD the model's cold start locks at every corner (R28).
   * - R14
     - A 25-cycle frequency step at the default Ki cannot see the integral path.
     - agree_frequency passes a wrong model
     - Step bench with raised gains by register and no gear shift, so that the integral path shows within the compared cycles: first Ki = 1/8, 400 ppm and 30 cycles, now Kp = 4, Ki = 1/2, about 800 ppm and 15 cycles (R23).
     - measure/step.py writes Kp = 4, Ki = 1/2 and gear_cycles = 0 and runs the model with the integral removed beside the real one. In the clean-clone run of commit 0675d4d (README) step.freq_step_error_pct reads 13.27, 13.53 and 15.28 % at tt, slow and fast, and the model with its integral removed 61.17, 58.19 and 38.92 %, against 20 %. tests/test_step.py holds the R14 cases on the tt transistor sequence of that bench, recorded at the new gains (tests/cases/step_tt.txt): the integral-free model must fail the row, from the record and from a fresh model run with Ki = 0, and the model with its integral must meet it. The former bench at Ki = 1/8 read 3.53, 6.42 and 14.73 % on commit 0aaacbb (integral removed 65.97, 68.57 and 56.77 %).
   * - R15
     - The settling run replaced the TDC, which the specification's substitute run does not allow.
     - loop_lock claimed on evidence the specification does not accept
     - The settling run keeps the transistor reference buffer and TDC, driven by the phase-domain model's chain clock.
     - bench/loop_settle.sp holds xref and xtdc, checked by tests/test_loop.py. In the clean-clone run (README) the settling runs locked at cycle 79 at tt, 81 at slow and 76 at fast from a 60 ps start, each with equal feedback and reference counts over its last 50 cycles. The whole transistor loop at tt (now ``make sim-whole``) (120 cycles from 60 ps, schematic) raised its lock flag at cycle 77 and ended at -1.0 ps (doc/plots/lock_transient.png).
   * - R16
     - The self-injection path ran opposite to the reference paper's: a push-push pair on the tank nodes drove the T-network node, turned its second harmonic by 72 to 96 degrees and raised the low lock edge by 15 MHz.
     - fails ilfd_low, ilfd_high at slow
     - The T-network node drives the feedback amplifier's gate, and the amplifier's load on ind_05_125 is the supply of the pair's PMOS sources (node amp), as in the reference paper's Fig. 8. The push-push pair is gone.
     - ilfd bench (``signoff sim``) against the same bench with the amplifier's input cut (``make ilfd-cut``), schematic. These cut runs were made without the kit's compatibility mode (R41). One-coil core (commit 6f76921): tt 2.955 to 3.060 GHz against 2.955 to 3.075 cut, slow 2.985 to 3.030 either way, fast code 5 from 2.955 to past 3.120 against code 6 from 2.910 to 3.090. Three-coil core as kept (commit 80e537b): tt code 4 and slow code 2 read the same edges either way (past 2.880 to past 3.120, and past 2.880 to 3.075 GHz), fast code 6 from past 2.880 to past 3.120 against code 5 from 2.910 to past 3.120 cut. The path as built adds no range that the bench can see, because its amplifier runs starved (0.2 mA). Given its bias and current through a coupling capacitor (Design failures, Slow range, attempt 7) it raised the 2 GHz at the supply node from 0.021 to 0.125 V at tt but narrowed slow to code 1 from 2.955 GHz, with no code holding the window, while the same commit with the input cut held it on code 2. Not kept. Made again in the mode on the extracted core with the edges bisected to 2 MHz (``make ilfd-cut``, commits cb087b9 to 1306235, README), the range with the path working less the range with it cut is -25.9 MHz at tt, +2.0 at slow, -86 or less at fast, -1.9 at slow-cold and -37.4 at fast-hot, so the path as built narrows the range at tt, fast and fast-hot and adds nothing that the bench resolves at slow and slow-cold.
   * - R17
     - The ILFD's oscillation current follows the bias, and the slow range halves.
     - fails ilfd_low, ilfd_high, lock_time at slow
     - Hold the core's oscillation current flat over the corners and crossings.
     - Not met. The tail sits in triode (drain 0.016 V at slow-cold to 0.219 V at fast-hot on the one-coil core), so the pair sets the current, and the three-coil divider drew 1.34 mA at slow-cold, 2.56 mA at tt and 3.85 mA at fast (scratch runs of the ilfd deck at 3.0 GHz). A 100-unit tail narrowed the spread only from 0.52 to 1.51 of tt to 0.58 to 1.45 and lowered the current everywhere (Design failures, Slow range, attempt 8). The slow range came from the tank instead (R27). Listed as ilfd_current in signoff/pending. On the redrawn core the tail still sits in triode, at 0.091 to 0.212 V, and the core draws 1.572 to 3.256 mA over the five corners (R31).
   * - R18
     - One code must hold the window plus a code step, about 7 % of input.
     - fails ilfd rows at slow
     - Lock width of the window plus one step at every corner and crossing, and the recheck at the window's edges (R28).
     - ilfd bench, three-coil core (commit 80e537b, ``signoff sim``, schematic): tt code 4 from past 2.880 to past 3.120 GHz (at least 240 MHz), slow code 2 from past 2.880 to 3.075 GHz (at least 195 MHz), fast code 6 from past 2.880 to past 3.120 GHz. The README's results give the clean-clone run on the calibration's rule, and its crossings paragraph the make crossings run. At slow-cold code 2 holds 2.910 to 3.060 GHz, which covers the window but is 150 MHz wide, short of the window and a step.
   * - R19
     - The spur bench measured its own floor: a 50 MHz code pattern over 40 ns on ideal supplies.
     - spur claimed met without a measurement
     - Fine code through the bank drivers at every reference edge, the DCO, drivers, replayed current of the reference buffer, chain and TDC and the logic's 5 mW on one supply with a package model (1 nH and 0.3 ohm a pin) and 182 pF of MIM decoupling, 200 ns with the code changing and 200 ns held in one session, every tone against the held record's floor.
     - spur bench (``signoff sim``, commit f174954, schematic): 100 MHz spur -61.15, -54.21 and -67.67 dBc at tt, slow and fast against floors of -118.56, -128.92 and -135.96 dBc, 50 MHz line -71.03, -71.38 and -71.59 dBc, the 200 and 300 MHz lines up to -47.03 dBc at slow (package and decoupling resonance near 260 MHz), 480 to 579 CPU seconds. tests/test_spur.py reads a known 100 MHz sideband within 1 dB and reports one buried under the floor as below it. The README gives the clean-clone run.
   * - R20
     - The TDC's 2.8 ps memory of its last decision sets most of the jitter estimate.
     - costs jitter margin, an in-band tone
     - Clear the arbiter and sampling flops every cycle once the specification stands.
     - Not built. The jitter row is met with the memory counted in the budget (model bench, README).
   * - R21
     - A warm start claimed lock on a stale tank code, and the recheck gave up after one code of a split map.
     - false lock, false cal_error
     - The stored code is rechecked at the window's edges before acquisition, and every run of passing codes is tried, widest first.
     - Logic bench (commit dc3d490, cycle model): case warm_stale_code claims no lock on the stale code and locks on code 4 after a full calibration, case split_runs (map 00010100) ends on code 4, and case warm_recheck locks 58.1 us after reset release at tt.
   * - R22
     - Every band hop in lock sets loss_of_lock.
     - false alarms to the register master
     - A hop in lock drops the lock flag and sets a sticky bit of its own.
     - A hop in lock sets hop_in_lock (status register bit 6, write 1 to clear) and no longer loss_of_lock, which is kept for 16 saturated cycles and monitor flags. The loss terms stay armed from the hop until the lock flag is back, so that a real loss right after a hop is still flagged. Logic bench (cycle model) case slow_drift_hops: the DCO falls 2 MHz per 10 us for 50 us and rises as fast for 50 us at the tt table, which makes 2 hops up and 1 down in lock. The lock flag drops and is back within 68 edges each time, loss_of_lock stays 0, hop_in_lock is set and cleared by a write of 1, and the hop count reads 3. In case hop_then_loss the 16th saturated cycle after a hop in lock still sets loss_of_lock. With the new bench on the former logic 8 checks fail. The register table is in the README. The model's cold start in the clean-clone run of commit 0675d4d locks at 79.0, 79.3 and 79.3 us at tt, slow and fast, as before.
   * - R23
     - agree_frequency is not judged by signoff run.
     - binding row unjudged in CI
     - Step at Kp 4 and Ki 1/2, 800 ppm, 15 cycles, in the sign-off configuration.
     - Bench step in signoff/fourclk.toml. In the clean-clone run of commit 0675d4d (README) signoff run judged agree_frequency at 13.27, 13.53 and 15.28 % at tt, slow and fast. Under the full CI load the step bench took 21.0, 19.4 and 19.7 CPU minutes and at most 22 minutes of wall time a corner, the loop bench at most 23 and the model bench at most 8.
   * - R24
     - Bad input is found late or not at all.
     - wrong figures, lost hours
     - Arguments checked before any run, parsers that check span, count and order, a verdict line from every make target.
     - SIM_CODES and the arguments of ``python3 -m measure.loop --whole`` are checked before any run (tests/test_checks.py, codes within and outside their banks). The waveform readers fail on time that does not rise strictly or a record short of its span, and the tdc bench takes its power windows from the run's schedule (tests/test_waves.py, and test_read_sweep_cut_short_fails in tests/test_tdc.py). The logic log is counted from each case's begin and end lines against the printed counts (test_half_the_pass_lines_missing_fails in tests/test_logic.py). Every make target ends with a verdict line and its exit status, and the model targets write under build/model_run. A missing ngspice or PDK gives one line (test_missing_ngspice_fails, test_pdk_root_without_the_kit_fails). The make targets ran once each (Design failures, Input checks and make targets), and make sim at tt took 861 and 940 s of wall time.
   * - R25
     - CI cannot hold 300 CPU minutes with what remains.
     - landing by time-out
     - Budget of 400 CPU minutes and 80 minutes of wall time on 8 cores; records such as the cut self-injection and the crossings are make targets.
     - ``make ilfd-cut`` and ``make crossings`` run outside CI. The clean-clone run of commit 0675d4d took 254 CPU minutes and 48.8 minutes of wall time with the step bench in the configuration. The CPU minutes of every bench are in the README.
   * - R26
     - The frequency step drives the fine code onto its rail.
     - agree_frequency passes a model without its integral
     - Preset near fine code 24 and fail the bench on a rail.
     - The step bench presets fine code 24 on the band whose fitted frequency there lies nearest 3.0 GHz and fails if the code reaches 0 or 64 in the compared cycles (tests/test_step.py). In the clean-clone run of commit 0675d4d the code stayed between 22 and 54. A scratch run at tt from fine code 46 on band 54 (commit b02c54f, schematic) reached 64 at row 5 and the bench exited 1. The model read 8.66 % against that run and the model without its integral 5.10 %, as the finding predicts.
   * - R27
     - The listed means cannot give the slow corner its lock width.
     - blocks ilfd rows, ilfd_core_window and lock_time at slow
     - A tank of higher impedance for the same injection switch.
     - Three ind_05_220 in series (29.8 nH, three times one coil's area), T-network 0.85 pF a side, bank unit 0.047 pF (Design failures, Slow range, attempts 5 and 6). By the reference paper's Eq. 12 the slow tank has a loaded Q near 4.1 (8.9 on one coil) and i_inj at least 0.27 of i_osc, so most of the widening comes from the lower loaded Q at about the same tank resistance. Slow went from 3.000 to 3.030 GHz on one coil to past 2.880 to 3.075 GHz. The drawn core, extracted and recentred with a 0.70 pF T-network (``signoff run signoff/ilfd_core.toml``, commit 6e62823), divides on code 2 from 2.910 to 3.090 GHz at slow, and at the slow-cold crossing code 2 divides from 2.955 to 3.090 GHz, about 135 MHz, so no code holds the window there (scratch run of the bench's command with the crossing's header). ilfd_core_window was then met at tt, slow and fast only. The core redrawn with the common-gate self-injection meets it at all five corners of its configuration (R30, R31).
   * - R28
     - The 1.5 % recheck keeps codes that miss the window.
     - ilfd rows fail on the calibrated code while another would hold
     - Recheck at 2.94 and 3.06 GHz by the measured band step, lower then upper middle code, every run tried, and the ilfd bench on the same rule.
     - Logic bench (commit dc3d490): case two_codes_upper_holds keeps the upper code, and case recheck_sweep (15 cold starts over the tt, slow and fast band tables with the search up to 20 MHz off) landed from 0.24 to 5.64 MHz beyond 3.06 GHz and from 0.06 MHz inside to 6.10 MHz beyond 2.94 GHz. tests/test_ilfd.py holds the bench's rule on maps with two codes, split runs and no holding code. The model bench fits the lock windows of two codes with 20 MHz steps centred on 3.0 GHz, and its cold start locks at every corner (README).
   * - R29
     - A monitor window after a warm start cannot see a stale code.
     - false lock
     - Recheck the stored code at the window's edges after a warm start.
     - Logic bench cases warm_stale_code and warm_recheck (R21). The benches that start the loop from preset codes write trust_warm (address 0, bit 5) on the third reference edge, so that they keep starting acquisition on the sixth.
   * - R30
     - The self-injection narrowed the lock range: the common-source amplifier inverted the T-network node's second harmonic, and its load fell below 2 GHz once the pair's sources loaded it.
     - the technique that sets the design apart works against it
     - A common-gate lvt stage (48 um on a 144/1 sink on the core's reference, 2.55 mA at tt) whose source node feedin is fed from the T-network node through a 3.3 pF MIM, with its gate on a high_po divider (1.18 V at tt, 1.12 V at slow-cold), so the second harmonic reaches amp without inversion. Its load on ind_05_125 keeps the switched units and 0.32 pF fixed, which the bisected edges chose over none, 0.23 and 0.46 pF. With the pair attached the load peaks at 2.10 to 1.77 GHz over the codes at tt (1.88 GHz on code 4), so it is not at 2.0 GHz on every code (Design failures, ILFD self-injection and headroom).
     - ``make ilfd-cut CORNER="tt slow fast slow_cold fast_hot" JOBS=5`` (commit 362ecac, extracted layout), edges bisected to 2 MHz up to 8 % out on the calibrated code, working against cut. The cut moves the coupling capacitor's lower plate, and the wiring term across it, from feedin to vss, so the T-network node keeps its load. Working and cut: tt code 3 from 2.7600 or less to 3.2400 GHz or more against 2.9588 to 3.1340 GHz (175.2 MHz); slow code 2 from 2.8380 to 3.1480 (310.0 MHz) against 2.9140 to 3.0281 (114.1 MHz); fast code 3 from 2.7954 to 3.2400 or more against no lock at 3.0 GHz; slow-cold code 1 from 2.8320 to 3.2400 or more (408.0 MHz or more) against 2.9700 to 3.1060 (136.0 MHz); fast-hot code 5 from 2.8340 to 3.2400 or more against 2.9625 to 3.0960 (133.5 MHz). The path widens the range at every corner, by 171.7 % at slow, by 174 % or more at tt, slow-cold and fast-hot, and from no lock at 3.0 GHz at fast, against the reference paper's 47.8 %. A first cut that moved the capacitor's top plate onto feedin, and so took its load off the T-network node, read 78 to 188 MHz of widening at tt, slow, slow-cold and fast-hot (commit 53e5cb6). The former amplifier, measured the same way on commit cb087b9, narrowed tt from 305.9 to 280.0 MHz and fast from 390.0 or more to 304.0 MHz.
   * - R31
     - The core could not calibrate at slow-cold: code 2 divided from 2.955 to 3.075 GHz, and the tail's drain sat at 16 mV, so the pair set the current.
     - the IP fails inside its specified range
     - The common-gate self-injection of R30, 40 um lvt injection switches, whose gate drive from the DCO buffer holds at ss and -40 C, and 19.3 um T-network plates to put the codes back. The tail stays in triode: a wider tail widened slow-cold only by the current it added, and with the amplifier the extra current took the ILFD over 10 mW at tt (Design failures, ILFD tail and injection switches). slow_cold and fast_hot are corners of the ILFD core's configuration.
     - ``signoff run signoff/ilfd_core.toml`` at five corners (README, Results): ilfd_core_window reads 0 MHz at every corner. The core current and the tail's drain at 3.0 GHz on the calibrated code (``make ilfd-cut``, as in R30): 2.398 mA and 0.177 V at tt, 1.677 mA and 0.151 V at slow, 3.256 mA and 0.212 V at fast, 1.572 mA and 0.091 V at slow-cold, 2.292 mA and 0.208 V at fast-hot. The ILFD draws 9.04 mW at tt. ``make ilfd-dco CORNER=slow_cold`` (transistor DCO driving the extracted core on code 1) divides at 2.99949 and 3.06295 GHz, with 0.0002 and 0.0001 output cycle of drift over 44 and 45 cycles, but not at 2.93848 GHz, where the output runs at 1.005 GHz. The bench with its ideal source divides the same code from 2.832 GHz. In scratch copies of the deck the core divides 2.93839 GHz with the tap taken off the buffer's inj_p phase, runs free at 1.018 GHz with a second tap on inj_n, and drops lock at once when the DCO steps there from lock at 3.0 GHz. The ilfd bench with the same tap added still divides from 2.880 GHz or less. The real DCO's drive through the tap-loaded buffer narrows the lower edge, and the cause inside the buffer is not yet found. This stands open (ilfd_dco_edges in signoff/pending).
   * - R32
     - Clearing self_test on the edge where the monitor window ends throws a locked loop into relock.
     - false loss_of_lock and a full recalibration
     - A window's verdict is judged under the mode in force when the window began, so that a window begun in self-test never raises loss_of_lock, monitor_freq or monitor_ratio after the clear.
     - Logic bench case self_test_window_edges (commit e503e3f, cycle model at tt): self_test is cleared at window counts 508, 509, 510, 511 and 0 and set at the same counts. After every clear the status reads no loss, monitor or hop flag, the lock flag is held on every edge and no recalibration starts. The self-test flag is set after the clears at 511 and 0 only, where the window that ended on or before the write was judged in self-test. Before the fix the clear at 511 set loss_of_lock, monitor_freq and monitor_ratio and started the band search.
   * - R33
     - The kit's path is fixed in two scripts, and the dco, spur and noise benches and the crossings write a .spiceinit that ngspice never reads.
     - a wrong kit on another machine
     - The kit is taken from PDK_ROOT alone, and the dead .spiceinit files are gone. No script or deck names a kit folder, and the block decks call the kit's library by name.
     - pytest with PDK_ROOT on a folder named nokit (tests/test_blocks.py, tests/test_checks.py, tests/test_crossings.py) fails in one line naming the missing kit. ``make ilfd-cut CORNER=nokit`` ends with its verdict line.
   * - R34
     - Commands drop or ignore what the user gives them.
     - a run on other codes than the user asked
     - SIM_CODES is taken from the command line or the environment (``SIM_CODES ?=`` in the Makefile) and checked before any run. ``make sim`` refuses any codes, because its loop bench takes its preset from its own model fit. Every exit ends in a verdict line.
     - The make targets were run once with each case: SIM_CODES="53 19 200" from the environment is refused by ``make sim-whole`` for its ILFD code, ``make sim SIM_CODES="53 19 4"`` stops in one line before anything runs, and ``make ilfd-cut CORNER=nokit`` prints the ``crossings:`` line and ``ilfd-cut: FAIL`` with exit status 2. tests/test_checks.py holds the code checks.
   * - R35
     - The README's logic and register tables were gone while this review points to them, and the spur's floor and cause were misread.
     - a reader cannot find the register map, the spur's cause is misread
     - Logic, ports, registers and sequencer tables restored. The spur's floor is the record with the code held and the blocks' current at its mean, and the 100 MHz line comes mostly from the blocks' current on the shared supply.
     - Read in the README (Logic and Results sections). A scratch run of the spur bench at tt with the fine code held (commit 47d0e18, schematic) read the 100 MHz line at -61.23 dBc, against -61.3 dBc with the code moving, so the code alone does not set the line.
   * - R36
     - The range arithmetic did not close at slow-cold: about 224 MHz of input was needed on one code against 135 MHz measured.
     - ilfd_core_window at slow_cold could stay unmet
     - The need stated as the window plus a step plus the landing error, and only measured gains credited.
     - ``make ilfd-cut`` (R30) bisected slow-cold on the extracted core: code 1 divides from 2.8320 to 3.2400 GHz or more, at least 408 MHz against the 224 MHz needed, and 136.0 MHz with the path cut. The schematic's attempts before drawing are in Design failures (ILFD self-injection and headroom, ILFD tail and injection switches). The transistor DCO does not reach the bench's lower edge (R31).
   * - R37
     - Headroom for the tail costs tank capacitance and had bought no range at slow-cold.
     - costs range where it is short
     - The pair's capacitance counted in both tanks, and the capacitance kept in the T-network where a change widened nothing.
     - Schematic runs at slow-cold on code 4, bisected to 2 MHz (Design failures, ILFD tail and injection switches): the tail on the reference at 140, 420 and 1400 units read 156, 182 and 190 MHz, with its drain falling from 70 to 29 and 11 mV, so the range followed the current, never a saturated tail. A 90 um PMOS pair read 230 against 224 MHz and loaded the amplifier's load; a 48 um NMOS pair read 238 MHz after recentring and moved tt 24 MHz further from the centre. Neither was kept, and the capacitance stays in the T-network.
   * - R38
     - A common-gate input on the T-network node has no operating point of its own.
     - the first example of the plan cannot be biased
     - The T-network node drives the stage's own source node feedin through a 3.3 pF MIM. feedin has its own sink, and the gate sits on a high_po divider from vdd (l = 11 over l = 22) with 30 um of MIM decoupling.
     - Operating point of the schematic (Design failures, ILFD self-injection and headroom, attempt 4 and on): gate 1.18 V at tt and 1.12 V at slow-cold, feedin 0.375 and 0.265 V, so the sink saturates, and 2.55 mA at tt and 2.17 mA at slow-cold in the stage. The bisected ranges working against cut are those of R30.
   * - R39
     - The ilfd bench rechecked its code at exactly 2.94 and 3.06 GHz, while the logic lands up to 6.10 MHz below and 5.64 MHz above the window, so a code dividing 2.937 to 3.063 GHz passed the bench and is refused by the logic.
     - a false pass of ilfd_core_window
     - The bench rechecks at the logic's worst landings, 2.934 and 3.066 GHz. The window row still counts 2.94 to 3.06 GHz.
     - tests/test_ilfd.py: a code dividing 2.937 to 3.063 GHz is refused and one dividing 2.933 to 3.067 GHz is kept. ``make ilfd-cut CORNER=slow_cold`` (commit cb087b9, extracted layout) rechecked codes 2 and 3 at 2.934 and 3.066 GHz, and neither held both.
   * - R40
     - Code 2 at slow-cold divides 3.0 GHz from the transistor DCO but misses 2.94 GHz, so no code holds both edges and the calibration ends in cal_error.
     - the IP stays unlocked at slow-cold
     - Where codes pass at 3.0 GHz and none holds both edges, the logic keeps the middle of the widest run of tried codes that held one edge, or of the widest passing run where none did, sets ilfd_narrow (status register bit 7) and locks. cal_error means that no code divides 3.0 GHz, or that the kept narrow code ran out the 4096-cycle acquisition limit. The window row is judged as before.
     - Logic bench cases narrow_code, narrow_split_edges, narrow_no_edge, narrow_cleared, recheck_out_of_reach, warm_narrow_code, tank_unlockable and tank_free_running (cycle model at tt). narrow_code keeps code 3, the one code of two passing that held an edge, and locks 89.3 us after reset release with ilfd_narrow set and cal_error clear. narrow_no_edge keeps code 3, the middle of passing codes 2 to 4, and locks in 79.0 us. The model's cold start with every code's range cut to miss its farther edge by 2 MHz at the output (``make model-narrow``, model at nominal parameters) keeps code 3 and locks in 81.3 us with ilfd_narrow set, and the same run on the model fitted at tt keeps code 4 and locks in 79.0 us. The README's results give the clean-clone run.
   * - R41
     - Every run outside signoff simulated the kit's multi-finger devices in another mode.
     - records outside CI are not of this design
     - ngspice/.spiceinit holds signoff's lines (ngbehavior=hsa, ng_nomodcheck, norefvalue, numdgt=10), the Makefile names its folder in SPICE_USERINIT_DIR, and every script that runs ngspice fails when a run's log lacks "Compatibility modes selected: hs a".
     - tests/test_checks.py reads logs with other modes and with none, which fail, and runs ngspice under the project's start-up file, whose log holds the mode. ``make sim-whole`` at tt ran again in the mode (commit 08e13ef, schematic with the ILFD core extracted): its model fit put 3.0 GHz on band 53 with a fine gain of 155.9 kHz, as the loop bench under signoff does, and it raised its lock flag at reference cycle 76 and ended at 0.9 ps. ``make crossings`` ran again (commit 08e13ef, schematics), with every row met but ilfd_low with passives low on the ILFD schematic (README). The ``make ilfd-cut`` records of R16 were made without the mode. They were made again in the mode on the extracted core at all five corners, with the edges bisected to 2 MHz (README, ILFD section).
   * - R42
     - The pins table gave the power before the common-gate stage, and monitor_detect omitted a held loop's later flag for errors begun late in a window.
     - misleads a user
     - 21.7 mW, and a note on window timing.
     - README, Results.
   * - S1
     - A fine code stopped on its rail just short of its target never causes a cycle slip, so no band hop comes, and lock is gained and lost repeatedly.
     - fails lock under drift
     - The band hop also fires when the integral has stayed clamped for 32 unsaturated cycles while the error pushes outward.
     - Logic bench case rail_short_of_target: one hop on edge 1923 with a 162 kHz step, locked again with no search.
   * - S2
     - The tank-code search can accept an ILFD that is not injection-locked: a tank free-running at 1.004 GHz passes the 3-count threshold at 3.000 GHz on roughly 40 % of such parts.
     - fails calibration
     - Recheck the chosen code with the DCO moved 10 bands (about 1.5 %) up and then down, and require the chain-to-tap ratio at both. An even run of passing codes rechecks its lower middle code, then its upper one.
     - Logic bench: case tank_free_running at 1.004 GHz passes the one-point check and holds neither edge, so the fallback of R40 keeps it with ilfd_narrow set. It never claims lock, and cal_error rises 4100 reference edges after the restart, when the acquisition limit runs out, with no return to the searches. Case even_run keeps the upper middle code after the lower fails its recheck.
   * - S3
     - Register writes are sampled on the buffered reference, which no port brings out, so a write can be taken half old and half new at some corner.
     - corrupts register writes
     - The register block's clock leaves the IP as reg_clk for the register master, and the register inputs and outputs are timed against that port in the flow.
     - reg_clk is an output of fourclk_logic and clocks the register block (logic bench case registers). The flow that times the ports against it is not built (logic_flow in signoff/pending).
