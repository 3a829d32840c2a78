Design review
=============

The plan was reviewed before design work began, by reviewers who saw only the requirements and the plan and worked concrete cases through it. Each finding below was folded into the architecture. A second reading of the plan and the specification added cases S1 to S3. The table gives the failing case, its severity, the fix, and the test or run that covers it, with the figures of that run where it has been made. Runs named here are schematic runs unless the text says model.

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
     - ilfd bench at tt with one phase against two (``python3 -m measure.ilfd --phases 1``). Final design at tt: with two phases code 3 divides by exactly 3 from 2.935 to 3.075 GHz; with one phase (``--phases 1``) no code divides and the bench fails. An intermediate design with small T-network capacitors locked weakly on one phase (2.990 to 3.000 GHz, against 2.950 to 3.040 with two).
   * - R2
     - A TDC with a zero code is a dead zone, and the locked loop wanders a whole step (2.3 to 4.2 ps rms against 2.0 ps).
     - fails jitter
     - The vernier is offset by half a step, so it reads plus or minus 0.5 to 7.5 steps and has no zero code. The quantisation part of the jitter budget will come from the model's locked phase-error sequence.
     - tdc bench (``signoff sim signoff/fourclk.toml tdc``): all 18 codes appear at tt, slow and fast, and the sign tap sits at +0.7, -1.4 and +2.0 ps, so no code spans zero. The flops remember their last decision by about 2.8 ps at the sign tap at tt, which acts as a small dead band and is not yet in the bench. The model bench locked for 50 us and the measure test of the quantisation part are not built yet (model, signoff/pending).
   * - R3
     - A band hop fires on an ordinary phase error, and acquisition hunts.
     - blocks the design
     - The chain restarts on a reference edge when acquisition starts; hops only on a cycle slip with the fine code on a rail; a hop shifts the fine code by one band.
     - Restart is built and checked by the logic bench over 16 start phases (lock in 71 to 89 cycles, model of the loop in the bench). The band hop is not built yet and stays in signoff/pending.
   * - R4
     - The band search leaves up to four bands of error, which the loop cannot pull in.
     - fails lock_time at slow
     - Band correction and fine preset from the tap counts summed over the eight tank-search windows.
     - Not built yet (band search, signoff/pending).
   * - R5
     - Hold, manual codes and self-test turn into an automatic relock.
     - blocks those modes
     - Mask the loss-of-lock terms in those modes, make no hop or relock, report flags in status only.
     - Hold is built in the loop filter and masks the lock detector's drop; manual codes and self-test are not built yet (registers, signoff/pending).
   * - R6
     - A TDC step of 8 to 13 ps at typical becomes 16 to 22 ps at slow.
     - fails tdc_step
     - Mean step at most 8 ps and largest at most 10 ps at typical.
     - tdc bench on the 284-transistor vernier: mean and largest step 6.34 and 8.00 ps at tt, 7.77 and 9.01 ps at slow, 5.10 and 6.22 ps at fast, and 7.78 and 9.15 ps at the slow-cold crossing (ss, 1.71 V, -40 C, the same bench with a header written for it), all within 15 ps. The largest step can read up to a quarter step high, the sweep's spacing.
   * - R7
     - The transistor loop cannot finish in its 30 minutes.
     - fails five rows by time-out
     - Split the phase step (loop, 120 cycles from preset codes) from the frequency step (step, 100 cycles from lock), and time 20 transistor cycles first.
     - The whole transistor loop (about 1,500 transistors) runs at 14 to 20 ms of CPU a time point, so 120 reference cycles at a 5 ps step take about 85 minutes at tt. The loop bench therefore runs the specification's pair of runs (a settling run on behavioural oscillators and dividers fitted at the corner, and ten reference cycles on transistors from lock), and the whole transistor loop is ``make sim``. In the clean-clone CI run the loop bench took 1,872, 1,648 and 1,876 s of wall time at tt, slow and fast; at tt its CPU was 1,000 s to find and trim the preset codes, 772 s for the ten transistor cycles, 50 s for the fits and about 30 s for the settling run, so the bench still runs about a minute over its 30 minutes (loop_bench_time in signoff/pending).
   * - R8
     - The 2 GHz feedback amplifier does not follow the ILFD code, which costs range at slow and fast.
     - costs ILFD range
     - The amplifier's load is switched by the same code bits with the same MIM share as the tank.
     - ilfd bench at slow and fast, with the amplifier bank switched by the same code bits: slow locks on code 1 from 2.970 to 3.045 GHz and fast on code 6 from 2.965 to 3.005 GHz, so both miss 2.94 to 3.06 GHz and the plus or minus 4 % aim is reached at no corner (ilfd_low and ilfd_high stay in signoff/pending). At fast the chosen code sits off centre.
   * - R9
     - The coarse-bank numbers do not add up, and the fine range is short at slow.
     - costs dco_overlap
     - Fine unit of 110 to 120 kHz at typical, band steps restated.
     - dco bench at slow: the overlap of every band in the 2.94 to 3.06 GHz window (bands 4 to 29) is 33.8 to 37.4 %, the smallest at the carries 7 to 8 and 23 to 24. The 31-to-32 carry lies just outside the window with the final sizing and gave 35.9 % on the sizing before it. Fine step 130 kHz at tt and slow, fine range 1.61 band steps at slow and 3.06 GHz.
   * - R10
     - The bias current leaves its window at the crossings.
     - costs DCO swing and ILFD range
     - Size every block for 0.53 to 1.93 times typical bias, or flatten the bias.
     - The bias mixes n-diffusion resistance (res_generic_nd) into res_high_po, which narrows its current to 0.77 to 1.17 times typical at the crossings (0.69 to 1.40 with res_high_po alone). The DCO held 0.635 V of swing at 0.53 times bias at tt on the sizing before the last. The DCO and ILFD benches have not been run at the crossings yet (crossings, signoff/pending).
   * - S1
     - A fine code stopped on its rail just short of its target never causes a cycle slip, so no band hop comes, and lock is gained and lost repeatedly.
     - fails lock under drift
     - The band hop must also fire when the integral has stayed clamped for about 32 cycles while the error still pushes outward.
     - Not built yet: the rule stands in the band hop's pending entry, and the case goes into the logic bench with the hop.
   * - S2
     - The tank-code search can accept an ILFD that is not injection-locked: a tank free-running at 1.004 GHz passes the 3-count threshold at 3.000 GHz on roughly 40 % of such parts.
     - fails calibration
     - Recheck the chosen code with the DCO moved about 1.5 % up and then down, and require the chain-to-tap ratio at both.
     - Not built yet: the rule stands in the tank-code search's pending entry, and a free-running tank near 1 GHz goes into the logic bench with it.
   * - S3
     - Register writes are sampled on the buffered reference, which no port brings out, so a write can be taken half old and half new at some corner.
     - corrupts register writes
     - Bring the register block's clock out as a port for the register master, and time the register inputs and outputs against that port in the flow.
     - Not built yet: the rule stands in the registers' pending entry.
