.. ==============================================================================
.. failures.rst : design failures met, with cause and fix
.. ==============================================================================

Design failures
===============

Each note gives a failure met during design, its cause and the fix taken, or says that it is
still open. The bench and corner that showed it are named.

1 Converter bench
-----------------

1.1 Icarus under d_cosim runs once per process
   An ngspice session that holds the alignment logic under d_cosim refuses every analysis after
   its first ("This VVP simulation has already run and can not be reused"), while the trim
   procedure needs sixteen operating points before the record. The trim and the aperture run are
   therefore made in one process without the logic, and the record runs in a process of its own
   with the same seed, so that the analog devices keep their mismatch draws. model/spice.py
   treats the message as fatal.

1.2 One strobe for two comparators
   The shared comparators are strobed at the end of p1 for the odd stage and at the end of p2
   for the even stage, while each decision latch takes one strobe. The clock generator now gives
   st1, st2 and their union st, which strobes the comparators.

2 Front amplifier
-----------------

2.1 Preamplifier common mode offset
   In the settling bench at tt the preamplifier's output common mode sat tens of millivolts from
   the replica's gate voltage. The cause was DIBL in the 0.35 um common-mode pair, whose two
   sides run at different drain voltages. The pair is now 1 um long, the dump side has a diode
   matched to the control side, and the control diode is cascoded.

2.2 Start-up kick from floating CMFB capacitors
   The first settling runs began with the switched-capacitor CMFB capacitors uncharged, so the
   output stage started at a rail and the first period was lost. The bench now starts inside p1
   from an operating point with large DC helpers on the capacitor nodes.

2.3 Helper inductors in a transient
   Inductors of 1e12 H used to give floating nodes a DC value in the operating point broke the
   transient that followed (steps collapsed near every edge). The operating point is now taken
   with the helpers, and the transient runs in a deck without them, or the helpers are
   resistors whose time constants are far beyond the run.

2.4 Residue short of the band at ss_cold (open)
   In the settling bench at ss_cold the stage-1 residue stayed about 15 mV from the ideal value
   at the end of p2. The degenerated preamplifier slews too slowly to recover the charge that the
   bottom plates kick onto the top plates at the start of sampling. A top-plate reset over the
   first part of sampling is under trial.

2.5 Input timing in the settling bench
   A fast input ramp at the sampling edge made the sampled value depend on the aperture delay
   of several nanoseconds. The bench input now ramps at no more than 6 V/us and holds for 67 ns
   before the p1e edge.

3 Bias and trim
---------------

3.1 Comparator reference open inside the bias block
   The iref pin reached no device inside the bias block, so in adc_core the comparator bias
   diode carried no current, and the block benches had hidden this by tying iref to vbncmp
   outside. The diode now sits on iref, and vbncmp follows it through a switch that opens and a
   clamp that holds it low in power-down.

3.2 Trim bench read stand-in diodes
   The first trim bench read reference diodes placed in the bench, and gave 0.6% of error at
   tt, while the amplifiers' own sources were 6.5% off. The error from drain voltages and
   mismatch inside the amplifiers lay outside that measurement. The bench now holds the front
   amplifier and both Miller amplifiers in their operating point and reads their tail and
   output-stage sources, which showed the fault in 3.3.

3.3 Front amplifier output-stage sources off target (open)
   With the one trim code the front amplifier's output stage runs 5% to 8% high at tt and up to
   15% high at ff_hot and 1.89 V, and up to 50% off in the mismatch run. Its replica sits with
   its drain at 0.65 V against 0.89 V at the output devices, its local source sits 0.16 V from
   its reference, and the common-mode pairs and the mirror chain are too small for 1% sigma.

3.4 Trim bench open at DC
   The amplifying halves and the switched-capacitor common-mode loops have no DC path, so a first
   operating point left the outputs at the offset times the open-loop gain. Each amplifying half
   now has large input and feedback resistors in place of the MDAC capacitors, and the CMFB
   control nodes get helpers at their settled level in the operating point only. The bench
   fails when an output lies near a rail.

4 Comparators and Miller amplifiers
-----------------------------------

4.1 Comparator trip errors were the ramp's resolution
   The first comparator bench gave trip errors of 4.95 mV and 0.07 mV at every corner, which
   were the midpoints of the 10 mV that the ramp moves between two strobes. A second pass now
   sweeps each comparator's own bracket in steps of 1.75 mV, and the trip errors read 0.6 to
   1.9 mV over the corners.

4.2 Measures read as figures
   Every ngspice measure prints a name and a value, which the sign-off reads as a figure. The
   comparator bench now sends its measures to /dev/null and echoes its five results only. A unit
   comment inside a quoted echo cut the line, so the unit stays in the figure's name.

4.3 Operating point overflow in the Miller loop deck
   The bootstrap holds of the Miller loop deck multiplied node voltages, which overflowed during
   an operating point at tt. They are now linear controlled sources set for each phase.

4.4 Slow operating points with nine comparators
   The first Newton iterations of the Miller loop deck wandered, and each operating point took 5
   to 8 s. The deck sets noopiter, which brings an operating point to about 0.6 s. The trim now
   starts with p2 high, so that no amplifier input floats.

4.5 Top plates returned to the wrong amplifier
   In the first Miller loop deck the next stage's top plates returned to the amplifier of pair
   3-4 instead of pair 5-6, which loaded the wrong loop.
