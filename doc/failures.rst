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
   One tap period was counted as 31 right after every coarse bit switched at once, because the swing dips and the buffer gives a runt pulse. Tap counting starts 12 ns after that switch.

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
   The whole loop is about 1,500 transistors and runs at 14 to 20 ms a time point (3.5 Newton iterations, about 3 us a device evaluation), so 120 reference cycles at a 5 ps step take about 85 minutes of one CPU, far over the 30 minutes a corner. Device bypass, KLU and looser tolerances did not help (KLU aborted with the XSPICE parts). The loop bench therefore runs the specification's pair of runs: the settling run on fitted behavioural oscillators and dividers, and ten reference cycles on transistors from lock. The whole transistor loop stays a make target (make sim).

DCO preset off in the loop
   The preset found by the DCO bench ran 6.2 MHz low in the whole loop (feedback period 10.021 ns), far outside the 150 kHz that the loop pulls in over 120 cycles, so the TDC stayed saturated while the fine code climbed. The DCO shared its bias with the ILFD there, and its loads differ from the bench's. The DCO has its own bias generator in the top level, and the loop bench trims the fine preset with short runs of the whole loop deck before the measured run.

Whole transistor loop raised no lock flag in 120 cycles
   In the whole transistor loop at tt (make sim's run, on the netlist before the last ILFD and TDC passes, 100 minutes of one CPU) the 60 ps error was pulled in within about 25 cycles, and over the last 50 of 120 cycles the TDC error stayed within 1.5 steps with equal feedback and reference counts (doc/plots/loop_tt_whole_transistor.png). The lock flag had not risen, because after the pull-in the error sat at -2.5 steps for 17 cycles, which restarts the detector's count of 64. The slow integral (Ki = 1/64) carries the overshoot of a saturated pull-in for many cycles. Not fixed yet: the run has not been repeated on the final netlist, and the settling model, which locks by cycle 81, has not been compared with it (whole_loop and agree_phase in signoff/pending).

TDC range against the starting phase error
   The vernier step at tt is 6.9 ps, so the linear range is plus or minus 55 ps and the 60 ps starting error of the loop bench saturates the TDC for its first cycles. The loop pulls in on the saturated sign, which the lock time shows.
