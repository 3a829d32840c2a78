Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from schematic runs at tt unless a corner is named.

Logic and co-simulation
-----------------------

Wide d_cosim ports alias
   The vlnggen shim of ngspice sets and reads port bits through a plain ``int`` shift, so bit k of a port wider than 32 bits lands on bit k - 32, and ports over 64 bits do not compile. The wrapper ``fourclk_cosim`` splits the input vector into two ports of 18 bits and the output vector into four of 19 bits, and the build checks the generated port order.

vlnggen output name and exit code
   vlnggen names the library after its first ``.v`` argument, so ``.sv`` sources give a hidden ``.so``, and it exits 0 when Verilator or the compiler fails. The make rule renames the library and checks that it exists and that its ports are in order.

Comment read as a pragma
   A comment line that began with the word Verilator was read as a directive and stopped the build with BADVLTPRAGMA. The comment was reworded.

Unsigned arithmetic in the bench model
   The cycle model of the logic bench subtracted an unsigned 7-bit preset from an ``int``, so every code below the preset became a huge frequency and the loop ran away. The model now works in reals.

Parameters inside .control
   ``{vdd}`` is not substituted inside ``.control`` and only worked because a node is named vdd. The smoke deck uses ``v(vdd)``, and every ``.meas`` starts at -1 and is checked, so a measurement that did not run fails the deck.

Stored codes rechecked in every bench
   With the recheck of stored codes after a warm start, the model's warm start at its nominal parameters stayed in the recheck for all of its 200 cycles and never reached acquisition (product RTL through d_cosim, commit 69883c2 with the earlier control lines, model). The loop, step and model benches start the loop from preset codes through the warm-start straps, and each of them expects acquisition on the sixth edge. Control bit 5, ``trust_warm``, now lets a register master keep the stored codes when it writes the bit on the third to fifth edge, and those benches and the smoke deck write it on the third. The same run with the bit written reached acquisition on trace row 8 and the lock flag on row 106, as the RTL before the change did (commit bda263b).

Lower middle code out of the window at slow
   On the logic bench's slow band table codes 2 and 3 pass at the searched band, and code 2 divides only from 2.953 GHz. The recheck 10 bands either side kept it. At the window's edges it fails and code 3 is kept, which costs two more monitor windows, so the cold start locks 89.3 us after reset release against 73.1 us before (``make logic-bench``, commits 8a3aa24 and bda263b, cycle model). The case's 7000-edge wait for the chain restart was then too short and it read the band of the 2.94 GHz window as the corrected band, so the wait is 9000 edges.

Band step probe of 1024 cycles
   A first, uncommitted probe of 1024 cycles over 24 bands (rise read to 5 counts of 0.78 MHz) put the slow cold start at 94.1 us in the logic bench (``make logic-bench``, cycle model), close to the specification's 100 us, and the model's tt cold start was already 83.8 us before the change (README, Results). The probe is 512 cycles over 32 bands instead. The slow cold start is then 89.3 us, at the cost of a coarser band count to each edge.

Band counts by one-cycle multipliers
   The bands to each edge were first computed with two products in one cycle, and the synthesized logic grew from 11,062 generic cells (commit bda263b) to 19,504 (an uncommitted first version), counted from the stat of ``make logic-synth`` (yosys without a liberty). The product is now formed by shift and add over up to 23 cycles, and the logic is 14,814 cells (commit 8a3aa24).

Recheck a band beyond the edge
   With the probe's rise taken 9 counts low, so that the recheck could never land inside the window by more than one count of ``tap_sum``, the model bench ended its cold start in cal_error at tt and fast (``signoff sim signoff/fourclk.toml model``, commit 52b2925, model fitted to the schematic benches), against 83.8 and 73.3 us of lock time before. At tt codes 2 and 3 pass at the searched band 51. Code 2 divides only from 3.000 GHz, and code 3 is fitted to divide from 2.919 to 3.063 GHz, but the recheck at 3.06 GHz landed on band 38 at 3.065 GHz where band 39 gives 3.0605 GHz. At fast the lowest band reaches only 2.9399 GHz at mid-range fine code, and the recheck at 2.94 GHz asked for a band beyond the bank. The 9 counts are about 5 % of the rise, which over 50 to 65 MHz is more than the fraction of a band by which the nearer band lies beyond the edge. A fine-code landing was tried and took back only 0.25 MHz on the logic bench's tt table. The rise is now taken as measured and the band count rounded up, so the recheck lands just beyond an edge and can fall inside by up to about 5 MHz. With that the model bench locks from cold start in 89.7 us at tt and 79.5 us at fast (``signoff sim signoff/fourclk.toml model``, commit 8a3aa24, model fitted to the schematic benches). At slow it still ends in cal_error, as it did before the change, because the only passing code (1) is fitted to divide from 2.966 to 3.038 GHz and fails at 3.06 GHz. The ILFD at tt holds the window with no margin on the transistor bench (2.940 to 3.060 GHz on code 3), so a code's pass at the edges there rests on the recheck's landing, and the lasting fix is the lock width of the window plus one code step (design review, R18 and R27).

Behavioural loop
----------------

Injection amplitude ran away
   An injection current proportional to input times output squared outgrew the linear tank loss, and ngspice stopped at 8 ns with a time step too small. Both factors of the ILFD model now saturate (tanh).

Model ILFD locked too narrowly
   Injection strengths of 1 and 2 mA gave about plus or minus 3.5 % of lock. 5 mA gives about plus or minus 5 %, close to the architecture's goal of 4 %.

XSPICE toggle from a d_dff divided by 4
   A ``d_dff`` wired as a toggle through its own inverted output took only every other clock, so the feedback ran at 50 MHz. The divide-by-2 of the behavioural chain is a ``d_tff``.

First feedback edge one ILFD cycle late
   The behavioural chain let the first clock after the restart pass, which gave about 1.2 ns of initial phase error. Restart now holds the divide-by-2 high and the divide-by-5 one state past the feedback edge.

OSDI instance prefix
   An OSDI device instanced with an ``X`` prefix is reported as an unknown subcircuit. OSDI devices take the ``N`` prefix.

Parameter clashing with a port
   A model parameter named ``c0`` clashed with the port ``c0``. The fixed capacitance is ``cfix``.

Trapezoidal integration lowers the DCO
   At 3.33 ps steps the trapezoidal rule takes about 1 MHz off a 3 GHz LC model (2.9865, 2.9895 and 2.9903 GHz at 6.67, 3.33 and 1.67 ps). A preset fine code must come from a run with the same maximum step as the loop that uses it.

Slow pull-in from a 2.4 MHz preset error
   With the TDC saturated the proportional path reaches only about 12 codes (1.4 MHz) and the integral adds 0.15 code a cycle, so a 2.4 MHz preset error had not locked after 150 cycles. The preset must be within about 150 kHz for the default gains to lock in 120 cycles.

Fitted lock window too narrow for the recheck at the window's edges
   The model's ILFD took one code's lock window from seven input steps of 36 MHz around that code's free-running frequency and scaled every other code from it. On the three-coil ILFD the model's cold start then ended in cal_error at slow (``signoff sim signoff/fourclk.toml model --corner slow``, schematic fit): code 1 was fitted from 2.950 to 3.130 GHz and the scaled code 2 from 2.866 to 3.041 GHz, so no code held both 2.94 and 3.06 GHz, while the ilfd bench calibrated on code 2 from 2.880 GHz or less to 3.075 GHz. The fit now steps the input 13 times by 20 MHz centred on 3.0 GHz, so that two steps fall on the window's edges. With two codes fitted by free-running frequency alone, one either side of 1 GHz, tt still ended in cal_error (codes 2 and 3 fitted from 3.01 and 2.95 GHz up), because injection pulls each window's centre well above the free-running frequency and the code that holds the window at tt is code 4. The second fitted code is now the one whose centre the first fit puts nearest 1 GHz. The cold start then locked at 79.0, 79.3 and 79.3 us at tt, slow and fast (model bench, commit 184361a), with the fitted windows of codes 3 and 4 at tt from 2.95 and 2.87 GHz to the sweep's end at 3.13 GHz.

DCO
---

Regular-threshold PMOS pair starved the tail
   The tail sat in triode (70 mV of headroom, 2.1 mA instead of 3.2 mA), because the PMOS pair needs about 0.95 V of source-gate voltage. The pair is pfet_01v8_lvt at l = 0.35, which leaves about 0.4 V for the tail.

Start-up kick stopped the run
   Holding the tank nodes 0.4 V apart for the kick drove 0.2 A through the 2 ohm coil, and the run stopped with a time step too small. The bench kicks the tank by plus or minus 45 mV about its operating-point common mode.

Slow bias nodes after the kick
   A kick away from the common mode stepped every capacitively coupled bias node, and the 10 uA unit driving a 6 pF tail gate took about 100 ns to recover. A local 100 uA mirror drives the tail gate and settles in about 8 ns.

PMOS pull-ups rectified the swing
   Their drains rectified the tank swing, so the fine step depended on the amplitude and on the pull-up (115 kHz at 280 kohm, 232 kHz at 106 kohm). Poly resistors, which have no junction, bias the varactor gates and the coarse plates.

xhigh_po doubled the CPU time
   Its voltage-dependent body resistor is evaluated at every iteration. The banks use res_high_po.

Coarse bits were not binary
   Fixed-size pull devices and shared switch diffusion cost each bit about 1.5 fF, so carries ranged from 0.2 to 1.8 LSB. Every coarse device is 2^k unit devices with junctions of their own.

Slow MSB gate
   The scaled long PMOS pull-up put 0.9 pF on the MSB gate, so bits switched about 3 ns apart and the frequency overshot by 300 MHz on carries. The pull-up is a poly resistor with a short PMOS switch.

Model check on narrow fingers
   nfet_01v8 with 0.42 um fingers and nf above 1 stops ngspice with "Dsub is negative". Those devices have single fingers.

ILFD pulled the shared bias
   The ILFD's start-up and lock moved vbp by 10 mV for more than 30 ns, which moved the DCO by megahertz (it pushes by about 35 MHz a mA of tail current). The bench gives the ILFD a bias of its own, and the top level gives the DCO a bias generator of its own.

Tap runt pulse at fast
   One tap period was counted as 31 right after every coarse bit switched at once, because the swing dips and the buffer gives a runt pulse. The dco bench now measures the bottom end first from the operating point and then the top end, where the tap divides cleanly from the first edge (see Bands read low after units switch off).

Pause landed short of the checked time
   In the first clean-clone run on the three-coil ILFD the dco bench failed at slow with "run ended at 1.04427e-07 s, before 1.04427e-07 s". Each pause of the segmented transient was passed to ngspice's stop command with six significant digits, so it could fall up to half a digit before the time that the record is then checked against, and the new load's time steps put the last point there. The pause is now given to twelve digits in the dco and spur benches (tests/test_dco.py holds the case), and the dco bench then met every row at slow (commit 711091d).

Mismatch samples moved with the schematics' device order
   The first xschem schematics of the DCO, its bank drivers and the DCO buffer (commit 28827cf) held exactly the devices of the SPICE netlists, but listed some in another order (a PMOS ahead of its NMOS, and the fine bank as one array of 64 drivers followed by one of 64 units). ngspice draws each device's mismatch in netlist order, so an operating point of the DCO, buffer and tap input with the kit's mismatch at slow (the header of the duty bench's sample 12, schematic) put the buffer outputs 75 mV away from the same point on the SPICE netlists. The schematics now list their devices in the SPICE netlists' order, and the fine bank is one array of 64 slices, each a bank driver followed by its unit. The same operating point then agreed to the last printed digit on all 2086 nodes, and ``signoff sim signoff/fourclk.toml duty --corner slow --samples 2`` gave the same figures on either netlist (commit 23e992c). With the fine control nets' wire loads inside the slices the spur bench at tt still read 0.01 dB apart (ref_spur_dbc -61.14 against -61.15), because ngspice sums each node's stamps in device order and that bench's vss is not ground. Those loads are now placed in the DCO after the tank's, and the dco and spur benches at tt then wrote the same records to every printed digit on either netlist (commit aade615).

Bias, dividers and buffers
--------------------------

Tap divided by 3 at slow and cold
   At 3.3 GHz with a clock of skewed duty, the precharge node of the first TSPC stage reached only 1.0 V in the short low phase, so the output latch never switched cleanly. Wider p-latch (2 um) and precharge (1.5 um) devices fixed it.

Chain left reset one cycle early
   The retimed hold fell 60 ps after the rising edge on which tspc_div2 evaluates, which made the release a race. The retiming flops are clocked on the falling edge, so hold changes in the low phase.

Divide-by-5 could not be reset inside the chain
   Its clock (the divide-by-2 output) is held low during restart, so a clocked reset never arrived. The reset forces the state on the flop output nodes.

First feedback edge 2.5 cycles after release
   That put the feedback edge about 3 ns after the reference edge, far outside the TDC range. A retimer of five flops and the choice of reset state moved it to about one reference period after the restart.

Model checks failed at ss and ff
   An nfet of w=4 nf=4 l=1 and a pfet of w=0.42 l=20 stopped ngspice with "Dsub negative" and "Pclm not positive" at ss and 125 C, and a bench nfet of w=6 with nf=2 or 3 gave a negative u0 at ff and -40 C. They were replaced by repeated unit devices, an l=8 start-up device and two w=3 devices.

Output buffer duty at slow and cold
   The CML stage gave only 0.56 V peak to peak at slow and cold, so the first inverters did not switch hard (duty 46.96 %). A 400 uA tail with 2.5 kohm loads fixed the swing, and an input bias of 0.75 vdd gave the tail its headroom back at slow.

Tap behind the real DCO buffer at slow
   The DCO buffer output swings only 0.19 to 1.24 V at slow and 3.0 GHz, and 0.55 to 0.90 V at slow and cold and 3.3 GHz. An AC-coupled, self-biased low-threshold input stage in front of the tap restores the clock, and the tap then divides exactly at all five corners. Note that pfet_01v8_lvt has no model below l=0.35.

Dynamic dividers hung the operating point
   The self-biased output buffer rests at mid-supply, so fb_out (0.59 V) clocked the dynamic dividers half on and the operating point did not converge at fast. The first feedback inverter is skewed so that fb_out rests at vdd.

TDC
---

Bench port order
   The bench connected the outputs in tap order (sign in the middle) to a subcircuit whose ports put sign last, so tap 8 read as tap 16 with a -15 ps threshold. The bench connects by port order and reads in tap order.

Sense amplifier stalled
   When d moved during evaluation, the discharging side lost its path through the input transistor that had just turned off and stopped near 0.7 V. An always-on NMOS between the two internal nodes lets the latch finish.

Line load depended on the flop state
   With d directly on the sense-amplifier input, a start-line stage delay depended on whether its flop had fired (steps of 6.5 to 10.8 ps). One small inverter on d and one on clk made the loads equal, and the steps uniform to 0.1 ps.

Drive-strength vernier did not track the corners
   A slow line made by weakening its output inverter gave 4.4 ps at tt but 2.6 ps at slow. Identical stages with a gate load on the slow line track gate delay (6.9 ps at tt, 8.2 ps at slow, 5.9 ps at fast).

Time-step error in the sweep
   Steps of 30 to 100 ps chosen by ngspice put 5 to 10 ps errors into the line timing, and a 10 ps ceiling still moved fast-corner thresholds by up to 4.6 ps. The fine pass caps the step at one vernier step or 7 ps, whichever is smaller.

Power misread at fast
   The starting operating point leaves the set-reset latches balanced and drawing 0.3 to 0.6 mA, which the leakage window at the start of the run caught. Leakage is taken after the last cycle.

Slim TDC: flops of two senses
   TSPC flops on rising and falling edges at alternate taps had offsets 22 ps apart, so odd and even thresholds interleaved and only 7 of 16 steps were monotonic. Every tap uses one positive-edge TSPC flop, with an inverter on each line tap at the odd taps.

Slim TDC: step too small and alternating
   With d from the start line and an NMOS load, the step was 2.3 ps and alternated between 3.5 and 1.2 ps. The clock of each flop comes from the start line, and 2/4 um stage inverters with a 1.6 um load give about 6.4 ps.

Slim TDC: tap-8 threshold at +72 ps
   The start line loses eight steps by tap 8, and the TSPC flop still takes a d edge about 20 ps after its clock edge. Two more stop-side inverters and a 4.2 um trim load bring the threshold near zero.

Slim TDC: keeper on the dynamic node
   A keeper added memory of the last decision, moved thresholds by 45 ps and made taps 0 to 3 switch together. It was removed.

Slim TDC: odd taps early at cold
   The odd thresholds sat 3 ps early at slow and cold, which gave an 11.8 ps largest step. A slightly wider stop-side odd inverter brought it to 9.2 ps.

Slim TDC: sweeps from different histories
   The fine sweep and a second run disagreed about tap 16 by about 2 ps because they started from different flop histories. The wider fine window avoids the second run. The history dependence itself is about 2.8 ps at the sign tap and stays open.

PWL breakpoint stall
   ngspice stopped with a time step too small at one PWL breakpoint at a 5 ps ceiling, with either TDC. The bench repeats such a run once at 0.9 times the ceiling before it fails.

Settling run moved with the device order
   The first xschem TDC listed the PMOS of each line stage and odd-tap inverter ahead of its NMOS, the reverse of the hand-written cells. ngspice then summed the device currents in another order, which moved the edges of the loop bench's settling run by about 0.01 ps at first. The loop's dither turned that into other TDC decisions from cycle 26 on, and the run locked at cycle 76 with a final error of 9.1 ps instead of 77 and 8.7 ps (``signoff sim signoff/fourclk.toml loop --corner tt`` on commit 2cab036, schematic, with the drawn leaves taken from build/xschem by an uncommitted edit of the configuration). The tdc bench read the same figures either way. The devices are now listed in the hand-written order, and the same run on commit 8ecdf93 wrote the settling run's edge record byte for byte as with the hand-written cells, with every figure of the bench the same. Listing the tap flops as two arrays, even taps and then odd, left it unchanged.

ILFD
----

First core too weak
   With nfet w=10 and pfet w=20 the PMOS could not carry the current, the tail dropped to 55 mV and the pair carried 0.46 mA. An lvt NMOS pair (w=16) and a PMOS pair of w=60 fixed it.

T-network alone gave almost no lock
   The tank's common-mode second harmonic is only about 25 mV, because the cross-coupled pair holds the common mode stiffly, and the lock range was about plus or minus 0.3 %. A push-push pair on the tank nodes, whose drain current is the second harmonic, drives a load on ind_05_125 near 2 GHz and feeds the T-network node through a MIM link, which raised the second harmonic there to 0.3 V.

Second harmonic in the wrong phase
   A strong second harmonic barely pulled the frequency until its phase was set, because the harmonic injected through the T-network partly cancels the switches' own mixing term. The amplifier load is tuned below 2 GHz so that the injected harmonic lags.

Lock range of fresh starts against a chirp
   A chirped input that follows the lock from 3.0 GHz showed about twice the range of fresh starts from initial conditions, which is what the loop sees after a start. The bench judges fresh starts with the real output buffer as load.

First-pass divider lost 3.0 GHz with the real bias and buffer
   With the real bias cell and the current output buffer, the first-pass ILFD drifted 0.096 output cycles over 50 ns at 3.0 GHz on code 3. Its range of about plus or minus 1 % sat off centre, so a small load change moved 3.0 GHz outside it. The redesign below widened and centred it.

Class-A push-push amplifier cost too much
   It burned most of 8.3 mW for about 0.1 V of second harmonic at the T-network node. A 2 GHz tank on ind_05_125 in the cross-coupled pair's common source gives the same lock range at 3.1 mW, following the tank-in-common-source arrangement of the reference paper's Sections II-A and III, so the separate amplifier was removed.

PMOS-tail variant did not oscillate
   Its tail sat in triode, and with a larger PMOS pair the run stopped 70 ps after the start with a time step too small, because the tank common mode had fallen to 0.7 V. The NMOS-tail core was kept. Note that pfet_01v8_lvt has no model bin at l = 0.15.

Lower tank swing narrowed the lock
   With 90 tail units and 0.39 V of swing the range narrowed, because the injection here scales with the swing. The swing is kept at 0.55 to 0.6 V a side.

Lock width stuck near 90 MHz
   Switch size, tail current and pair size gave no more than about 90 MHz. Enlarging the T-network capacitors from 0.145 to 2.5 pF a side widened it to 142 MHz at tt, and the fixed tank capacitor was cut from 1.75 to 0.52 pF to recentre. The T-network capacitance acts as the phase tuner of the reference paper's Section II-B.

Fatal model check at fast
   nfet_01v8 of w=6 and nf=2 falls into a bin where u0 and Pclm come out negative at -40 C, and ngspice stops. The amplifier unit has one finger and the buffer driver is w=12 nf=4.

No code passed at slow
   With the first buffer, code 1 was still settling at 80 ns at slow. Doubling the buffer driver sharpened the switch gate edges, and code 1 passes.

Transistor loop
---------------

Operating point of the whole loop
   The operating point of the loop with its d_cosim logic did not converge (gmin and source stepping failed) and the transient operating point ran for minutes. The loop bench takes the operating point of the analog part alone at its preset codes and starts the transient from it with uic, with the two tanks moved apart about their common mode.

Transistor loop run time
   The whole loop is about 1,500 transistors and runs at 14 to 20 ms a time point (3.5 Newton iterations, about 3 us a device evaluation), so 120 reference cycles at a 5 ps step take about 85 minutes of one CPU, far over the 30 minutes a corner. Device bypass, KLU and looser tolerances did not help (KLU aborted with the XSPICE parts). The loop bench therefore runs the specification's pair of runs: the settling run on fitted behavioural oscillators and dividers, and ten reference cycles on transistors from lock. The whole transistor loop stays a make target (make sim-whole).

DCO preset off in the loop
   The preset found by the DCO bench ran 6.2 MHz low in the whole loop (feedback period 10.021 ns), far outside the 150 kHz that the loop pulls in over 120 cycles, so the TDC stayed saturated while the fine code climbed. The DCO shared its bias with the ILFD there, and its loads differ from the bench's. The DCO has its own bias generator in the top level, and the loop bench trims the fine preset with short runs of the whole loop deck before the measured run.

Whole transistor loop raised no lock flag in 120 cycles
   In the whole transistor loop at tt (make sim's run, on the netlist before the last ILFD and TDC passes, 100 minutes of one CPU) the 60 ps error was pulled in within about 25 cycles, and over the last 50 of 120 cycles the TDC error stayed within 1.5 steps with equal feedback and reference counts (doc/plots/loop_tt_whole_transistor.png). The lock flag had not risen, because after the pull-in the error sat at -2.5 steps for 17 cycles, which restarts the detector's count of 64. The slow integral (Ki = 1/64) carries the overshoot of a saturated pull-in for many cycles. Not fixed yet: the run has not been repeated on the final netlist, and the settling model, which locks by cycle 81, has not been compared with it (whole_loop and agree_phase in signoff/pending).

TDC range against the starting phase error
   The vernier step at tt is 6.9 ps, so the linear range is plus or minus 55 ps and the 60 ps starting error of the loop bench saturates the TDC for its first cycles. The loop pulls in on the saturated sign, which the lock time shows.


Calibration logic
-----------------

Summed tank windows round alike
   The band correction first added the tap counts of the eight 512-cycle tank windows. The windows start only a few cycles apart, so the tap phase hardly moves from one window to the next and every window rounds the same way. At band 63 of the bench's tt table each window read 479 against 478.4, the sum came out 5 counts (3.9 MHz) high, and acquisition started 4.3 MHz off. The correction now takes one tap count over 4096 reference cycles of the tank-code search, which keeps the 0.78 MHz count.

Fixed band step in the correction
   With a fixed 36 fine units a band and 6.25 units a count, a band search left 33 MHz off was corrected to 3.0 MHz off, because the bench's band step and fine unit differ from those constants by up to 15 %. The band step is now measured from the two recheck windows, 20 bands apart, and only the residual within half a band is turned into fine units. In a sweep of the band-search offset on the cycle model of the logic bench (tt table, searched errors of -14 to +42 MHz, 20 runs) acquisition then started within 0.8 MHz in 19 runs and 1.95 MHz off in one at +33 MHz.

Plusargs stop d_cosim
   The wrapper read ``$test$plusargs`` to silence its trace in the benches. Inside ngspice's d_cosim the verilated model then waited on a futex at the first time step and the run never ended. The wrapper takes a parameter, ``TRACE``, instead.

Register writes lost after reset
   The bench's gain writes on the second reference edge after reset release were lost, because the register block leaves reset on that same edge through its synchronizer. The first write must come on the third edge or later. The smoke deck writes on the third.

reg_clk unknown in the reset test
   The reset test keeps the reference unknown until reset is asserted, so ``reg_clk``, which is the reference itself, read as unknown before the first clock. The test judges ``reg_clk`` only once the clock runs, and every other output from reset assertion on.

Wrapped TDC sign and the integral rule
   Worked through by hand for a band 25 to 50 MHz off: after each cycle slip the saturated TDC sign reverses for half the slip period, so an integral clamped at zero while the sign read early would have hopped the band the wrong way. The integral rule counts only unsaturated errors, and saturated pull-in is left to the slip rule. For the same reason a slip is judged to be on a rail when either the code or the integral is on it, because the proportional kick of the reversed sign lifts the code off its rail in the cycle that the slip is seen.

Band hop in hold
   The hop request was gated by self-test but not by hold, so in hold a cycle slip with the code on its rail would have moved the band (found by reading the filter against R5). Hold now also gates the hop, and the bench case hold_on_rail holds the code on its top rail while the reference gains a cycle on every edge; with the old gate that case failed.

Monitor window lost at a loss of lock
   In the phase-domain model a 1 % DCO error applied in lock saturated the TDC within a few cycles, and 16 saturated cycles later the sequencer went back to the band search, whose first window restarted the monitor's counters. The window that would have flagged the error never ended, so no flag came within 15 us. A loss of lock now holds the codes for one whole monitor window (state 12) before the searches, and the logic bench flags a 1 % error in lock, up and down, 5.31 us after a step at one point of a monitor window, one window after the loss of lock (README, Results, note to monitor_detect).

Even run of passing tank codes
   In the model at tt codes 2 and 3 passed the tank-code search, and the middle-of-run rule kept code 2, whose lock edge lay 2 MHz from the searched frequency, so the recheck 1.5 % low failed and the cold start ended in cal_error although code 3 held both rechecks. For an even run the recheck now tries the lower middle code and then the upper one before cal_error. The logic bench's case even_run keeps code 4 after code 3 fails its recheck.

Band hop in lock read as a loss of lock
   Every band hop in lock also set ``loss_of_lock``, so a DCO drifting 2 MHz per 10 us gave a sticky loss of lock at each hop, a false alarm to the register master, although the loop never went back to the searches or lost its phase. A hop in lock now sets ``hop_in_lock`` (status bit 6) and drops the lock flag as before. On the former rule the logic bench's cases slow_drift_hops, hop_then_loss and rail_short_of_target failed 3, 4 and 1 checks.

Loss hidden behind a hop
   With the hop taken out of the loss terms, 16 saturated cycles or a monitor flag right after a hop would have gone unreported, because those terms were gated by the lock flag that the hop had just dropped, and the loop would have acquired on until the 4096-cycle limit. The terms now stay armed from a hop in lock until the lock flag is back. The case hop_then_loss saturates the TDC after a hop and fails on the rule gated by the lock flag alone.

Phase-domain model
------------------

OpenVAF miscompiled a weighted sum of tanh levels
   In the OpenVAF build on this machine, ``a + 2 * b`` with ``a`` and ``b`` each of the form ``0.5 + 0.5 * tanh(x)`` evaluated to 2 with both at 1 (``a + b`` and ``a + 3 * b`` were right), so the weighted sum of the coarse bits came out one code low and the model DCO ran one band high at every code. The same expression through ``1 / (1 + exp(-2 x))`` is right. Every bank bit and clock level in the model now goes through that form (model/levels.vams), and a deck that drives the DCO at codes 0, 54, 85 and 127 was checked against the band formula to six digits.

Scale factor M in a SPICE parameter
   A lock range written as ``23M`` in a ``.param`` line is 23 milli in SPICE, so the model divider had no injection and slipped at every code. Parameter files are written in plain exponent form.

d_cosim library without a path
   ``simulation="fourclk_cosim.so"`` is not found by dlopen, and ngspice only prints a message and runs on with the logic missing. The deck names ``./fourclk_cosim.so``, and the bench fails on "failed to load" or "cannot open" in the log.

Phase nodes and the time step
   The DCO phase grows to about 3e5 cycles in 100 us, so the local truncation error of its node never limits the step, while the restart anchor and a slipping divider need one. A first run at a 50 ps ceiling cost 7 s of CPU a microsecond. The anchor now follows the divider with a 1 ns lag that is led out exactly, the clock outputs drive no capacitance in the model's own deck, and the run takes a 500 ps ceiling, about 1 s of CPU a microsecond.

Chain latency of the first guess
   With the nominal latency of 11 divider edges the first feedback edge after the restart came 0.9 ns after its reference edge, so acquisition started saturated and hopped bands for 300 cycles. The latency and the sampling phase of the restart are now fitted from the transistor chain: 10 edges at tt, with the count changing where the restart falls between 0.43 and 0.93 of a divider cycle.

Free-running divider after a code change
   Stepping the tank code inside one transient left codes 2, 4 and 6 still settling 8 ns after the change (1.069 GHz against 0.974 GHz settled for code 4), because the tank units switch slowly on. Eight dividers in one transient settled from their operating points but cost 72 s, because every divider's edges set the time step. The free-running run now steps the code between transients with ``alter``, each from its own operating point, in 22 s at tt.

Divider sweep too slow to run
   A sweep of the input from 2.7 to 3.3 GHz over 120 ns with eight dividers cost 6 s of CPU a nanosecond and was stopped. Adler's equation also puts the lock edge of such a sweep some 20 MHz past its place at 5 MHz a nanosecond, by estimate. The lock range is fitted instead on the code nearest 1.0 GHz from five 20 ns segments of fixed input frequency, 36 MHz apart about three times its free-running frequency, and the other codes are scaled from it.

Lock fit from three locked phases
   Adler's equation through the locked phase at three input frequencies put the tt lock window at 972 MHz plus or minus 60 MHz, while a run 20 MHz above the free-running frequency slipped, because the new divider's phase does not follow the sine of Adler's equation near its edges. At slow the divider did not hold lock even at its own free-running frequency for 20 ns. The window is now the longest run of segments that hold still, with each edge halfway to the first segment that slips.

Operating point of the held chain
   With the chain in the dividers' fitting deck the operating point failed gmin and source stepping and then spent 180 s in its fallback, because the dynamic nodes of the held TSPC stages float. A 1 Gohm shunt on every node (``rshunt``) with gmin at 1e-10 lets it converge in a few seconds.

Monitor window cleared by the relock
   With the DCO moved 1 % in lock, the TDC saturates within a few cycles, loss of lock follows 16 cycles later and the sequencer returns to the band search, whose restart clears the monitor window in progress. No monitor flag appeared within 15 us, so model.monitor_detect_us read the 15 us bound at tt. The logic was mended (Calibration logic, monitor window lost at a loss of lock).

Odd sequence length in the noise budget
   The budget refused a locked sequence of 5351 cycles, because the spectrum of an odd count ends just below 50 MHz. The bench passes an even count.

Stop on the lock flag
   The cold start ends on the lock flag through ``stop when``, which ngspice reports as an interrupted simulation, and the last trace line is printed before the flag. The bench accepts the interruption only when the stop condition was met, and takes the last line's reference edge as the lock time. A reference that starts high also gives the logic a rising edge at time zero with a trace line of its own, which the bench drops so that trace line k belongs to reference edge k.

Jitter budget
-------------

Transient of the DCO too slow with the whole ILFD as load
   With the ILFD, its own bias and the tap behind the DCO buffer, the kick run cost about 20 ms of CPU a time point at 200 points a cycle, so 20 ns took 243 s. The buffer is now loaded by the ILFD's two injection switches and the tap's input stage alone, since the tank's sensitivity does not see past the buffer. The transient costs 12 to 15 ms a point.

Start-up kick of 0.45 V stalled the transient
   The tank was started 0.45 V apart about its common mode, as if that were its swing. The operating point under ``.ic`` then drives about 0.44 A through the coil, which holds a hundred times the energy of a full swing, and ngspice took 9 minutes for the first 17 ps. The kick is 0.045 V, as in the dco bench, because the coil's current at that point already holds about a full swing's energy.

Alterparam and reset parse the deck again
   Each ``alterparam`` needs a ``reset``, which parses the deck and the kit again for about 15 s, so the twelve ``.noise`` points took over 3 minutes. The held voltages and the codes are now set with ``alter`` on their sources, and the twelve points take 15 s.

Noise input without an ac value
   ``.noise`` named vdd as its input source and ngspice aborted the analysis because vdd has no ac value. The noise deck has a source of its own with ``ac 1``, which the budget never reads.

Single-ended kicks could not be read
   Kicks into dco_p alone set off a frequency shift that decays over many cycles (the common-mode path through the tail), so with kicks 2.6 cycles apart the fitted shifts depended on the drift model and the zero kicks read as much as the real ones. The kicks are now differential, from dco_n into dco_p, and settle within about two cycles. The common-mode path is taken through the DCO's pushing instead, read from the start-up drift of the same transient.

Fit floor against kick size
   The fit of the kick shifts has a floor of about 1 mrad whatever the kick, so 25 fC kicks left a zero kick at 30 % of a real one and a 35 % misfit, while the rms sensitivity matched the 50 fC run within 0.4 %. The kicks are 80 fC, about 4 % of the tank's charge swing, and the zero kick reads 0.6 to 2.9 % of a real one at the three corners.

Drift basis on measured crossing times
   The first fit of the kick shifts used a polynomial in the measured crossing time, which fits every crossing exactly and returned shifts near zero. The smooth drift is now a function of the crossing's count.

Kicks of one sign pass for a drift
   With every kick of the same sign, the mean shift of the kicks is a slope of the crossing times and the drift terms took it. The kicks alternate in sign.

DCO bias noise dominates the jitter
   The budget gives 4.67 ps rms at tt, 2.07 ps at slow and 8.41 ps at fast against 2.0 ps (schematic DCO, stand-in locked sequence). 91 % of it at tt, 60 % at slow and 96 % at fast is common-mode noise of the DCO's tail current through a pushing of -30, -20 and -60 MHz/mA. At 10 kHz the largest contributors are the bias generator's own devices (xbias_dco xn1, xp2, xn2a to xn2d, xp1), mirrored up about 390 times into the 3.1 mA tail, then the DCO's local mirror (xmrefn, xmgaten). The tail device itself is minor. The 22 ohm and 30 fF filter on vbp_dco does nothing below 200 GHz. The fix is under DCO bias noise below.

Kick fit at a fine code near the bank's end
   Run by the model bench on its locked codes at tt (band 53, fine code 19) under the sign-off settings, the kick fit read a zero kick of 3.1e-2 rad against a limit of a tenth of a kick's rms (7.6e-2 rad), and the bench stopped. Run directly on the same codes it passed its zero-kick check but misfit the sensitivity by 28 %, against 1.4 % at fine code 32 on the same band, where it also passed under the sign-off settings (1.310 ps). The cause is not found. The model bench takes the DCO's sensitivity and noise on the locked band at fine code 32, 1.6 MHz from the locked frequency.

DCO bias noise
--------------

Bias flicker set the DCO's phase noise
   The jitter budget (``python3 -m measure.noise``, schematic DCO, stand-in locked error sequence) read 4.67, 2.07 and 8.41 ps rms at tt, slow and fast, and 60 to 96 % of it came through the DCO's pushing from the tail current. Per-device ``.noise`` named the bias generator's 1 um by 1 um devices at 10 uA first, then the nmos half of the local mirror. Each is mirrored about 300 times into the 3 mA tail. A low-pass of 4 Mohm (res_xhigh_po) and 10.5 pF of nmos capacitance, about 4 kHz, now sits between the nmos diode of the local mirror and the gate of its output device. The local mirror runs at twice its former current with its nmos at l = 4. The budget reads 1.35, 1.31 and 1.51 ps, and the DCO's phase noise at 1 MHz fell from -85.5 to -106.9 dBc/Hz at tt.

A filter on the tail gate broke the kick run
   The low-pass placed directly on the tail gate (vtg) removed a little more noise, but the kick run at tt then failed on its zero-kick check (3.3e-2 rad against a limit of 7.3e-3). Each kick couples into vtg through the tail's gate-drain capacitance, and behind 4 Mohm the step lasts about 100 us instead of 8 ns, so the frequency keeps the kick's offset for the rest of the run and the fit sees a ramp. At fast the run passed, but the pushing read -77 instead of -60 MHz/mA. The filter was moved to the local mirror's gate, where the tail gate keeps its diode and its fast recovery.

A filter at the mirror's input slowed the bias start-up
   With the low-pass between vbp and the local pmos reference, the start-up bypass hung 10 pF on the bias generator's vbp, which the 10 uA unit charges slowly. At fast the bypass opened before vbp had settled, and the tail current stayed 20 % high, recovering with the filter's 20 us time constant. Inside the mirror the filter node is driven by the local diode and settles in tens of nanoseconds.

Start-up bypass timer
   The filter's time constant is about 40 us against the 2 us that the logic waits before the band search. An nmos switch shorts the resistor until a 0.8 pF timer, charged by about 0.7 uA from vbp, passes an inverter's threshold. The timer starts only when the bias generator runs. It opens the switch 0.90, 1.15 and 0.74 us after the supply starts to rise (tt, slow, fast, 200 ns ramp, tank held at its common mode), 0.2 to 0.5 us after vbp has settled, and the tail current is within 1 % of its final value after 0.58, 0.80 and 0.57 us. The timer is not discharged on a short supply dip, so a dip that leaves it charged skips the bypass and the tail recovers with the filter's time constant.

DCO, TDC and spur benches
-------------------------

Coarse units switched off drag the DCO frequency
   After a coarse code change that switches units off, the DCO frequency creeps up for about 10 ns, because the plates of those units are pulled up through 150 kohm of poly each, and a slower tail of a few hundred kHz follows any large change. At tt the step from band 64 to 63 (64 units off) was still 1 MHz low 10 ns after the change and 0.1 MHz low after 14 ns, and one unit switched off left about 120 kHz after 5 ns. Units switched on settle within about 5 ns. A dco bench that cut the settling of every band from 10 to 6 ns moved its fitted bands by up to 1 MHz, so the bench keeps 10 ns.

Fine range taken far from a measured band
   A band fit from eight codes near the middle of the window, with the fine range measured on a band 14 codes from the nearest code measured with the fine bank low, read a fine step of 115.6 kHz and an overlap of 29.4 % at tt. A direct run of bands 39 and 40 with 20 ns of settling gave 135 kHz a unit and 49.9 %. The fine range rested on a frequency that the fit extrapolated, and the variant was dropped.

Band fit from chains of codes misses at slow
   A dco bench that visited the band codes in chains that only switch units on (a base code, then one more bit at each step) ran 0.65 of the pair bench's simulated time and matched the direct run of bands 39 and 40 at tt within 50 kHz. At slow it read band 16 about 0.6 MHz low, because the weight of bit 4 was taken between codes 15 and 31 and applied from code 0, and gave 29.3 % at the 15 to 16 carry against 34.5 % from a direct run of bands 15 and 16. The bench keeps a measured pair across every carry.

Sign tap of the wrong sense stopped the tdc bench
   The threshold of each tap was found by a split that assumed the tap rises with the time difference, so a tap that falls (for example the sign flop with its data and clock swapped) ended the bench with "a tap never changes" instead of a figure. A tap that falls is now split as falling, counted as not monotonic, and its saturated points count as wrong signs.

Spur survey ran past the end of its record
   The spur bench measures the carrier on one band before it picks the band nearest 3.0 GHz, and read the carrier up to the instant at which the run paused, where no crossing follows. It now stops half a nanosecond short of the pause.

Tap and chain decks lacked the split leaves
   bench/blocks_tap.sp and bench/blocks_chain.sp still included only the levels from before tap_input, chain_sync and tspc_div2_flop were split into leaf files, so both stopped with an unknown subcircuit at every corner. Both decks now include the leaves.

Bands read low after units switch off
   After coarse units switch off, the frequency reads low and creeps up for 10 to 15 ns, because the plates of those units are pulled up through the poly (3.7 MHz low 4.5 ns after 63 units switched off at the 63-to-64 carry, decaying with about 3 ns). A uniform 10 ns wait before each band cost most of the 25 CPU minutes of the dco bench and still left the band after a large carry 0.1 to 0.4 MHz low. The bench now measures the bands in two chains that only add bits, so units switch off only once, at the highest carry in the window, and waits there for the drag of the units switched off to fall under 250 kHz. Elsewhere it waits 3 ns.

Jump to the first band rang into the fine range
   The jump from the top end to the first band (350 MHz at fast) still left 5 MHz 3.5 ns after the switch, and the fine range of that band, measured there, read 205 kHz a unit instead of about 135. The first band after the top end waits 8 ns.

Tap runt and the order of the ends
   The runt pulse that the tap counted right after every coarse bit switched at once comes with the swing dip at the bottom end. The bench starts at the bottom end from the operating point and then jumps to the top end, where the differential swing rises from 1.13 to 1.48 V and the tap divides cleanly from the first edge (tt, and no miscount at fast and the four crossings). Each end is held for one whole tap period of either sense.

Fine step read low with a uniform wait
   The earlier bench measured the fine end of a band 12 ns after switching on all 64 fine units, whose gates settle with a similar drag, and read 130.1 kHz at tt. Two bands held for 20 ns give 129.6 kHz at 3.023 GHz, which is 135.1 kHz at the highest judged band when scaled with f cubed. The chained bench reads 136.6 kHz.

Short cycle left no time to read
   At a 2.5 ns cycle a held point with the feedback edge 400 ps early, right after a short cycle 120 ps late, left the short cycle's outputs less than the 2 ns that the bench waits before reading them. The held points start on the late side.

Step ceiling against ngspice's own step control
   The fine sweep at a 20 ps ceiling with trtol=1 took 183 CPU seconds against 294 at the 7 ps ceiling and moved the tt thresholds by up to 1.8 ps, about one sweep point. It was not checked at fast, where a 10 ps ceiling once moved thresholds by 4.6 ps, so the bench keeps the 7 ps ceiling.

Late outputs at slow
   At slow the tdc bench counts outputs that still change more than 2 ns after the later edge: 3 with the 2.5 ns cycle and 2 with the former 3 ns cycle, with thresholds within 0.02 ps of each other (step_max 9.61 and 9.62 ps). The count is printed and judged by no row, and it stays open.

ILFD feedback amplifier and range
---------------------------------

Lock range narrow at fast
   The first core locked only 2.965 to 3.005 GHz at fast, a third of its width at tt. Its lvt injection switches loaded the tank at fast: locked at 3.0 GHz on code 6, the tank swung 0.56 V differential at fast against 1.16 V at tt at about the same supply current (1.85 and 2.14 mA), and the lock range scales with the swing. The likely mechanism is conduction of both switches at once around the crossings of the buffer phases, which joins the tank nodes through the T-network node; it was not isolated in a run of its own. Standard-threshold switches of the same width restored 1.13 V at fast, and three codes (4 to 6) then divided 3.0 GHz there. Width trades the corners against each other: 48 um lost 2.94 GHz at tt, 80 um lost 2.93 GHz at fast, so the switches are 64 um. With them fast locks from 2.925 GHz to beyond 3.12 GHz on code 5.

Feedback amplifier narrowed the range
   A push-push pair on the tank nodes into a 2 GHz load on ind_05_125, linked to the T-network node, was put back beside the common-source tank. In its first version (lvt switches) it raised the second harmonic at the T-network node from 0.031 to 0.075 V at tt, against the same netlist with its input cut. On the final netlist at tt and code 3, the range with the amplifier working (2.940 to 3.060 GHz) is narrower than with its input cut in a copy of the netlist (2.9175 to 3.060 GHz), which is the opposite of the reference paper's Section III. In earlier trials three times the amplifier current with a larger link, and the load retuned either side of 2 GHz, changed the beat at 3.08 GHz, just above the range, by at most 12 % and never locked it. The likely cause is the phase of the self-injected harmonic against the one that the common-source tank already puts on the T-network node, whose link the amplifier's link also loads. Not fixed, because it was measured after the netlist was frozen for the round.

Narrow range at slow
   At slow only code 1 divides 3.0 GHz, from 3.000 to 3.0375 GHz, about half of the first core's 75 MHz. The second harmonic at the T-network node is 0.013 to 0.016 V at slow against 0.06 to 0.09 V at tt, because the large swing (1.2 to 1.3 V differential) switches the pair hard, so its common-source current carries little second harmonic. The standard-threshold switches are also weaker there than the lvt ones were. Twice the amplifier current, 0.8 of the core current and wider switches (80 um) changed the 13 MHz beat at 2.97 GHz by -3.3 to +2.1 MHz, and none locked it. Not fixed.

No code at slow and cold
   At the slow-cold crossing (ss, 1.71 V, -40 C) no code divides 3.0 GHz. Codes 1 and 2 run at 1.0094 and 0.9817 GHz under injection, and 3.0 GHz falls between their lock ranges. Not fixed.

Resistor reference widened the tail's spread
   140 of the tail's 200 units were moved from the shared bias to a resistor reference of the divider's own (res_high_po into a diode), to hold the core current against the beta multiplier's 0.53 to 1.93 times typical. The operating point of the tail with its drain at 0.3 V shows that the shared bias as it now stands already holds 0.86 to 1.07 of typical at tt, slow, fast and both crossings, while the mix gives 0.84 to 1.18. The reference also runs 34 uA and the tail 3.07 mA at tt, against the 21 uA and 2.1 mA that the netlist's comments give. Not fixed, because it was found after the netlist was frozen for the round. All 200 units on the shared bias are the better choice on these figures.

Stand-in drive
   The stand-in in front of the DCO buffer swung 0.45 V a side at every corner. The bench now runs the transistor DCO at the corner first (a mid band, then the band nearest 3.0 GHz estimated from it) and drives the buffer with half of its differential peak swing a side, behind 200 ohm. A start of 0.3 V either side of 0.7 V stopped ngspice with a time step too small at fast, so the tank starts 0.05 V either side, and it settles within 6 ns.

ILFD bench over its time limit at fast
   At fast the range reached past 3.12 GHz, the edge search kept stepping out towards its 15 % reach, and signoff stopped the bench at its 20 minutes. The search now stops 4 % out, the architecture's aim, and prints the last locking frequency as a bound.

ILFD bench over its CPU time
   The bench took 10.5 to 12.1 CPU minutes a corner against the 5 that the architecture gives it. Every run was an ngspice process of its own, which parsed the kit again (about 5 s of a 35 s run), every divider run lasted 42 ns, and the two DCO runs lasted 10 ns at a 5 ps step. The edge search stepped 60 MHz out from 3.0 GHz and then halved down to 7.5 MHz, so it took 4 to 5 runs a side at tt although both edges lay on the limits. Each deck now runs in one ngspice session in pipe mode, with the sources changed by ``alter`` and a fresh operating point for every run. A divider run is 32.5 ns, judged over 12 ns after 20 ns of settling at the same 0.6 MHz beat limit, and the DCO runs are 7 ns at 8 ps. The edge search tries the row limit first and then doubles outward from 15 MHz up to the architecture's 4 %, so the row verdict never rests on the resolution. On the present netlist the bench took 197, 295 and 408 CPU seconds at tt, slow and fast (295 s at tt under ``signoff sim``, on a busier machine). It gives the same code and edges as before at tt (3, 2.940 and 3.060 GHz), and at slow the high edge reads 3.045 GHz against 3.0375 GHz. That 3.045 GHz run is marginal in both benches. It reads 0.97 of the beat limit in the new bench, and 1.07 over the same 12 ns window and 1.31 over 20 ns in a run of the old bench on the same netlist. At fast the low edge reads 2.910 GHz against 2.925 GHz in the last CI run, and the old bench on the same netlist also locks at 2.910 GHz (0.12 of the limit), so that move does not come from the bench. These slow and fast trials ran with headers built by hand from the kit's corner files. The clean-clone run under signoff's own headers read 3.000 to 3.030 GHz at slow and from 2.925 GHz at fast, and the difference between the headers was not traced. Fast still takes more than 5 minutes, because its range is wide and the search follows it out to 4 % on both sides (13 divider runs).

Shorter settling failed slow locks
   Before the runs were shortened, the stored runs of the last tt run and of the first slow run of attempt 4 were judged again over shorter spans. Every pass and fail kept its verdict with 20 ns of settling and a 12 ns window. With 16 ns of settling, code 1 at 3.0 GHz at slow, which locks after 14.6 ns, read a 0.64 MHz beat and failed, so the settling stays at 20 ns. A beat just outside the edge shows less over a shorter window (3.045 GHz at slow in that run read 1.41 times the limit over 12 ns and 1.79 over 20 ns).

Slow range, attempt 4: whole tail on the shared bias
   All 200 tail units were put on the shared bias, with the resistor reference kept for the feedback amplifier alone. At slow code 1 locked from 3.000 to 3.0375 GHz, as before (old bench). At tt code 3 locked only from 2.955 to 3.045 GHz against 2.940 to 3.060, and the divider drew 5.54 mW against 6.39 mW, so the shared units alone carry less current at tt than the mix. At fast code 5 locked from 2.940 to 3.105 GHz against 2.925 to past 3.12 (old bench). Not kept.

Slow range, attempt 4: stronger injection drive
   The driver of each DCO buffer phase was doubled (nfet w=24, pfet w=48), which sharpens the gate edges of the 64 um injection switches, and the range widened at every corner. At tt code 3 locked from 2.9325 GHz (2.940 before) to 3.060 GHz, at fast code 5 from 2.9025 to 3.136 GHz, both on the 7.5 MHz search, and at slow 3.045 GHz locked with a beat of 0.12 of the limit against 0.97 without the change. On the bench's 15 MHz grid all three corners read the same as without the change (2.940 to 3.060, 3.000 to 3.045 and 2.910 to past 3.120 GHz). The buffer drew 4.13 mW at tt against 3.39 mW and the architecture's 4 mW. Not kept. The slow range still misses both limits, because code 1 covers only about 1.5 % there while the tank codes are 2.5 to 3 % apart, and drive strength alone does not close that gap.

Self-injection on the reference paper's path gave no range
   The push-push pair was removed. The T-network node now drives the gate of the feedback amplifier (xfeed), whose load on ind_05_125 is the supply of the pair's PMOS sources, as in the reference paper's Fig. 8, and the common-source tank's link into the T-network node goes to ground instead. On the one-coil core (commit 6f76921, schematic) ``signoff sim signoff/fourclk.toml ilfd`` read code 3 from 2.955 to 3.060 GHz at tt, code 1 from 2.985 to 3.030 GHz at slow and code 5 from 2.955 to past 3.120 GHz at fast. With the amplifier's input cut (``make ilfd-cut``, whose headers come from measure/crossings.py) it read 2.955 to 3.075 GHz at tt, 2.985 to 3.030 GHz at slow, and code 6 from 2.910 to 3.090 GHz at fast. On the two-coil core (commit 294c9d9) tt read 2.895 to past 3.120 GHz both with the amplifier and with its input cut, and on the three-coil core (commit 80e537b) tt and slow read the same edges either way. So the path as built adds nothing that the bench's 15 MHz grid can see. Its second harmonic at the supply node stayed at 0.01 to 0.13 V in scratch runs at 3.0 GHz, whether the input was cut or not, because the pair's sources load that node and most of its 2 GHz voltage is the pair's own current. The amplifier also runs starved. Its tail sits at 0.09 V at tt in the operating point with the gate at the T-network node's 0.75 V, so it draws about 0.2 mA against the 0.8 mA that 24 times the reference would give. Not fixed. A larger share of the range would need the gate biased apart from the T-network node's level (a coupling capacitor and a bias resistor) and more current.

Tail in triode, so the core current follows the devices
   The operating point of the one-coil core puts the tail's drain at 0.105 V at tt, 0.114 V at slow, 0.131 V at fast, 0.016 V at slow-cold and 0.219 V at fast-hot, so the 200-unit tail is a resistor and the pair's own devices set the current. In scratch runs of the two-coil core locked at 3.0 GHz the divider drew 2.7 mA at tt, 1.8 to 1.9 mA at slow, 1.5 mA at slow-cold and 4.0 mA at fast. A 1.3 and a 1.6 times wider tail on one coil raised the current at slow only from 2.07 to 2.22 and 2.33 mA. Twice the pair (nfet 64 um, pfet 120 um) on two coils gave 2.15 mA at slow, and its code ranges there were no wider (about 135 to 150 MHz). On three coils at slow-cold the divider drew 1.3 to 1.6 mA with a tank swing of 1.7 to 1.8 V differential peak, close to what the supply allows, and 1.5 times the pair (T-network cut to 0.7 pF a side to keep the centre) raised that to 1.4 to 1.8 mA with no verdict widened at 2.94, 3.0 and 3.06 GHz. Not fixed. Holding the current flat needs the pair wide enough that its gate drive at slow-cold leaves the tail 0.3 V or more, and the tank capacitance that the wider pair adds has to come out of the T-network.

Slow range, attempt 5: two coils in series
   The tank runs on two ind_05_220 in series (19.8 nH, twice the coil area) with every tank capacitor halved: the fixed capacitor is 0.2 pF, the T-network 1.25 pF a side and a bank unit 0.07 pF. For the same injection switches the tank's impedance doubles. On commit 294c9d9 (schematic, ``signoff sim signoff/fourclk.toml ilfd``) tt locked on code 3 from 2.895 to past 3.120 GHz, fast on code 6 from past 2.880 to 3.105 GHz, and slow on code 0 from 3.000 to past 3.120 GHz. With the amplifier's input cut (``make ilfd-cut``) the same commit read code 3 from 2.895 to past 3.120 GHz at tt, code 0 from 3.000 to past 3.120 GHz at slow, and code 5 from 2.925 to past 3.120 GHz at fast. The bench's search reaches 4 % out, so 2.880 and 3.120 GHz are bounds. At slow codes 0 and 1 both divide 3.0 GHz, and the middle-of-run rule takes code 0. In scratch runs of the bench's deck (headers from measure/crossings.py, stand-in swing 0.615 V a side) code 1 at slow locked at 2.910, 2.940, 3.000, 3.030 and 3.045 GHz and not at 2.880 or 3.060 GHz, so its range is 135 to 180 MHz wide. Neither slow code holds both 2.94 and 3.06 GHz. The divider drew 4.69 mW at tt, 3.20 mW at slow and 7.21 mW at fast, and the DCO buffer 3.41, 2.87 and 3.88 mW. In the same scratch runs wider injection switches (80 and 96 um) changed no verdict on slow code 1 (2.910 GHz locked, 3.060 GHz did not), and fast code 5 then failed at 2.910 GHz and locked at 3.090 GHz. In the crossings on the same commit (``python3 -m measure.crossings --bench ilfd --bench duty``, schematic) slow-cold locked on code 1 from 2.940 to 3.015 GHz, fast-hot on code 5 from 2.895 to 3.060 GHz, tt with passives high on code 1 from 2.910 to past 3.120 GHz and with passives low on code 5 from 2.895 to past 3.120 GHz, and duty read 50.25, 49.77, 50.33 and 50.35 %. Not kept, because slow and slow-cold still missed.

   By the reference paper's Eq. 12 the range is about omega_0/(2 Q_L) times i_inj/i_osc. The loaded Q and the oscillation current come from the runs at 3.0 GHz. At slow the two-coil tank swings 1.5 V differential peak on about 1.75 mA of core current, whose fundamental is about 4/pi times that, 2.2 mA. So the tank's loaded resistance is about 680 ohm, and against omega_0 L of 125 ohm Q_L is about 5.5 (the coils alone give 15). A width of 135 to 180 MHz of input is a half width of 2.25 to 3.0 % of the output, so i_inj is about 2 Q_L times that times i_osc, 0.55 to 0.73 mA, or 0.25 to 0.33 of i_osc. The one-coil core gave Q_L of about 8.9 (1.33 V on 2.4 mA against 62 ohm) and i_inj of about 0.32 mA at slow for its 45 MHz. The row needs 195 to 210 MHz at slow, a half width of 3.25 to 3.5 %, so i_inj must reach about 0.36 to 0.39 of i_osc at Q_L 5.5, 1.1 to 1.6 times what the two-coil core gives. The switches at slow see gates of 0.06 to 1.59 V, and their width moved the range without widening it, so the remaining levers were a flat core current held at the tt figure (R17) and a third coil. From one coil to two the range grew three- to fourfold, from about twice the injection current and a Q_L 1.6 times lower at a similar tank resistance, so a third coil was tried next.

Slow range, attempt 6: three coils in series
   The tank runs on three ind_05_220 in series (29.8 nH, three times the coil area of one), with the fixed capacitor cut to 8 fF, the T-network to 0.85 pF a side and a bank unit to 0.047 pF, the same share of the tank as before. On commit 80e537b (schematic, ``signoff sim signoff/fourclk.toml ilfd``) tt locked on code 4 from past 2.880 to past 3.120 GHz, slow on code 2 from past 2.880 to 3.075 GHz and fast on code 6 from past 2.880 to past 3.120 GHz, so every corner meets both ilfd rows and slow holds at least 195 MHz. Codes 3 to 6 divide 3.0 GHz at tt, 1 to 3 at slow and 5 to 7 at fast. The divider drew 4.49, 2.88 and 6.94 mW and the DCO buffer 3.41, 2.87 and 3.89 mW. With the amplifier's input cut (``make ilfd-cut``) it read code 4 from past 2.880 to past 3.120 GHz at tt, code 2 from past 2.880 to 3.075 GHz at slow and code 5 from 2.910 to past 3.120 GHz at fast.

   By Eq. 12 the three-coil tank at slow swings about 1.59 V differential peak on about 1.6 mA of core current (scratch runs at 3.0 GHz), an oscillation current near 2.05 mA and a loaded resistance near 775 ohm, which against omega_0 L of 187 ohm gives Q_L of about 4.1. At least 195 MHz of input is a half width of 3.25 % at the output or more, so i_inj is at least about 0.55 mA, 0.27 of i_osc. The widening again comes mostly from the lower Q_L at about the same tank resistance. Note that the lower edge at slow and both edges at tt and fast are the bench's 4 % bound.

Slow-cold short of the window plus a step
   In the crossings on commit 80e537b (``python3 -m measure.crossings --bench ilfd --bench duty``, schematic) fast-hot locked on code 5 from 2.925 to past 3.120 GHz, tt with passives high on code 2 from 2.895 to past 3.120 GHz and with passives low on code 6 from 2.895 to past 3.120 GHz, and duty read 50.25 % at slow-cold, 49.76 % at fast-hot, 50.31 % with passives high and 50.32 % with passives low. At slow-cold codes 1 and 2 divide 3.0 GHz, the middle-of-run rule takes code 1, and code 1 locks only from 3.000 to past 3.120 GHz, so ilfd_low fails there. The same bench held on code 2 (``--arguments '--code 2'``) locks from 2.910 to 3.060 GHz, which holds the window but is only 150 MHz wide against the 195 to 210 MHz that the window and a code step need. The core current is lowest at slow-cold (about 1.5 mA on the two-coil core), because the tail is in triode and the pair sets the current. Not fixed. A flat core current is the lever left (Tail in triode, so the core current follows the devices), and the calibration's rule that rechecks a code at 2.94 and 3.06 GHz would take code 2 here.

Slow range, attempt 7: self-injection through a coupling capacitor
   The feedback amplifier's gate was fed from the T-network node through a 0.51 pF MIM capacitor (w=l=16) and biased through a high_po resistor (l=100) from a high_po divider of its own (l=16 over l=56), which put the gate at 1.39 V and the amplifier's tail at 0.56 V at tt in the operating point (0.44 V at slow-cold), out of triode. The cut for the record without self-injection grounds the capacitor's plate on the T-network node, so the amplifier keeps its bias. Scratch runs used the bench's deck through measure/ilfd.py with headers from measure/crossings.py and a stand-in swing of 0.63 V a side at tt, 0.615 V at slow and 0.6 V at slow-cold. The 2 GHz amplitudes below are the peak of the 2.0 GHz component from 20 to 32 ns, schematic throughout.

   With a 48 um amplifier on 72 times the reference (commit bd19707) the path works. At tt, code 4 and 3.0 GHz, the 2 GHz amplitude at the supply node amp was 0.125 V against 0.021 V with the cut, and at the T-network node 0.141 V against 0.136 V. The divider drew 5.18 mA (9.3 mW). At slow ``signoff sim signoff/fourclk.toml ilfd --corner slow`` found codes 1 and 2 dividing 3.0 GHz, neither held 2.94 and 3.06 GHz, and code 1 locked from 2.955 to 3.090 GHz (6.55 mW, 292 CPU seconds), so ilfd_low failed. At slow-cold code 2 locked at 2.910 GHz and not at 2.895 or 3.060 GHz, and its free-running output sat near 985 MHz (scratch netlist of the same devices without the 4 fF wire load on feedgate).

   With the amplifier back to 16 um on 24 times the reference (commit eee40fa) the supply node's 2 GHz amplitude was 0.044 V against 0.026 V cut at tt (code 4, 3.0 GHz) and the divider drew 3.27 mA. The bench at tt calibrated on code 4 from past 2.880 to past 3.120 GHz both with the path (``signoff sim``, 5.79 mW, 227 CPU seconds) and with the cut (``make ilfd-cut CORNER=tt``, 5.86 mW, 293 CPU seconds). At slow ``signoff sim`` again found only codes 1 and 2 at 3.0 GHz, neither held both window edges, and code 1 locked from 2.955 to past 3.120 GHz (4.16 mW, 309 CPU seconds), so ilfd_low failed. The same commit with the cut (``make ilfd-cut CORNER=slow``) calibrated on code 2 from past 2.880 to 3.075 GHz (4.07 mW, 219 CPU seconds), exactly as the first-round netlist does on the same bench (code 2 from past 2.880 to 3.075 GHz, 2.88 mW, 230 CPU seconds, ``signoff sim`` on commit ce7b1ea). At slow-cold code 2 locked at 2.910 GHz either way, and at 3.060 GHz it locked with the cut (beat 0.015 of the limit) and not with the path (15.9 times the limit). In place of the 0.8 pF load capacitor, 0.2, 0.4, 1.2 and 1.6 pF left 3.060 GHz unlocked at slow-cold (47, 41, 12.6 and 1.35 times the limit). The nearest miss came with the load furthest below 2 GHz, where the supply node's 2 GHz amplitude fell to 0.016 V and the path did least.

   So once the amplifier carries its current, the path narrows the range at slow and slow-cold instead of widening it. The amplified second harmonic at the supply works against the one at the T-network node (with the 16 um amplifier at slow, code 2 and 3.0 GHz, 0.077 V there with the path against 0.089 V cut), and the larger amplifier also pulls the tank down. Not kept. The netlist stays at its first-round devices.

Slow range, attempt 8: tail scaled down to set the core current
   The tail was cut from 200 to 100 units in the same split (30 on the shared bias, 70 on the divider's resistor reference), so that it sets the current instead of acting as a resistor. Scratch runs as in attempt 7, each corner on its slow-range code at 3.0 GHz (4 at tt, 2 at slow and slow-cold, 6 at fast, 5 at fast-hot, fast and fast-hot with a stand-in swing of 0.595 and 0.6 V), gave the following whole-divider supply currents and mean tail drain voltages.

   ==========  ====================  ====================
   corner      first round           100-unit tail
   ==========  ====================  ====================
   tt          2.56 mA, 0.166 V      1.91 mA, 0.319 V
   slow        1.70 mA, 0.144 V      1.33 mA, 0.259 V
   fast        3.85 mA, 0.191 V      2.76 mA, 0.404 V
   slow-cold   1.34 mA, 0.073 V      1.10 mA, 0.141 V
   fast-hot    2.58 mA, 0.195 V      2.02 mA, 0.357 V
   ==========  ====================  ====================

   The spread over the corners fell only from 0.52 to 1.51 of tt to 0.58 to 1.45, at a quarter less current at tt. At slow-cold the tail still sits in triode, because the pair's own gate drive there is what limits the current, and the tail on the resistor reference alone (60 units, every corner on code 4, so slow-cold and fast ran unlocked) gave 0.95 mA at slow-cold and 2.37 mA at fast against 1.57 mA at tt. Not kept, because the range followed the current at slow and the change lowers it everywhere. A flat current at the tt figure still needs a pair that passes it at slow-cold (Tail in triode, so the core current follows the devices).

Bench kept a code that the logic refuses
   The ilfd bench rechecked its calibrated code at exactly 2.94 and 3.06 GHz, while the logic's recheck moves the DCO by whole bands and lands up to 6.10 MHz below and 5.64 MHz above the window. A code dividing only 2.937 to 3.063 GHz passed the bench and would be refused by the logic. The bench now rechecks at 2.934 and 3.066 GHz, and tests/test_ilfd.py holds both a code of 2.937 to 3.063 GHz, which is refused, and one of 2.933 to 3.067 GHz, which is kept. The window row still counts 2.94 to 3.06 GHz.

Amplifier cut not found in the extracted core
   The first run of make ilfd-cut on the extracted core failed in the run with the path cut, because the cut looked for the schematic's device name (XMfeed), and Magic writes the amplifier as four numbered fingers with drain and source in either order. The cut now also takes the numbered devices whose gate is on the T-network node and whose channel joins amp and feedsource, and ties each gate to feedsource. A pytest case holds an excerpt of the extracted netlist.

Lock time refused a whole record
   The first make ilfd-cut at fast-hot failed in the run with the path cut on code 5 at 3.0 GHz with "input edges do not cover the window", although the record ran its full length. The lock time takes its window from the first input edge to the last, and the first edge plus that span rounded a femtosecond past the last edge. The window check now allows 1 fs, and a pytest case holds a window that ends 0.1 fs past the last edge.

ILFD self-injection and headroom
--------------------------------

The attempts below are schematic runs of the ilfd bench on a fixed code with bisected edges (``--code N --resolution-mhz 2 --reach-percent 8``, so 2.760 and 3.240 GHz are the search's bounds), each with the path working and with its input cut (``--feedback off``). Candidate netlists were edits of the schematic netlist of commit c41a724 run through measure/ilfd.py with the headers of measure/crossings.py, and the kept one was then drawn in the schematic. The codes of the extracted core (4 at tt, 2 at slow-cold) do not divide 3.0 GHz on the schematic, which calibrates two codes higher, so tt ran on code 6 and slow-cold on code 4.

Reference: the common-source amplifier of commit c41a724
   With ``python3 -m measure.crossings --bench ilfd`` on that commit the core read 2.8900 to 3.1620 GHz (272.0 MHz) at tt with the amplifier working and 2.8820 to 3.1877 GHz (305.7 MHz) with its gate cut, and 2.9040 to 3.0600 GHz (156.0 MHz) at slow-cold either way. Its stage inverts, so the amplified second harmonic works against the one the pair already puts on amp, and at slow-cold its gate at the T-network node's DC left it without current. Its load with the pair attached peaked at 1.78 to 1.58 GHz over the codes in an AC probe at the operating point (scratch deck, current into amp).

Attempt 1: common-gate stage at the T-network node's second harmonic
   The T-network node was coupled through a 1.0 pF MIM capacitor (Cfeedcouple, 22 um) into the source node feedin of a common-gate lvt nfet of 16 um, whose drain drives amp and whose sink is the 48/1 device on the local reference. The gate sat at 0.90 V on a high_po divider (l=22 over l=22), with Cfeeddecap moved onto it, and the load capacitor went from 0.8 to 0.23 pF. The cut moves the coupling capacitor's top plate onto feedin. At tt the range was 2.7971 to 3.2113 GHz (414.2 MHz) working against 2.8580 to 3.2164 GHz (358.4 MHz) cut, at slow-cold 2.8820 to 3.0450 GHz (163.0 MHz) against 2.8980 to 3.0581 GHz (160.1 MHz), 5.26 mW at tt. The sign was now right, but the operating point put feedin at 0.165 V at tt and 0.085 V at slow-cold, so the sink was in triode and the stage drew only 0.60 and 0.38 mA.

Attempt 2: no load capacitor
   Attempt 1 without the 0.23 pF load capacitor, so the AC peak at tt code 6 rose from 1.78 to 1.89 GHz. It read 2.7954 to 3.1944 GHz (399.0 MHz) at tt and 2.8780 to 3.0356 GHz (157.6 MHz) at slow-cold, both narrower. Not kept.

Attempt 3: twice the stage, gate at 0.90 V
   Attempt 1 with a 32 um device on a 96/1 sink. It read 2.7887 to 3.2164 GHz (427.7 MHz, 6.40 mW) at tt and 2.8780 to 3.0525 GHz (174.5 MHz) at slow-cold. More current widened slow-cold, but the sink was still in triode.

Attempt 4: gate raised to 1.18 V
   Attempt 1 with the divider at l=11 over l=22, which puts the gate at 1.18 V at tt and 1.12 V at slow-cold and feedin at 0.375 and 0.265 V, so the sink saturates (0.85 and 0.72 mA). Slow-cold read 2.8660 to 3.0640 GHz (198.0 MHz, 3.51 mW).

Attempt 5: 32 um on 48 times the reference
   Attempt 4 with a 32 um device on a 96/1 sink (1.70 mA at tt). Slow-cold read 2.8560 to 3.0720 GHz (216.0 MHz) against 2.8980 to 3.0581 GHz (160.1 MHz) cut, and tt 2.7600 to 3.2400 GHz (both bounds, 7.28 mW).

Attempt 6: 48 um on 72 times the reference
   A 48 um device on a 144/1 sink (2.55 mA at tt in the operating point). Slow-cold read 2.8540 to 3.0820 GHz (228.0 MHz) against 2.8980 to 3.0562 GHz (158.2 MHz) cut, and tt both bounds at 8.84 mW.

Attempt 7: 1.8 pF coupling
   Attempt 6 with a 30 um coupling capacitor. Slow-cold read 2.8380 to 3.0720 GHz (234.0 MHz) against the same 158.2 MHz cut, and tt both bounds at 8.82 mW.

Attempt 8: load capacitor swept at 1.8 pF coupling
   Without the load capacitor (AC peak 2.18 GHz at tt code 4) slow-cold read 2.8520 to 3.0525 GHz (200.5 MHz), with 0.46 pF (15 um) 2.8600 to 3.0820 GHz (222.0 MHz), and with 0.32 pF (12.5 um) 2.8380 to 3.0960 GHz (258.0 MHz) against 2.9020 to 3.0581 GHz (156.1 MHz) cut, at 8.80 mW at tt. The widest range came with the load below 2 GHz in the AC probe.

Attempt 9: 3.3 pF coupling
   Attempt 7 with a 40 um coupling capacitor read 2.8220 to 3.0640 GHz (242.0 MHz) at slow-cold against the same 158.2 MHz cut. Each larger coupling capacitor moved the low edge down more than the high edge, likely because the stage's input loads the T-network node and pulls the tank.

Attempt 10: 3.3 pF coupling and 0.32 pF load
   The combination of attempts 8 and 9, kept in the schematic: Cfeedcouple 3.3 pF (40 um), Mfeed lvt 48 um (nf 12, L 0.15), Mfeedtail 144/1 on the reference, the gate on the l=11 over l=22 divider with Cfeeddecap, and Cfeedfixed 0.32 pF (12.5 um). The stage draws 2.55 mA at tt and 2.17 mA at slow-cold in the operating point. The figures below come from ``python3 -m measure.crossings --bench ilfd`` on this schematic, except the cut at slow-cold, which ran on the identical candidate netlist.

   ==========  ====  ==================================  ==================================  ========
   corner      code  working (GHz, MHz)                  cut (GHz, MHz)                      ilfd mW
   ==========  ====  ==================================  ==================================  ========
   tt          6     2.7600 or less to 3.2400 or more    2.8680 to 3.2096, 341.6             8.77
   tt          4     2.8056 to 3.2400 or more            does not divide 3.0 GHz             8.97
   slow-cold   4     2.8240 to 3.1000, 276.0             2.9020 to 3.0581, 156.1             5.97
   slow        4     2.8260 to 3.1260, 300.0             2.8840 to 3.1160, 232.0             6.09
   fast        4     2.8560 to 3.2400 or more            does not divide 3.0 GHz             12.41
   fast-hot    6     2.9040 to 3.2400 or more            does not divide 3.0 GHz             8.16
   ==========  ====  ==================================  ==================================  ========

   Code 4 at tt and codes 4 and 6 at slow, fast and fast-hot are the bench's own calibration with the path working. With the cut the calibration takes code 7 at fast (2.8760 to 3.2400 GHz or more) and code 7 at fast-hot, where only that code divides 3.0 GHz and it locks from 2.9494 GHz. With the path working, codes 2 to 7 divide 3.0 GHz at fast and 5 to 7 at fast-hot. At slow-cold the calibration takes code 4 with the path working (codes 3 to 5 divide 3.0 GHz) and ends in cal_error with the cut, because neither code 3 nor code 4 then holds both 2.94 and 3.06 GHz. At tt the cut calibrates on code 6, as the common-source amplifier did.

   In the AC probe the load with the pair attached peaks at 2.10 GHz on code 0 to 1.77 GHz on code 7 at tt (1.88 GHz on code 4) and at 2.12 GHz on code 4 at slow-cold, so it is not at 2.0 GHz on every code. That probe is taken at the operating point, not under the oscillation's swing, and the bisected edges put the best load below the probe's 2 GHz. The drawn core still holds the common-source amplifier, so the layout, its LVS and the extracted figures wait for the core to be drawn again.

Output buffer and duty bench
----------------------------

Duty cycle followed the inverters' trip points
   The first buffer set the decision level of each side with a self-biased inverter, so the rise and fall asymmetry of the later inverters and every device's offset went straight to the output. In the dividers' own deck it gave 48.85 % at slow and cold and 51.16 % at fast and hot, and in the duty bench at slow four mismatch samples already reached 51.86 %. Each side now has a duty loop. The output is averaged by an RC and compared with half the supply, and an integrating amplifier moves the decision level of that side's first inverter.

Operating point lost with the duty loops
   With the loops in place the operating point holds the main path at mid-supply, so the feedback branch held the chain's TSPC clock input mid-rail. Gmin and source stepping both failed and ngspice fell back to a transient operating point that ran for minutes. The feedback branch is now AC coupled from yn and self-biased, and a skewed inverter puts fb_out at a rail at rest whatever the main path does. It was first skewed to rest high, as the first buffer did, but in some mismatch samples at slow the chain's flops with their clock high then stopped gmin and source stepping, so fb_out rests low.

Loop mirrors out of headroom
   The first error amplifiers had 4 um by 2 um PMOS mirrors, which need about 1.4 V of gate drive. The mirror node sat at 0.41 V at tt and the input pair was in triode. The mirrors are 8 um by 0.5 um. Mirrors of 1 um length, tried to cut the systematic offset, stopped the operating point of the whole duty deck from converging at slow and were not kept.

Averaging resistor read as duty
   A 5 k averaging resistor drew enough current to hold the driver 50 mV below the high rail and 25 mV above the low one. The loop read this as duty and left the output at 50.84 % at tt. The resistor is 30 k and averages into the amplifier's gate capacitance.

Loop too slow for the bench, then ringing
   With 1 pF integrators the loops took more than 30 ns to settle after the start-up transient. Integrators of 0.08 pF settled faster but rang at slow and cold, down to 17 % duty for a cycle. With 0.2 pF and degenerated pairs the loops settle within about 20 ns at every corner, and the bench measures from 26 to 36 ns.

Residual offset of the average
   The loop equalises the output's average, not its mid-supply crossings. The edges are not mirror images, so the loop leaves the duty 0.1 to 0.5 % above 50 % depending on the corner.

Mismatch across the code search
   Every run of a mismatch sample is the same deck with other parameter values, so ngspice draws the same device values in each and the tank code is found on the devices that are measured. A check deck showed the same seed giving the same draws across separate runs and across alterparam with reset.

Chain include missing in the dividers' deck
   bench/blocks_out_buffer.sp stopped with an unknown subcircuit after the chain gained its retiming flops. The deck includes tspc_div2_flop and chain_sync.

Latch between the phases lost the operating point with mismatch
   The cross-coupled pair between yp and yn, kept from the first buffer, and the two duty loops, which hold both sides at mid-supply in the operating point, left ngspice unable to find the operating point of the duty deck in mismatch samples at slow. Gmin and source stepping failed and the transient operating point ran for many minutes. The pair is removed, since each side's duty loop now sets its own duty, and source stepping converges.

Feedback branch half-clocked the chain in a slow sample
   In slow mismatch sample 22 the self-biased first inverter of the feedback branch rested at 0.92 V, on the threshold of the skewed second inverter, so fq sat at 0.88 V and fb_out at 0.50 V. The chain's flops, clocked half on, stopped gmin and source stepping, and the duty deck's operating point ran into its time-out. A pull-up of three times the bias resistor on the first inverter's input now holds fp 0.2 to 0.3 V below mid-supply at rest, so fq rests at the rail and fb_out at 10 uV in that sample. The second inverter is no longer skewed (its nfet went from 0.42 to 1 um), which raised fb_out's duty at slow from 39.4 to 45.2 % and brought its rising edge from 183 to 115 ps after clk_out_p's. The dummy branch has the same change.

Divider kick stopped the operating point at fast
   The duty deck started the divider with ``.ic`` on its tank nodes (1.3 and 0.5 V). At fast that drove the coil's dc current through the transient's operating point, which then failed gmin and source stepping, and the transient operating point ran past the time-out. The duty loops were not the cause: the deck's plain operating point converged at fast in 2.5 s, and with the output buffer and chain removed the .ic still failed (it failed with as little as 0.18 V across the tank). The deck now has no kick, and the divider starts from the injection.

Short runs caught the divider still pulling in
   Without the kick the divider on code 3 at tt reads 0.994 of a third of the input over 6 to 12 ns and locks only by about 16 ns. In tt mismatch sample 11 the search then took code 2 as the nearest, whose long run beat, and the bench gave no figure. When the long run on the nearest code fails, the nearest other code that was tried now gets a long run before the bench gives up.

Operating point of the analog part at fast
   The loop bench's operating point (bench/loop_op.sp) at fast failed gmin and source stepping with the old output buffer, without it, and with the new one. The held TSPC stages of the chain and the tap have dynamic nodes with no dc path, and the tap's input stage rests at 0.86 V, half clocking the tap's first stage. With ``.options rshunt=1e9`` and the new output buffer the operating point converges by dynamic gmin stepping in 16 to 18 s at fast (17 s at tt, where it took 38 s without the shunt). The shunt moves the DCO's bias nodes by at most 12 mV and leaves the held flops in other, equally valid states.

No tank code at the slow-cold and fast-hot crossings
   At the crossings the duty bench gives no figure at slow-cold (codes 1 and 2 read 1.012 and 0.983 of a third of the input) and at fast-hot (code 4 beats at about 1.014, and code 5 locks for 8 ns and then slips to 0.992 by 28 ns), because 3.0 GHz falls between two tank codes of the divider. The output buffer itself holds its duty there: its own bench, driven at 1 GHz, reads 50.28 % at slow-cold and 49.79 % at fast-hot. The divider's range at the crossings stays open.

Resistor ends swapped in the schematic
   The kit's resistor symbol writes its lower pin first, so the first xschem netlist of the output buffer had the two ends of every res_high_po swapped against spice/out_buffer.spice. netgen reports such a netlist as matching uniquely, because it permutes resistor ends and treats the kit's transistors as black boxes whose sizes it does not compare. Each resistor is now placed turned and mirrored (rotation 2, flip 1), which puts the first end at the top, and the netlist was also compared with the hand-written file device by device, nets in order and every parameter included.

Loop and step benches on the new logic
--------------------------------------

Trace option read by plusargs hung the co-simulation
   With ``initial trace_on = !$test$plusargs("no_loop_trace");`` in the d_cosim wrapper, every deck with the logic stopped at the first time point: ngspice waited on a lock at no CPU after the initial solution and printed no trace line, the logic's own smoke deck included. A private build of the same RTL with ``trace_on`` set to 1 ran normally. The plusargs call must stay out of the code that vlnggen builds.

Feedback count missed an early edge
   The lock judgement counted feedback edges between the first and the last reference edge of its window. In the first settling run with the transistor TDC the loop held its error at about -1 step, so the feedback edge of the first window cycle came 11 ps ahead of its reference edge and fell outside, and the count read 49 against 50 while every cycle had its edge. The window now runs half a reference period after each of its end edges.

Transistor preset search too slow
   A deck of the clock path alone (bias, DCO, its buffer, ILFD, output buffer and tap) ran at about 5 s of CPU a nanosecond, as much as the whole loop, so a band survey and a tank-code sweep in it would have cost 15 minutes, and the DCO and ILFD benches' own searches cost about as much. The preset codes now come from the model fitted at the corner, which the loop and step benches need anyway. The reference after the alignment pause then runs at the feedback frequency that the preset gives in the same run, timed on the tap before the first compared edge, so a preset off by a few fine steps, or the trapezoidal rule's slowing of the simulated DCO, no longer has to be trimmed away with runs of the whole loop.

Transient held at 17 ps
   The clock-path deck started from ``.ic`` values without ``uic`` held its time step near 17 ps and made no progress. Started from its own operating point with the tanks moved apart and ``uic``, as the whole loop is, it ran.

Parameter named after a subcircuit
   A ``.param ilfd`` in the operating-point deck was reported as undefined in every expression that used it, because a subcircuit of that name exists. The preset parameters are named ``preset_coarse``, ``preset_fine`` and ``preset_ilfd``.

Operating point of the analog part
   On the current netlist the operating point of the analog part at its preset codes fails dynamic and true gmin stepping and converges only by source stepping, which costs about 2 minutes of CPU before each transistor run.

DCO still drifting when the reference was set
   In the first step run at tt the reference was set 400 ppm above a thirtieth of the DCO frequency timed on the tap from 13 to 35 ns, but the feedback period then measured 10.0058, 10.0053 and 10.0049 ns against the 10.0083 ns that timing gave: the DCO started from its operating point rises by about 300 ppm over its first 50 ns. The step the loop saw was about 140 ppm, and the error peaked at 8.9 ps instead of near 30 ps. Reset is now released at 41 ns, so that the chain restart falls at 67 ns, and the DCO is timed over 80 of its own cycles from 48 ns, just before the pause.

Gear gains in the ten cycles from lock
   With the logic's default gear gains (kp 4, ki 1/4 for 64 updates) the ten transistor cycles from a 20 ps start at tt went to -17.6 ps by the sixth cycle, an overshoot of almost the whole step, before turning back. The count and the sign of the first correction are right. The step bench writes gear_cycles = 0, so that its thirty cycles see only kp 1.25 and ki 1/8.

Model run could not be aligned with the transistor run
   The phase-domain model started from the transistor run's codes could not be brought to the transistor run's first used error (15 ps at tt): the model's own alignment moves the whole reference, chain restart included, so its first compared difference only takes values inside one ILFD period set by its fitted chain latency, and 15 ps lay outside it (every attempt ended 1000 ps away). The transistor decks move only the reference edges after the restart, at the alignment pause. Until the model run does the same, the loop and step benches stop at the comparison and print no agreement figure.

Ten-cycle count passed a slipping divider
   In the loop bench at tt on the frozen ILFD the fitted model passed ILFD codes 2 and 3, and the middle-of-run rule took code 2. On transistors that code did not divide by 3: the feedback period was about 9.79 ns against a reference of 10.01 ns, the error ran from -120 to -2416 ps over the ten cycles, and the TDC stayed saturated. The check still read ten feedback edges in ten cycles and a correction of the right sign, because a 2 % slip adds only a fifth of an edge over ten cycles. The check now also requires the mean feedback period to be thirty DCO periods within 0.5 %, and the preset takes the passing code whose fitted lock range is most nearly centred on 1.0 GHz (code 3 on the final netlist at tt).

Dividers' fitting run ended before the feedback edge at slow
   The model's fitting deck of the output buffer and chain released the chain's restart a second time at 31 ns and stopped at 41 ns. At slow, with the output buffer's duty loops, the first feedback edge after that release came at 41.1 ns, so the fit stopped with "no feedback edge after the release" and the model and loop benches gave no figure at slow in the clean-clone run. The deck now stops at 46 ns, and the model and loop benches at slow then ran through (lock_time 140 us with cal_error, monitor 5.31 us at the bench's one timing of the error, jitter 1.25 ps, loop locked).

Operating point of the whole loop at fast
   At fast the operating point of the analog part at the preset codes failed gmin and source stepping, and ngspice was still in its transient operating point 50 minutes later, so the loop bench gives no figure there. The duty bench fails the same way at fast. The output buffer's duty loops hold its inverters at mid-supply at DC, which leaves the chain's clock input between the rails. The output buffer was not the only cause, and the fix is under Operating point of the analog part at fast below.

Model run moved the chain restart with the reference
   agree_phase read 54 % at tt. The model's run from the transistor run's state moved the reference's starting phase until its row 1 matched the transistors' row 1, so the chain restart moved with the reference and the model read its first used TDC word at another error than the transistors did (15 against 18 ps in the first loop's tt data). The model now runs once unmoved and once with the reference alone moved by a 5 ns pulse of frequency that starts 1 ns after the restart edge, as bench/loop_whole.sp moves only the reference after its pause. Row 0, the edge whose word the filter skips, then holds exactly the transistors' row 0 error (within 0.5 ps), and rows 1 to 10 are compared.

TDC offset of the model against the loop's TDC
   With the restart fixed, agree_phase still read 53.8 % at tt, 52.3 % at slow and 43.2 % at fast (loop bench, model against schematic). The dividers' fitting run puts the model TDC's sign threshold at +9.6 ps at tt and +9.3 ps at slow, with steps of 6.35 and 7.72 ps. The transistor TDC's own words in the ten cycles bracket its sign threshold between -2.2 and +0.4 ps at tt, between -6.0 and -2.1 ps at slow and between +1.8 and +2.0 ps at fast (fitted +8.3 ps) (at slow 2.5 steps at 12.5 to 20.4 ps, 0.5 at -2.1 ps, -0.5 at -6.0 ps). The model therefore reads 1.5 steps where the transistors read 3.5 at tt, kicks the fine code by 6 units instead of 15, and settles near +9 ps where the transistors pass through -5 ps (tt) and -11 ps (slow). The likely cause is the stop edge. The fitting run drives the TDC's stop input through two bank drivers, a 69 ps edge (20 to 80 %, slow), while in the loop the chain's last TSPC stage drives fb_clk with a 132 ps edge, so the stop arrives at a different point of its crossing. The fine gain agrees within 3 % at tt (127 kHz a unit from the transistor cycles against 123 kHz fitted on band 53).

   With only the offset changed, the model runs on each corner's fit give:

   ====  =============  ===================  ==================  ===========
   run   fitted offset  offset in the         the same with a     offset used
                        transistors' bracket  one-cycle hold
   ====  =============  ===================  ==================  ===========
   tt    53.8 %         11.2 %               12.3 %              -1 ps
   slow  52.3 %         9.5 %                10.5 %              -4.5 ps
   fast  43.2 %         11.8 %               9.5 %               +2 ps
   ====  =============  ===================  ==================  ===========

   The one-cycle hold (a flop on every model TDC word, clocked by the reference) gives the model the transistor TDC's latency, whose word at an edge holds the previous edge's comparison. It moves the figure by 1 to 2 points either way, so the offset is the parameter that is off. Not fixed in the loop bench, because the offset comes from the model bench's fitting run.

Decks ran past the last compared edge
   The ten transistor cycles ran to the pause plus 10 ns plus ten reference periods plus 2 ns, about 15 ns (90 s of CPU at tt) after the last compared edge, and printed a twelfth trace line that no figure used. Both loop decks now stop 2 ns after the last compared reference edge, reckoned from the aligned reference.

Settling run ran on after its lock flag
   The settling run locks at about cycle 78 and ran to cycle 120. It now ends 16 cycles after the lock flag rises, one whole loss-of-lock window, and runs to cycle 120 only when no flag rises. The judgement (flag high at the end, 50 cycles within 1.5 steps with equal counts) is unchanged.

Where the transistor cycles spend their time
   At tt the whole deck takes about 6 s of CPU a nanosecond on an idle machine and 7 s on a loaded one (the time step is set by truncation error near 6.3 ps, 3.6 Newton iterations and about 38 ms a point, so a larger ceiling does not help). Under signoff's own .spiceinit (ng_nomodcheck, ngbehavior=hsa) a deck is parsed in about 5 s and the operating point takes 38 s, so neither is the large part. A deck run outside it pays about 55 s of parsing. Of the 189 ns run, 86.5 ns come before the first compared edge (reset release at 41 ns, restart at 67 ns, first compared edge at 86.5 ns), about 45 % of the transient. The tap in the tt run kept the DCO within about 50 ppm of its timed frequency from 13 ns on, so an earlier reset release looks possible, but it has not been run at slow and fast and is not changed.

Shunt in the loop's operating-point deck
   loop_op.sp failed gmin and source stepping at fast because the held TSPC stages of the chain and the tap have dynamic nodes with no dc path, as the dividers' fitting deck had found. The operating-point deck now has rshunt at 1 Gohm. The transient starts from these voltages with uic and has no shunt.

Trace line split by a breakpoint note
   The fast settling run stopped with "loop_trace cycles are not consecutive". The logic's trace is buffered apart from ngspice's own output, and the note of the final breakpoint landed inside the line of cycle 97 ("loop_trac9 : condition met ... e 97 1 -1 ..."). The trace reader now cuts ngspice's breakpoint and resume notes out of the log before it reads the lines, and the run judged from its files locks at cycle 76.

Step taken from a drifting DCO
   In the first transistor step run the DCO was timed from 8 ns after the start, while it still drifted by about 300 ppm. The loop saw a step of 138 ppm instead of 400 (1.38 ps in the first cycle), the fine code moved by only 3 codes and the error peaked at 6.6 ps. The loop decks now time the DCO from 48 ns. The bench also takes the step that the loop saw from the first cycle after the step edge, where the fine code is still the preset's, gives the model that step, and fails when it lies more than 25 % from the set step. At tt the loop saw 418.3 ppm against 401.2 ppm set.

Model step ramp after the edge
   The model's reference reaches its new frequency over a 1 ns ramp, which started 1 ns after the step edge, so the model's first cycle gained only 0.85 of the step (0.6 ps at 400 ppm), and the model's row 1 was set to the transistor run's row 0. The ramp now starts 0.5 ns ahead of the step edge, and the model's row 0 is put on the transistor run's row 0 by moving the reference alone after the chain restart.

Two cycles more than compared
   The transistor run asked for 32 cycles and got 33 rows, of which 31 were compared. It now runs rows 0 to 30 (the step edge and the 30 cycles after it), which saves about 20 ns of transistor time.

TDC offset of the fit against the loop
   At tt the model's error peaked at 38.4 ps against the transistors' 29.5 ps, and freq_step_error_pct was 35.4 %. The transistor loop's TDC words lie about 1.8 steps above the model's at the same fb_clk minus ref_clk difference (+1 against -1 half steps at 4.3 ps). The transistor words over the 30 cycles fit thresholds at a tdc_offset of about -2 ps, against the fitted 9.58 ps. The fitting deck drives the TDC stop input from a pulse through two bank_driver inverters, while in the loop it is the tspc_div5 output with 30 fF. With only tdc_offset changed, the model gives 3.1 % at 0 ps and 8.7 % at -2 ps. At slow the figure is 37.0 % with the fitted 9.29 ps, and 8.3 % at 0 ps and 5.7 % at -1 ps. The fine gain seen in the transistor run (128.3 kHz a code) is 4 % above the fit and moves the figure by 1 to 4 points. Not fixed yet, because the fit is outside the step bench.

Transistor run time
   The step bench took 3183 CPU seconds at tt (model fit 226, transistor loop 2956, model runs 1) and 2836 at slow (221, 2613, 2), against 22 minutes. A time point of the whole loop costs about 38 ms (3.6 Newton iterations of 7.2 ms device load each), and the truncation error holds the step near 6.3 ps, so a nanosecond costs about 6 s. A maximum step of 10 or 13.3 ps rejected 267 and 375 points in 8 ns and ran 23 and 40 % slower, and device bypass saved 6 %. The 30 compared cycles alone cost about 30 minutes, and the start-up before the step edge (about 90 ns) adds about 9. Not fixed: the bench stays over its 30 minutes a corner.

TDC offset fitted on a sharp stop edge
   The dividers' fitting run drove the TDC's stop input from a pulse through two bank drivers (a 57 ps edge at tt, 20 to 80 %), while in the loop the divide-by-5's output stage drives fb_clk with 30 fF (107 ps at tt). The TDC's first stages do not switch at half the supply, so the fit put the sign threshold at +9.6 ps at tt while the transistor loop's own words placed it between -2.2 and +0.4 ps, and agree_phase and agree_frequency read 54 % and 35 %. The fitting run now drives the stop input through a copy of the divider output stage loaded with 30 fF, as the tdc bench does. In the same fitting run at tt the stop edge is 94 ps and the fitted offset 2.5 ps (step 5.96 ps).

Step bench over its time at Ki = 1/8
   At Ki = 1/8 and 400 ppm the step response peaked after 12 to 15 cycles and needed 30 compared cycles, so the bench took 38 to 45 CPU minutes a corner and ran outside the sign-off configuration. The bench now writes Kp = 4 and Ki = 1/2 with no gear shift, steps the reference by about +800 ppm and compares 15 cycles. The fine code climbs 27 to 29 units after such a step, and the loop bench's preset may lie anywhere within 17 units of mid-range, so from its upper part the code would reach the bank's top, where a model without its integral agrees with the transistors (design review R26). The step bench therefore starts from fine code 24 on its own band and fails on either end of the bank. In ``signoff sim signoff/fourclk.toml step`` (commit 4b4c3d1, model against schematic) the bench took 1029, 715 and 795 CPU s at tt, slow and fast (1144 s in a second tt run on commit 3d676cb with the same figures), and the fine code stayed between 22 and 54.

   A scratch run of the bench at tt (commit b02c54f, the fit of that second run, schematic) with the preset forced to fine code 46 on band 54 showed why. The code reached 64 at row 5 and stayed there, the error kept rising to 31.4 ps at row 15, and the bench stopped on the rail check with exit code 1. The bench's two model runs, made afterwards from that run's saved errors, gave 8.66 % for the model and 5.10 % for the model with its integral removed, so on a rail the figure cannot tell the two apart.

Solver, tolerances and bench time
---------------------------------

Whole loop on the sparse solver with trtol cut to 1
   The whole-loop deck ran on ngspice's Sparse 1.3 solver, and the XSPICE parts of the logic made ngspice cut trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), so the truncation error, not the ceiling of 50 steps a DCO cycle, held the step near 6.1 ps. On a 30 ns piece of the fast deck (one run each, with two to four such runs on the machine at once) the sparse solver took 242 CPU s, the KLU solver 179 s and KLU with ``set xtrtol=7`` 153 s; 77 % of the analysis is device load (6318 equations, 3.9 Newton iterations a point), so the solver alone cannot give more. The loop decks, the dividers' fitting deck and the transistor decks of the block benches now use KLU, and the whole-loop deck sets xtrtol to 7. In the loop bench at tt (signoff sim, schematic) the ten transistor cycles then ran from 20.08 to -5.65 ps against 20.17 to -5.68 ps on the sparse solver in the clean-clone run of commit 8f046e6, the DCO at the preset read 3.002780 against 3.002810 GHz, and the power 19.256 mW in both.

KLU refused the coils' centre taps
   With KLU the whole-loop deck stopped at its first point with "KLU mode cannot create a new element. Please specify an existing element for .ic" and then "out of memory". The starting voltages held an ``.ic`` for each coil's centre tap, which the cells leave open (the DCO coil's ct, the ILFD's tap, tap2 and tap3), and only the coil's inductors touch those nodes, so the matrix has no diagonal entry there. The taps are left out of the starting voltages, and the loop decks fail on either message.

Device bypass and looser tolerances not used
   ``.options bypass=1`` ran the ten cycles of the loop bench at tt (signoff sim, schematic) 13 % faster, but moved the DCO at the preset from 3.002780 to 3.001940 GHz (280 ppm) and ended the ten cycles at +6.7 ps instead of -5.7 ps, so it is not used. In the settling deck, whose ceiling is 100 ps, ``set xtrtol=7`` let the transistor TDC decide on steps too long: its words jumped by up to 9 half steps from one cycle to the next near lock, and no lock flag rose in 133 cycles (181 against about 300 CPU s), so that deck keeps ngspice's trtol of 1. vntol 1e-5 with abstol 1e-10, reltol 2e-3, and both together saved 2, 0 and 7 % of a 10 ns piece, and are not used.

Sign threshold fitted on 18 ps slides
   The dividers' fitting run slid the feedback edge 18 ps a cycle from -138 to +114 ps, so the taps' thresholds came in steps of 18 ps, three taps at a time (at tt -39.9, -39.9, -39.9, -21.9, ... ps), and the line through them put the offset at +2.5 ps with the sign tap's own threshold anywhere from -12.3 to +5.7 ps. The transistor loop's words in that run (clean-clone run of commit 8f046e6, schematic), read one cycle late as the logic reads them, put the sign threshold between -2.3 and +0.3 ps at tt. With the tt fit and only the offset changed, the model runs from that run's start (model against schematic) read agree_phase 20.46 % at the fitted +2.48 ps, 20.56 % at +1.59, 15.7 % at +1.0, 12.5 % at +0.07, 8.7 % at 0 and 8.7 % at -1.0 ps. The run now makes two sweeps: 14 readings from about -50 to +54 ps in 8 ps slides for the step, then 17 readings from about +14 to -18 ps in 2 ps slides, from late to early as the loop's transients reach lock, for the sign tap's threshold, which is the model's offset. In the fitting deck alone this gave +0.70 ps at tt (between -0.3 and +1.7 ps), -1.76 ps at slow and +1.03 ps at fast, with steps of 6.26, 8.00 and 5.17 ps, in 159 to 172 CPU s against about 110 s for the single sweep. In the clean-clone run of commit 0aaacbb the model bench's fits gave offsets of +0.10, -2.45 and +0.52 ps and agree_phase 12.37, 17.10 and 4.90 % (loop bench, model against schematic). A falling sweep and a rising one put the sign tap within 0.6 ps of each other at tt (5 ps slides), so the TDC's memory of its last decision moves little here.

Trace line cut by a breakpoint note, again
   The settling run of the loop bench at slow (signoff sim) stopped with "loop_trace lines differ in their fields". ngspice's note of the final breakpoint ("9 : condition met: stop when time > 1.02924e-06") goes to the log unbuffered, while the logic's trace lines left the co-simulation in 4 kB blocks, so a block ended inside the line of cycle 94 ("... 0 0 09 : condition met ..."). The reader's pattern for the note took "09" for the breakpoint's number and with it the trace's last field. The co-simulation wrapper now flushes its output after each trace line, so a line leaves whole.

Earlier reset release tried
   Tap periods of the loop bench's transistor runs at tt, slow and fast held the DCO within about 130 ppm from 10 ns on, so reset was released at 21 ns instead of 41 ns, with the chain restart at 47 ns and the DCO timed from 28 to 55 ns, which saved about 100 CPU s a transistor run. At tt the DCO at the preset read 3.002780 GHz, as with the later release, and the ten cycles' CPU fell from 969 to 872 s. At slow, though, the first compared error came 1.5 ps above its 20 ps target and grew by 0.8 ps in the next cycle (0.3 ps with the later release), and the error then fell faster than the fine code explains: the DCO was still drifting by about 80 to 200 ppm. agree_phase read 21.46 % at slow (loop bench, signoff sim), while the same fitted model against the slow cycles of the clean-clone run of commit 8f046e6 (reset at 41 ns, schematic) read 16.9 %. Reset is released at 41 ns again.

Step bench still over its 30 minutes
   With KLU, trtol 7 and the earlier reset release (since taken back), ``make step`` at tt (signoff sim signoff/step.toml, model against schematic) took 2026 CPU s (fit 259, the whole transistor loop 1765 for about 370 ns, model runs 2), against 3183 s before, and read 3.25 %. The 31 cycles from the step edge are 310 ns of the whole loop at about 4.8 s a nanosecond, about 25 minutes before any start-up or fit, so no cut of the start-up brings the bench under 30 minutes. It stays outside the sign-off configuration.

Model bench over its 10 minutes
   In the clean-clone run of commit 0aaacbb the model bench took 11.3, 12.1 and 11.8 CPU minutes at tt, slow and fast, against 9.2, 9.0 and 8.6 in the run of commit 8f046e6. Most of the rise is the dividers' fitting run with the two TDC sweeps (79 ns, 175 to 188 s against about 110 s), which keeps the output buffer and chain switching for its whole length although the chain figures need only its first 32 ns. Not fixed yet: the chain part and the TDC sweeps belong in two decks, the first stopping at 32 ns (model_bench_time in signoff/pending).

Spur bench
----------

Code toggle read the bench's own floor
   The former spur bench toggled the fine code between 32 and 33 each cycle on ideal supplies and read a 40 ns record (25 MHz bins). It gave -95.53 dBc at tt (signoff sim on commit bda263b, schematic), and -104.4 dBc with the code held (design review, R19), because a 50 MHz pattern has no 100 MHz line of its own and no supply carried the reference rate to the DCO. The bench now puts the DCO, its drivers and the current of the 100 MHz blocks and the logic on one supply with a package model, and reads 200 ns with the code changing against 200 ns held (README, Spur bench).

Replay source cut trtol to 1
   The blocks' current is replayed by an XSPICE filesource, and with it ngspice cut trtol from 7 to 1, so the step fell below its 10 ps ceiling. The bench then took 851 CPU s at tt (signoff sim, schematic, the bench of commit d2bf463 without its xtrtol line). With ``set xtrtol=7`` the same bench on the same tt netlist took 572 s, every tone moved by at most 1.0 dB (100 MHz -62.39 against -61.58 dBc at the output) and the floors fell by 2 to 30 dB. The main session sets xtrtol to 7.

One survey missed 3.0 GHz at slow and fast
   The band predicted from band 63 alone with the nominal band step of 4.3 MHz put the carrier at 3.0406 GHz at slow (band 6 from 2.7817 GHz on band 63) and at 3.0326 GHz at fast (band 95 from 3.1490 GHz), in signoff sim on commit d2bf463 (schematic), because the band step is larger at slow and smaller at fast than the nominal one (4.5 and 3.7 MHz on average between the two bands measured). The bench now measures the predicted band as well and takes the slope of 1 / f squared against the code from the two, which gave band 14 at 3.0007 GHz at slow and band 104 at 3.0014 GHz at fast on commit f174954. The 100 MHz figure stayed at -54.21 dBc at slow and moved from -66.94 to -67.67 dBc at fast.


Self-test clear on the window's last edge
   Cleared on the edge where the monitor window ends (count 511), self_test dropped the mask in the same cycle that the window's verdict came out, so a window counted in self-test with its offset expected counts was judged as a normal one. The status read loss_of_lock, monitor_freq and monitor_ratio, the lock flag dropped and the band search began. The monitor now keeps the mode in which each window began and routes the window's flags by it. The logic bench's case self_test_window_edges clears and sets self_test at counts 508 to 511 and 0.

Narrow code that never locks
   With the tank-code fallback, a tank free-running within the monitor's threshold of 1.0 GHz passed at 3.0 GHz, held no edge and was kept with ilfd_narrow set. The loop never locked on it, and each time the 4096-cycle acquisition limit ran out the searches kept the same code again, so the IP cycled without end and never raised cal_error (logic bench case tank_free_running, commit e503e3f, cycle model). The acquisition limit on a code kept by the fallback now ends the calibration in cal_error with ilfd_narrow kept, 4100 reference edges after the restart in that case.

Input checks and make targets
-----------------------------

TDC power from a record cut short
   The tdc bench took its leakage over the last nanosecond of whatever its record held, and its mean current over a window that could run past the record's end. Its sweep record at tt (``signoff sim signoff/fourclk.toml tdc --corner tt`` on the cells of commit d43391d, schematic) gives 0.275 mW, and the same record cut 2.5 ns short gave 0.669 mW with no error. Both windows now come from the run's own schedule, and a record that does not reach its stop time fails. Every waveform reader also fails on a time scale that does not rise strictly.

Logic log read from its own counts
   The logic bench's parser took the cases and failures that the bench prints and the tally line, so a log missing half its pass lines still read 48 cases and no failure. The bench now prints a begin line for every case, and the parser counts the begin and end lines of each case, its FAIL lines and the listed misses, and checks them against the printed counts. The reset test must make its 2404 checks, with one FAIL line for each failed check.

Preset codes refused late
   ``make sim`` with codes 999 0 9 failed only after the 26-minute loop bench, and a fine code of 100 was taken, because the warm-start strap is 7 bits wide and the RTL clamps the preset at 64. SIM_CODES is now checked before anything runs (band 0 to 127, fine 0 to 64, ILFD code 0 to 7), and so are the arguments of ``python3 -m measure.loop --whole``.

Model targets without a verdict
   ``make sim-model`` and ``make model-unlockable`` exited 0 whatever the model did, and wrote under /tmp. The cold start now exits non-zero without its lock flag, the unlockable run without cal_error or with a lock claimed, and both write under build/model_run.

Block benches in a relative folder
   ``python3 -m measure.blocks --folder build/scratch/blocks`` failed on every block (ngspice exit 1, "No such file or directory"), because ngspice was given the deck's relative path from inside the run folder. The folder is now made absolute. make crossings gives absolute folders and was not affected.

Records that leave out time zero
   A run started with ``uic`` can begin its record at the first step: blocks_bias.dat starts at 50 ps and the model's loop record at 10 fs. The span check gives a record's start a thousandth of the span and its end a hundred-thousandth, because stop times reach ngspice with six or seven digits.

Simulator mode outside sign-off
   ngspice reads ngbehavior=hsa only from the start-up file beside the deck or in the folder that SPICE_USERINIT_DIR names, and signoff names its own. make sim-whole, make crossings, make ilfd-cut and bench commands run by hand started ngspice without it, so the kit's multi-finger devices were binned on their total width. On the same tree at tt the whole loop's own model fit read a fine gain of 98.8 kHz and put 3.0 GHz on band 34, where the loop bench under signoff read 155.9 kHz and band 53, and a 4-finger nfet of 12 um failed BSIM4's parameter check. The project's ngspice/.spiceinit now holds signoff's lines, the Makefile names its folder, and every script that runs ngspice refuses a log without "Compatibility modes selected: hs a". The crossings and the whole loop were run again in that mode (README, commit 08e13ef). The self-injection cut records of commit 80e537b stay marked as made without it.


ILFD core layout
----------------

Via4 on a capacitor's top plate
   A first draft of layout/ilfd_core.tcl, not committed, put the via4 of each met5 band straight onto the top plate of the cap_mim_m3_1 cells drawn by the PDK's generator, and Magic's full rules flagged all 33 of them (checked on that draft's GDS with Magic's drc(full) style), because the top plate is already a contact of the generated cell and contacts of two cells may not overlap. Each top plate that meets a band is now carried out on met4 to a via4 beside the capacitor.

Load capacitor too close to the tank capacitor
   The same draft placed the load capacitors of each bank column 0.96 um from the MIM of the tank capacitor beside them, and Magic reported capm.11, which asks 1.34 um between a MIM and any met3 that is not its own plate. The load capacitors, and the amp and second bands over them, moved out to 13.7 um from the axis.

Extracted core out of trim at slow and cold
   The extracted core of commit cc12363 calibrates two codes below the schematic's, on code 2 at tt, code 0 at slow and code 5 at fast against codes 4, 2 and 6, and it meets ilfd_core_window at all three corners (``signoff sim signoff/ilfd_core.toml ilfd_core --corner CORNER``, extracted layout). At the slow-cold crossing (ss, 1.71 V, -40 C, passives high) codes 0 and 1 pass at 3.0 GHz, but neither holds both edges of the window, and code 0 divides only from 2.970 to 3.090 GHz, so 30 MHz of the window is uncovered. That was a scratch run of ``python3 -m measure.ilfd --window`` on the cells of the slow run with the crossing's header from measure.crossings. The schematic held 2.910 to 3.060 GHz there on code 2 (commit 184361a). The extracted netlist puts 157.7 fF on outp and 158.4 fF on outn. Of that, 49.4 fF a side lies between the T-network's plates and 37 fF between the plates of the bank's capacitors, which is Magic's met4 over met3 term across each MIM, and the rest is wiring. The bank has no code below 0, so the tank was recentred in the circuit. Scratch runs of the same command on that extraction with the T-network's plates and their overlap term scaled to 19.3 and 18.5 um moved the codes up by about one and two steps, and 18.5 um (0.70 pF a side) put them back on the schematic's codes 4, 2 and 6 at tt, slow and fast. Drawn so (commit 6e62823), the extracted core divides on code 4 from 2.910 to 3.120 GHz or more at tt, on code 2 from 2.910 to 3.090 GHz at slow and on code 6 over the whole search at fast (``signoff run signoff/ilfd_core.toml``). At slow-cold it still misses the window, with code 2 dividing from 2.955 to 3.090 GHz, because one code covers only about 135 MHz of input there against the 120 MHz window plus a code step. That crossing stays in signoff/pending.

Window figure counted a point twice
   The first version of the ilfd_core bench's window figure added the span around a failing inner point (2.97 or 3.03 GHz) on top of the part outside the lock edges, even where that point already lay outside them. A scratch run at slow-cold on the extracted netlist with 19.3 um T-network plates read 75 MHz uncovered for code 1 dividing from 2.985 to 3.105 GHz, where 45 MHz is the true figure. The figure is now the length of the union of the uncovered spans, and a pytest case with a failing point outside the edges holds it (commit 6e62823).

Via2 beside the grown T-network plate
   When the T-network's plates grew from 18.5 to 19.3 um, the via2 that brings each injection switch's tank-side bus up to the plate's met3 lay inside the 0.1 um clearance that Magic's full rules ask between a MIM and a via2 (capm.8, 12 hits on the first draw of the redrawn core). The via moved 0.3 um away from the plate, and the bus's met3 reaches the plate instead.

Extracted codes of the redrawn core
   The core was redrawn for the common-gate amplifier, the lvt injection switches and the 19.3 um plates (commit d1a9511), and its extraction calibrates on code 3 at tt, 2 at slow, 3 at fast, 1 at slow-cold and 5 at fast-hot (``signoff sim signoff/ilfd_core.toml ilfd_core --corner CORNER``, extracted layout). The codes that divide 3.0 GHz are 0 to 3 at slow-cold and 3 to 7 at fast-hot, so those runs meet the two ends of the bank. With the edges searched up to 8 % (``make ilfd-cut``, commit 53e5cb6) code 1 at slow-cold divides from 2.832 GHz and code 5 at fast-hot from 2.834 GHz, both to past 3.240 GHz. The two ends of the spread hold the same margin, and a trim would take a code from one end to give it to the other, so the plates stay at 19.3 um in the schematic and the layout.

ILFD tail and injection switches
--------------------------------

The attempts below ran on the schematic with the kit's compatibility mode, through the ilfd bench on a fixed code with edges bisected to 2 MHz and a reach of 8 % (``python3 -m measure.crossings --bench ilfd --jobs 1 --arguments "--code N --resolution-mhz 2 --reach-percent 8"``, or the bench's command run on a copy of the same cells with the change made in the core's netlist). Core current is the mean current of the common-source coil, which carries the tail's whole current, and the tail's drain is the mean of node sink. Both come from the bench's deck with these nodes also written, run at 3.0 GHz on the same code and averaged after 20 ns of settling. The schematic calibrates about two codes above the extracted core, so slow-cold is measured on code 4 and tt on code 6, where the extracted core uses codes 2 and 4.

Slow-cold range of the recentred core
   On commit c41a724 the schematic divides on code 4 from 2.904 to 3.060 GHz at slow-cold (156 MHz) and on code 6 from 2.890 to 3.162 GHz at tt (272 MHz, 4.42 mW). Slow calibrates on code 4 from 2.868 to 3.074 GHz (206 MHz), and code 7 reads 2.922 to 3.235 GHz at fast (313 MHz) and 2.934 to 3.152 GHz at fast-hot (218 MHz). The core draws 1.27 mA at slow-cold with the tail's drain at 70 mV, and 2.20 mA at tt with it at 155 mV, and the tank swings 1.75 and 1.62 V differential peak. At slow-cold the window plus one code step and the recheck's landing error needs about 224 MHz of input on one code.

Tail attempt 1: a wider tail
   The tail's share on the resistor reference was raised from 140 to 420 and 1400 units (L 1 um), which puts the tail deeper into triode instead of into saturation. On code 4 at slow-cold the range grew from 156 to 182 and 190 MHz (2.888 to 3.070 and 2.882 to 3.072 GHz), the core current from 1.27 to 1.42 and 1.49 mA, and the tail's drain fell from 70 to 29 and 11 mV. So the range follows the current that the pair can pass there, not the tail's headroom, and the swing stays at the rails (1.80 and 1.82 V differential peak). The pair's capacitance was left alone.

Tail attempt 2: lvt injection switches
   64 um nfet_01v8_lvt switches in place of the regular ones widened code 4 at slow-cold to 186 MHz (2.932 to 3.118 GHz, 1.46 mA, sink 83 mV) and moved its centre up by about 50 MHz. With the 420-unit tail share it read 204 MHz (2.918 to 3.122 GHz), at tt 2.898 to 3.198 GHz (300 MHz, 6.05 mW), and at fast on code 7 2.846 to 3.191 GHz (345 MHz). The kept core swings 1.88 V differential peak at fast, so the halving that lvt switches gave the first core there does not recur on the three-coil tank. With the 1400-unit share the switch width was swept at slow-cold on code 4.

   ======  =====================  =========  =========
   width   edges (GHz)            range      core
   ======  =====================  =========  =========
   64 um   2.914 to 3.134         220 MHz    1.78 mA
   48 um   2.924 to 3.148         224 MHz    1.84 mA
   40 um   2.924 to 3.152         228 MHz    1.85 mA
   ======  =====================  =========  =========

   The tail's drain sat at 13 mV in each of these runs. With the 420-unit share 80 um switches read 2.910 to 3.106 GHz (196 MHz, against 204 MHz for 64 um). The narrower switches win because their capacitance on the tank and the common node costs more than the conductance they add. At 48 um tt read 2.868 to 3.170 GHz (302 MHz, 6.22 mW) and fast-hot on code 7 2.920 to 3.166 GHz (246 MHz). The 40 um switches are kept. The scratch netlists of this attempt kept the 64 um switches' junction areas.

Tail attempt 3: a lower tank Q
   By Eq. 12 a lower loaded Q widens the range. A resistor of 6 or 3 kohm across the tank (ideal, on the 48 um lvt switches and 1400-unit share) read 2.936 to 3.158 GHz (222 MHz) and 2.9475 to 3.166 GHz (218.5 MHz) on code 4 at slow-cold, against 224 MHz without it, so it was dropped.

Tail attempt 4: a wider PMOS pair
   A 90 um PMOS pair on the 48 um lvt switches read 2.860 to 3.090 GHz on code 4 at slow-cold (230 MHz against 224), its centre moved down by about 60 MHz, and with 40 um switches code 3 read 2.936 to 3.174 GHz (238 MHz). The gain is within a code's difference, and the pair's added source capacitance falls on the feedback amplifier's 2 GHz load at node amp as well as on the 1 GHz tank. Not kept, so the capacitance stays in the T-network.

Tail attempt 5: T-network recentred
   The lvt switches raised code 4's centre at slow-cold from 2.982 to 3.038 GHz. T-network plates of 19.0 and 19.3 um in place of 18.5 um read 2.890 to 3.122 GHz (232 MHz) and 2.870 to 3.104 GHz (234 MHz), and 19.3 um (0.76 pF a side) puts the centre back at 2.99 GHz, so it is kept.

   The kept core has 40 um lvt injection switches, 1400 units on the resistor reference and 19.3 um T-network plates. Its bench records (``python3 -m measure.crossings`` as above, schematic, slow on its calibrated code and the other corners on the codes that the former core used) and the core's operating point at 3.0 GHz are below.

   ==========  ====  =====================  =======  ========  ========  =======
   corner      code  edges (GHz)            range    core      sink      ILFD
   ==========  ====  =====================  =======  ========  ========  =======
   tt          6     2.828 to 3.118         290 MHz  3.05 mA   22 mV     6.02 mW
   slow        3     2.902 to 3.152         250 MHz  2.24 mA   23 mV     3.96 mW
   fast        7     2.836 to 3.146         310 MHz  3.92 mA   20 mV     8.62 mW
   slow-cold   4     2.876 to 3.110         234 MHz  1.82 mA   11 mV     3.17 mW
   fast-hot    7     2.892 to 3.122         230 MHz  3.03 mA   28 mV     5.81 mW
   ==========  ====  =====================  =======  ========  ========  =======

   At tt the calibration itself keeps code 5 (codes 4 to 7 divide 3.0 GHz), which divides from 2.898 to 3.208 GHz (310 MHz, 6.06 mW). The code step was not changed, and every corner's range is centred within 27 MHz of 3.0 GHz. Slow now calibrates one code lower than before (codes 2 to 4 divide 3.0 GHz against 3 and 4), so the eight codes still cover the spread of the five corners. The drawn core still has the regular 64 um switches, the 140-unit share and 18.5 um plates, so its LVS and extracted figures stand for the former circuit until the layout follows. The tail was never brought into saturation at slow-cold, because every step towards a lower drain voltage and more current widened the range there.

Both changes together
   The common-gate amplifier (Attempt 10 of the section above) and the kept core of Tail attempt 5, merged, calibrated on code 3 at slow-cold and divided from 2.760 GHz or less to 3.240 GHz or more, and at tt on code 4 from 2.767 GHz, but the ILFD drew 10.50 mW at tt, over its 10 mW, and 14.64 mW at fast (``python3 -m measure.crossings --bench ilfd --jobs 1 --arguments "--resolution-mhz 2 --reach-percent 8"``, schematic). The amplifier's 2.5 mA and the wider tail's extra core current add up. With the tail back at 140 units on the reference, and the lvt switches and 19.3 um plates kept, the schematic calibrated on code 3 at slow-cold from 2.7651 to 3.2113 GHz (446.2 MHz, 6.51 mW), on code 4 at tt from 2.7921 GHz to 3.2400 GHz or more (9.11 mW) and on code 6 at fast-hot from 2.8940 GHz to 3.2400 GHz or more (8.29 mW). That core was drawn. The tail stays in triode, because the range no longer needs the current that it would set, and a tail in saturation at slow-cold would take headroom from the swing.

Lower edge lost with the transistor DCO
   ``make ilfd-dco CORNER=slow_cold`` on the redrawn core (commit 53e5cb6, extracted layout, code 1) divides at 2.99949 and 3.06295 GHz but not at 2.93848 GHz, where the ilfd bench divides the same code from 2.832 GHz. Scratch copies of the deck at 2.9384 GHz divided with the tap taken off the buffer's inj_p phase, ran free at 1.018 GHz with a second tap on inj_n, and dropped lock at once when the DCO stepped there from lock at 3.0 GHz. The ilfd bench with the tap added on its buffer (``signoff sim signoff/ilfd_core.toml ilfd_core --corner slow_cold`` on a scratch copy) still calibrated code 1 and divided from 2.880 GHz or less, so the tap change was not kept. The cause inside the tap-loaded buffer is open (ilfd_dco_edges in signoff/pending).

Cut that moved the tank
   The first cut of the common-gate path moved the coupling capacitor's top plate from common onto feedin, which took 3.3 pF and the 139 fF plate term off the T-network node. On the extracted core (commit 53e5cb6) the tank's centre moved, and at fast the calibrated code 3 no longer divided 3.0 GHz with the path cut, so that corner had no cut figure. The cut now moves the capacitor's lower plate and the plate term from feedin to vss, so the T-network node keeps its load and only the stage's drive into amp is removed (``make ilfd-cut``, commit 362ecac). A cut code that still fails 3.0 GHz is read as no range rather than as a failed run.

Sign-off on a shared machine
   A clean-clone ``.ci/run`` of commit a89f894 ran while other simulations shared the eight cores, and the spur bench at tt ran past its 18-minute limit and the step bench at tt past its 45 minutes, so fourclk ended SIGNOFF FAIL. The same tree, run again with every other simulation at the lowest priority, passed in 39.2 minutes. CI runs are made with the machine to themselves.

