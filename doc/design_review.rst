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
     - ilfd bench at tt with one phase against two (``python3 -m measure.ilfd --phases 1``). Two phases: code 3 divides by exactly 3 at 3.0 GHz, drift 0.001 output cycles over 50 ns. One phase: no code locked (code 3 drifted 0.157 cycles; codes 0 to 4 run).
   * - R2
     - A TDC with a zero code is a dead zone, and the locked loop wanders a whole step (2.3 to 4.2 ps rms against 2.0 ps).
     - fails jitter
     - The vernier is offset by half a step, so it reads plus or minus 0.5 to 7.5 steps and has no zero code. The quantisation part of the jitter budget will come from the model's locked phase-error sequence.
     - tdc bench (no zero code, RUN_R2); the model bench locked for 50 us is not built yet.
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
     - tdc bench at slow and at the slow-cold crossing (RUN_R6).
   * - R7
     - The transistor loop cannot finish in its 30 minutes.
     - fails five rows by time-out
     - Split the phase step (loop, 120 cycles from preset codes) from the frequency step (step, 100 cycles from lock), and time 20 transistor cycles first.
     - RUN_R7
   * - R8
     - The 2 GHz feedback amplifier does not follow the ILFD code, which costs range at slow and fast.
     - costs ILFD range
     - The amplifier's load is switched by the same code bits with the same MIM share as the tank.
     - RUN_R8
   * - R9
     - The coarse-bank numbers do not add up, and the fine range is short at slow.
     - costs dco_overlap
     - Fine unit of 110 to 120 kHz at typical, band steps restated.
     - RUN_R9
   * - R10
     - The bias current leaves its window at the crossings.
     - costs DCO swing and ILFD range
     - Size every block for 0.53 to 1.93 times typical bias, or flatten the bias.
     - RUN_R10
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
