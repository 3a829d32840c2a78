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
