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
   its first ("This VVP simulation has already run and can not be reused"), and the logic's
   outputs stay at 0, so valid never rises. The first converter bench ran sixteen trim operating
   points and the aperture transient before the record in one session. The trim now runs in the
   bench's own process on a deck without the logic, the aperture ramps are folded into the
   record's transient ahead of the sine, and the record is the first and only analysis of a
   process of its own, with the same seed so that the analog devices keep their mismatch draws.
   model/spice.py treats the message as fatal.

1.2 One strobe for two comparators
   The shared comparators are strobed at the end of p1 for the odd stage and at the end of p2
   for the even stage, while each decision latch takes one strobe. The clock generator now gives
   st1, st2 and their union st, which strobes the comparators.

1.3 Digit bridges in the wrong bit order
   d_cosim under Icarus gives each vector port its bridge nodes most significant bit first, so
   the bench's order dh1 to dh6 put stage 1's digit at the weight of stage 6. A run with only
   dl1 changed gave code 130 where 192 was due. The bridges now list stage 6 first, and
   tests/test_logic_bridge.py runs the bridged logic in ngspice with three known digit and flash
   patterns and checks each code.

1.4 Trim operating points that stall
   On the whole converter each trim operating point needs gmin stepping and takes 5 to 10 s with
   KLU, and at code 2 (tt) one stalled for more than two minutes. The converter bench now trims
   the way a tester does: the clock is stopped, the word steps through the sixteen codes in one
   transient, 1 us a code, and mon is read at the end of each dwell. A reading that still moves
   by more than 0.3% over the last 0.3 us fails the bench. The trim takes about 97 CPU-s at tt,
   64 s of it reading the netlist, and picks code 7 at tt and 13 at ss_cold, as the block benches do.

1.5 Decided comparators flipped by the next stage's input
   In the converter bench at tt (1 ns step) eight of the 64 codes were wrong by 11 to 50 LSB. On
   the waveforms a shared comparator of pair 1-2 decided correctly at its strobe, and a few
   nanoseconds later, while the strobe window was still open, its decision latch flipped (dl2
   fell 6 ns after p1 rose, with a stage-2 input of +0.055 V against the -0.2 V threshold). The
   input select had already switched the preamplifier to the other stage's input, whose swing
   reached the regenerated latch. The same run at half the step gave every code within 1 LSB, so
   the flip was marginal. Each select of a comparator is now gated off while st is high, so the
   preamplifier holds the input it had at the strobe until the window closes. The comparator
   bench figures are unchanged within 2 mV of trip point and 0.01 ns of decision time.

1.6 Trim operating point lost in one mismatch sample
   In mismatch sample 1 at tt the operating point of the trim transient (pd low, clock stopped,
   code 0) failed: gmin and source stepping failed, and the transient operating point stopped
   with "timestep too small". Starting the trim with pd high, as the record does, gave an
   operating point, but mon then did not settle within 0.3% in 10 us at code 0 (it moved by 0.4
   to 0.5% at tt, ss_cold and in that sample, up and down). The trim kept the pd-low start, and
   sample 1 stayed open.

   The movement was not the part's. The current of the source that holds mon rings from one time
   point to the next under trapezoidal integration (8.32 and 8.24 uA in turn at tt, about 8.28 uA
   on average, the operating point's reading), and the settling check compared a mean with one
   point. The trim now starts with pd high, releases it at 0.2 us, holds code 0 for 6 us of
   start-up, and reads every code as a time average over 0.1 us. Sample 1 then trims to code 7,
   and the nominal part at tt reads within 0.04% of the operating points.

1.7 Runs killed for memory
   Each converter run held about 1.7 GB in the bench's own process, where the trim session kept
   its circuit, and as much again in the record's process. With eleven runs at once on this
   machine (23 GB), the kernel killed two record processes, which the bench then reported as a
   record run with no message. The trim now runs in a process of its own as well, so a run holds
   one circuit at a time.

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

2.4 Residue short of the band at ss_cold
   In the settling bench at ss_cold the stage-1 residue stayed about 15 mV from the ideal value
   at the end of p2. The degenerated preamplifier slewed too slowly to recover the charge that
   the bottom plates kick onto the top plates at the start of sampling. Each preamplifier now
   shorts its top plates over the first part of its sampling phase (10 ns at tt, 20 ns at
   ss_cold), and the residue settles in 47.6 ns at ss_cold.

2.5 Input timing in the settling bench
   A fast input ramp at the sampling edge made the sampled value depend on the aperture delay
   of several nanoseconds. The bench input now ramps at no more than 6 V/us and holds for 67 ns
   before the p1e edge.

2.6 Device list too long for one save
   One save command naming all 68 device vectors of the settling bench failed with "missing }",
   from the length of the line. The bench saves each device on its own line.

2.7 Common-mode sources resized alone
   Narrowing the preamplifier's common-mode sources from 10 um to 6 um starved the control side
   of its 5 uA, so the loop railed, the preamplifier outputs sat 105 mV above the replica and the
   output stage drew 253 uA a side. The sources are back at 10 um.

2.8 Stability operating points
   From a cold start every operating point of the stability decks needs gmin stepping, which
   stalled at some trim codes, and the fallback transient operating point cannot run with the
   helper inductors. Stage 3 also left its plates floating in p2. Stage 3 now holds a mid code
   and a 1 Gohm top-plate path, the bench retries with other gmin and iteration settings, and a
   transient operating point is refused.

2.9 Stability bench too slow
   Every ac analysis recomputes the operating point, which took up to 18 s in the Miller deck,
   and both amplifier families in one deck stalled for over 200 s at one trim code. Each family
   now runs in its own deck on its own trimmed bias block, with nodesets from a first operating
   point, noopiter, ten points a decade and the gain read at one frequency. The bench takes
   about 100 CPU-s a corner, 108 s at ss_cold.

2.10 Auto-zero loop of preamplifier B at ss_cold
   The common-mode loop of preamplifier B in auto-zero read 13 degrees at 116 MHz at ss_cold,
   because the stage-2 bootstrapped switches sat open in the operating point and Cs and Cf left
   the loop. Every bootstrapped gate now gets a DC path to its boosted level in the stability
   decks.

2.11 Gain short of 80 dB at ff_hot
   The open-loop gain was 77.6 dB at ff_hot, limited by the 0.5 um PMOS cascodes, the 1 um output
   loads and the input degeneration. The cascodes are now 40/1, the output loads 144/2 and the
   degeneration shorter, which gives 84.1 dB at ff_hot and 89.7 dB at tt.

2.12 Output common mode lost at ff_hot in the settling bench
   At ff_hot the output common mode fell to 0.2 V, because junction leakage at 105 C overcame
   the 100 Mohm DC helpers while the switched-capacitor CMFB needs several periods to recover.
   The helpers are now conductances that switch off when the transient starts.

2.13 Output-stage current over 48 mismatch samples
   The bias error after trim passed its 16 samples, but over 48 samples at tt the worst was 7.60%,
   with a mean near 2.9% and a sigma of 1.41% (trim bench with 48 samples, as reported when the
   issue was raised). The worst samples had both output devices high together, a common-mode error
   that the replica, the output devices and the preamplifier's common-mode detector set for both
   sides. The replica was a 10 um2 copy at 1:2.5 of the output devices, and the ib mirrors were 2
   um long. The replica is now a full copy of the output device at 100 uA, both are 1.25 um long,
   the ib mirrors are 4 um long at 320 um2 a unit, and the common-mode mirror is 2.28/5. The same
   48 samples now give a mean of 1.95%, a sigma of 0.90%, a mean plus three sigma of 4.65% and a
   worst of 4.59% (trim bench at tt with 48 samples, and its table in "Bias error over 48 mismatch
   samples at tt"). The output pair's common part still has a sigma of 1.61% against 0.34% for half
   its difference. The replica branch raises the front amplifier to 487 uA at tt in the settling
   bench, above the plan's 450 uA, and pm_common_mode reads 53.4 deg at tt and 48.5 deg at ff_cold.

2.14 Fold cascodes short of 50 mV at ss_hot
   In the settling bench at ss_hot the n fold cascodes kept 35.9 mV of saturation margin while
   amplifying and 42.7 mV in auto-zero (settling bench of the design before, crossings run at
   ss_hot). The fold nodes sit at a fixed level below the cascode gate, so the cascodes get only
   what the preamplifier's output common mode, held at the replica's gate voltage, leaves above
   them. With the replica and output devices 1.25 um long that voltage is 18 mV higher at ss_hot
   (0.681 V against 0.663 V in the trim bench's operating point), and the lowest margin over tt,
   ss_cold, ff_hot and the five crossings is 53.8 mV, on an n cascode at ss_hot (settling bench,
   saturation_margin row).

2.15 Noise operating point lost at ss and 105 C
   After the resize the noise bench gave no figure at ss_cold, which it runs at 105 C and 1.71 V.
   The first Newton run, gmin stepping and source stepping all failed, and the fallback transient
   operating point overflowed. The held-level check then could not be read, so it no longer stopped
   the run. The deck now sets noopiter and 1000 iterations, which go straight to gmin stepping and
   find both phases' operating points, and an unreadable check counts as a failed one.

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

3.3 Front amplifier output-stage sources off target
   With the one trim code the front amplifier's output stage ran 5% to 8% high at tt and up to
   15% high at ff_hot and 1.89 V. Its replica sat with its drain at 0.65 V against 0.89 V at the
   output devices, its local source sat 0.16 V from its reference, and the control diode of the
   common-mode loop (1.12 um) against the eight-finger sinks gave a ratio that moved from 7.9 to
   8.2 over the corners. The replica drain is now lifted to the output common mode, every mirror
   from ib is 2 um long, and the sinks are eight units equal to the control diode, which gives
   0.45% to 3.1% over the corners.

3.4 Sinks of another width than their diode
   Sinks of 16 um at L = 2 against a 2 um diode ran 15% low at tt, since the kit's threshold
   depends on an instance's total width. Only identical instances mirror exactly.

3.5 Output-stage current in the mismatch run
   In 16 mismatch samples the output-stage current moved by about 8% (one sigma), 11.5% worst.
   The preamplifier's common-mode loop, which sets the output devices' gates against the
   replica, had a diode for its load and so little gain that the mismatch of its 1 um2 control
   diode (6.7%) and of its pairs (2.9%) reached the output current almost one to one. The
   detector now has a mirror load, so the control node is a high-impedance node, and its pairs
   are 64 um2. The worst of 16 samples at tt reads 4.0%.

3.6 Mirror drains apart
   With the mirror-loaded detector, the dump side sat 70 mV below the control side, and the
   channel-length modulation of the 1 um pairs put 2.3% on the output current at tt. The mirror
   devices are sized (3/6) so that both drains sit at the same level.

3.7 Phase margin of the new control node
   The high-impedance control node gave the common-mode loop a second pole, and its margin fell
   to 42 degrees at tt. A series branch of 6 kohm and 5.8 pF to vssa adds a zero near 4.5 MHz,
   which gives 52.9 degrees. A larger resistor did worse, because it pulls the node's parasitic
   pole into the loop band.

3.8 Trim bench open at DC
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

4.6 Miller sources sized for their own mismatch only
   The Miller tail and output sources, 18 um2 of pfet_01v8_lvt, gave about 1.8% sigma a tail
   (3.4% worst in 16 samples) where 1% was meant, since the reference mismatches too. They are
   now 72 um2 at the same W/L, on two fingers with a shared drain to keep the output capacitance
   down, and the worst Miller source in 16 samples reads 1.8%.

4.7 First fine decision missed at a crossing
   At ff with high resistors and capacitors (1.89 V, 105 C) the comparator bench gave no trip
   figures. The stage comparator's trip lay 1 mV inside the edge of its coarse bracket, and the
   fine sweep began there. Its first decision, the first after the operating point, read low at
   an input about 3 mV above one that the coarse sweep had decided high, so no later decision
   saw a fall, and the measure failed. The fine ramp now holds three widths outside the bracket for one
   period first. The trip error there is 8.2 mV, and tt is unchanged at 0.56 mV.

4.8 Over-range residue not recovered in one phase
   The design review (R21) found code 6 instead of 0 for the converter record's sample at -0.9 V,
   which follows one at +0.9 V, at tt, and 21 at ss_cold. The over-range bench, which feeds
   stages 3 to 6 the stage-2 residues of that sequence, shows the cause at tt. During the +0.9 V
   sample stage 4 drives the shared amplifier of pair 3-4 to +1.70 V differential, and the
   first-stage node xp falls to 0 V, so the output device is fully off. In the next p2 that node
   needs 30 ns to reach the level where the output device conducts again, and the output then
   slews at about 34 V/us differential, because the cross-coupled load takes part of the 10 uA
   tail. The 3.3 V step to the ideal -1.6 V is not done when the phase ends, and the residue stops
   at -0.45 V, so the later stages resolve a value near zero.

   A pair of pfet_01v8 clamps now joins each output to the first-stage node of its own side,
   gated by the other output. A clamp conducts once the outputs part by about one threshold, so
   the output device stays on and a saturated residue stops near 1 to 1.3 V. A clamp of 8 um by
   1 um held the bound at 1.34 V at ss_cold, where the slew is slowest, and the residue reached
   only -0.74 V. With clamps of 64 um by 0.5 um the over-range bench gives stage-3 residues of
   -1.08, -0.89 and -0.97 V at tt, ss_cold and ff_hot, where code 0 needs -0.75 V. The clamps'
   gates load the outputs and take 3 to 4 degrees of loop margin from stages 3 to 6 (57.2
   degrees for stage 3 at ff_hot). At ff_hot a residue of 0.759 V comes out 13 mV short, which
   only inputs within 25 mV of either end of full scale reach.

   The fix is not enough in mismatch at ss_cold. In the bench's two mismatch samples there the
   two directions move 175 to 215 mV apart, and the rising residue reaches only +0.74 and
   +0.84 V. The recovery row is missed, and in sample 1 the residue lies below the 0.75 V that
   code 255 needs. This part is still open.

4.9 Miller common-mode loop without crossover at ss with low RC
   In the crossings run (runs/crossings.md) the stability bench gave no common-mode margin for
   stages 4 and 6 at ss, 1.71 V and -40 C with low resistors and capacitors. Their common-mode
   loop gain lies flat between 0.72 and 0.79 from 100 Hz to 1 GHz, where stages 3 and 5 show 9.6
   at low frequency and 101 degrees. The differential loops there keep 60.7 to 69.4 degrees.
   A second scratch run printed the operating point before each common-mode loop. It is the same
   in both phases (outputs at 0.853 V against a vcm of 0.9 V, cmfb at 0.579 V, first-stage nodes
   at 0.644 V, inputs at 0.184 V), so the bias point is not what differs. The bench freezes only
   the cmfb node, and in p1 another common-mode path through the input pair and the stage-4
   feedback capacitors may remain, which has not been checked. The case is open in
   signoff/pending.

5 Noise bench
-------------

5.1 Noise read at the stage output
   .noise at the stage-1 output gave 414 uV referred to the input at tt and 105 C, more than
   stage 2 samples. The auto-zeroed top plates follow their bottom plates through the
   preamplifier's output impedance, which filters what stage 2 takes. The bench now reads the
   sampled charge, the mean of the bottom plates less the top plate, which gives 249 uV for
   that part.

5.2 Auto-zero noise taken from the top plate
   The top-plate voltage of preamplifier B read 635 uV, because it also carries stage 1's output
   noise through the capacitors. The auto-zero part is now the share of preamplifier B's own
   devices in the charge that stage 2 samples.

5.3 Closed switches read low in .noise
   A closed MOS switch gives only 0.87 to 0.88 of its thermal noise in .noise at 105 C. Sampling
   is therefore counted as kT/C from the capacitor values of the operating point, in place of the
   switches' share from .noise.

5.4 Preamplifier noise over the limit
   The first estimate was 453, 432 and 475 uV at tt, ss_cold and ff_hot (105 C), against 350 uV.
   Within a preamplifier the fold sinks gave about half, the output-branch loads about a fifth and
   the input pair 4%, because the 3.1 kohm degeneration (gm R of about 0.85) halved the pair's
   effective gm and so magnified every current source's noise. The degeneration is now about
   0.2 kohm, the sinks are 2.5 um long, and the loads carry 15 uA a side, which gives 304, 283 and
   326 uV (noise bench runs of the front amplifier as committed, at tt, ss_cold and ff_hot).

5.5 Longer sinks without headroom at ff_hot
   Fold sinks 3 um long left the fold cascodes in triode at ff_hot (0.13 V across a cascode with
   0.19 V of vdsat), and the front amplifier drew 553 uA. The preamplifier output sits near 0.59 V
   there, which must hold both devices. The sinks are 2.5 um long, the cascodes 16 um wide, and
   the cascode gate diode 2.65 um long.

5.6 Common-mode offset from the dump and control voltages
   With longer sinks the preamplifier output common mode sat 7 to 17 mV above the replica, and
   the output stage ran 10 to 15% high. The common-mode mirror balances only when dump and
   control sit at one voltage. Its devices now have a sink unit's length and current density.

5.7 Operating point lost with 2.5 uA common-mode sources
   Halving the common-mode pair sources broke the operating point at ff_hot (gmin and source
   stepping failed). The cause was not traced, and the sources stay at 5 uA.

5.8 Output branch too weak to settle
   With 10 uA loads the stage-1 residue stayed 2.66 mV from its final value at ss_cold, because a
   large step cuts the fold cascode off and that side slews at the load current. The loads carry
   15 uA.

5.9 Crossover raised by less degeneration
   Lower degeneration raised the effective gm, and pm_stage1 fell to 58.7 deg at a 49 MHz
   crossover. The Miller capacitors are 13.5 um square, which gives 40.7 MHz and 70 deg at tt.

6 Model bench
-------------

6.1 Loop gain read high at 10 Hz
   The loop gain of stage 1 read 2.5 dB high at 10 Hz in the model's gain runs (tt), because
   the 1e12 H helpers that tie the front amplifier's top plates to its preamplifier outputs close
   a loop of their own below about 100 Hz. Both gains are now read at 1 kHz, and the dominant
   pole near 1 kHz is taken out as 1/Re(1/A). From 300 Hz to 3 kHz the figures agree within
   0.002 dB at tt and ff_hot.

6.2 Stage 1 sampled nothing after an operating point
   At ss_cold the memory runs first started in p1, as the settling bench does, and stage 1 took
   no sample in that first p1, since its bootstrap capacitors are empty at the operating point.
   The stage-1 residue came out with the wrong sign and the run failed its swing check. The runs
   now open with 10 ns of p2 and a 30 ns p1 before the full phases, with helpers on the
   top plates and comparator inputs that float in the operating point.

6.3 Stage-1 comparator decided high 50 mV below its trip at ff_hot
   In the memory runs at ff_hot the stage-1 high comparator decided high for a 0.15 V input
   that followed a +0.775 V sample in one of the two runs, though its trip point lies at
   +0.2 V within 0.1 mV in the comparator bench. The redundancy absorbs such an error, and the
   converter's codes at ff_hot stay within 1 LSB, but a comparator that keeps a history is not
   expected. The runs now use a second sample of 0.1 V, 100 mV from either trip, and the cause
   is open (signoff/pending comparator_history_ff_hot).

6.4 Memory runs over their CPU budget
   The memory runs hold all three stage pairs with their comparators, decision latches and
   next-stage loads, about 2,100 kit devices, and reading that netlist costs 50 to 70 CPU-s
   before any simulation, because each kit MOS carries its own model bins. With two transients
   the module takes 103 to 180 CPU-s and the model bench 4.2 to 6.0 CPU-minutes a corner, over
   the 5 minutes asked at ss_cold (signoff/pending model_cpu). One deck read serves both
   transients, and the trim runs on the bias block alone.

6.5 Negative memory of the Miller pairs
   The Miller pairs carry -0.36% to -0.78% of the previous output into the next residue (a
   positive previous output lowers the residue by about 5 mV), and the front pair about 1e-5.
   The sign was first refused by the model, which took the fraction to lie in [0, 1). An
   underdamped loop that overshoots gives a negative fraction, so the model now takes (-1, 1).
   The mechanism in the Miller amplifier is not traced. At stage 3 the 5 mV is about 0.2 LSB
   referred to the input, and the model's ENOB holds 7.77 bits or more with it.

7 Correction logic and flow
---------------------------

7.1 Constraint check read only one of its checks
   The flow bench first called check_setup with the unconstrained-endpoints flag alone, which
   runs only that check, so pd without an input delay went unreported. The bench now calls
   check_setup with no check flags and fails unless it returns clean. pd carries a 0 ns input
   delay under its false path, which keeps the synchronisers' outputs timed by recovery and
   removal.

7.2 Tie cells against their neighbours
   The synchronisers' shift-in constant became two conb_1 cells, placed against a dfstp_1 and
   0.46 um from an inv_1. The sign-off tool's notes on sky130hd say that a conb_1 beside some
   cells breaks npc.2; no DRC was run on the routed block here to see it. flow/padding.tcl gives
   every conb_1 one free site on each side before each step that legalises, since the database
   does not keep the padding, and the flow then left no logic cell within 1 um of either.

7.3 Flash bit resolved 5.05 ns after its strobe at ss_cold
   With the record two cycles longer (R32), the converter run at ss_cold of commit 5b47f12 found
   one cycle, at 6.75 us, in which the flash middle bit fell 5.0 to 5.5 ns after the strobe,
   inside the window from 5 ns after the strobe to 3 ns after the capture edge that the own row
   flash_hold holds. The stage-6 residue then sat at -0.09 mV against the comparator's trip of
   +0.06 mV, so the latch regenerated from 0.15 mV. A regenerative latch takes longer the
   smaller its input, so a fixed 5 ns start of the window cannot hold for every residue near a
   flash trip. The bit settled about 94 ns before the capture edge, and the code error at
   ss_cold stays at 1 LSB. With the front amplifier's larger common-mode capacitors (8.1) the
   clean-clone CI run of commit 793137f found no flash move at any corner or sample, so the row
   is met there; the latch's longer decision from a tiny input is unchanged.

8 Start after power-down
------------------------

8.1 Front amplifier common mode not up when valid rises
   The converter bench ran only at tt, ss_cold and ff_hot, and the block benches start from an
   operating point with pd low, so no bench followed the front amplifier from a pd release. The
   wake bench (tb/wake.py) does: stage pair 1-2 with its real clock generator, trimmed bias and
   ladder, loaded by stage 3, from an operating point with pd high, reading the output common
   mode 3 ns before every clk edge. On the design of commit a7995eb the front amplifier's bias
   reaches it about 3 us after pd falls (ibfa falls from the supply only then), and until that
   moment load_gate stays near the supply and the outputs near 0 V. At ss_cold_low_rc the loop
   then lands in a state that the wake bench still shows 10 us after pd falls: the common mode
   climbs from 0.42 to 1.33 V during each p1 and falls back during each p2, while preamplifier
   B's output common mode sits up to 100 mV below the replica gate when it drives the output
   stage and A's 20 mV above it. The switched-capacitor loop holds only the mean of that
   sawtooth, near 0.85 V, since its sense capacitors of about 0.16 pF face some 5 pF of load
   gate. At ff_hot the common mode enters its 20 mV band 7.12 us after pd falls, past the 6.7 us
   at which the first valid code can be sampled. The converter at ss_cold_low_rc (runs/crossings.md
   section 3) converts its ramps inside this start, and gives an aperture spread of 5.18 ns. A
   scratch run with an added ideal common-mode helper on load_gate from 3 to 6.4 us after pd
   fell, 0.1 mS against 0.9 V, did not hold the common mode during p1 either (1.47 to 1.67 V
   at the ends of p1 while it acted), and the sawtooth returned once it stopped. As far as
   traced, the sawtooth lives on preamplifier B's input common mode, which moves when stage 2's
   bottom plates leave a low sampled common mode, and on an output stage that drifts freely
   within a phase. With the
   sense capacitors at 12.2 um (0.30 pF) and the refresh capacitors at 7.1 um, twice the area
   each, the switched-capacitor loop couples the output to load_gate twice as strongly and
   refreshes twice the charge. The wake bench then settled within 20 mV by 5.62 us at
   ss_cold_low_rc and by 3.22 to 4.92 us at the seven other corners, and the settling, stability
   and noise benches at tt, ss_cold and ff_hot still met their rows, with pm_stage2 at ff_hot
   down from 59.1 to 55.6 degrees (runs by hand on the mended design, runs/crossings.md
   section 3). Four times the area settled by 5.52 us at ss_cold_low_rc and was not taken, since
   it adds some 0.6 pF of load a side against 0.2 pF.

8.2 Aperture ramps inside the start at ss_cold_low_rc
   The converter record at ss_cold_low_rc on the design of commit 09dd0fe gave the same 64 codes as
   on that of a7995eb, but a code error of 6 LSB against 2 before: the bench measures the aperture
   delay on six input ramps 18 to 23 cycles (3.6 to 4.6 us) after pd falls, and at this corner the
   front amplifier's common mode settles only 5.62 us after pd falls. The delay read -3.89 ns with
   a spread of 23.4 ns (2.18 and 5.18 ns before), so the ideal quantizer's instants moved and every
   code's error with them. The aperture delay is a property of the started converter, so the bench
   now converts its test samples after the sine: the sine runs 14 whole periods from the same start
   and ends at 0 V past the 64th judged sample, and the two samples beyond full scale, one sample
   at 0 V and the six ramps follow it, 4.75 cycles more of record. The judged samples keep their
   instants on the sine. On the design of 09dd0fe the record at ss_cold_low_rc with the bench of
   commit 6492c09 then gave aperture_ns 3.91 ns with a spread of 0.089 ns, code error 1 LSB (one
   code of 64, the first valid code exact) and model agreement 0.28 LSB (runs/crossings.md section
   3). In the same run one flash decision from a 0 V sample before the first valid code took 5.6 ns
   (7.3), which stands in signoff/pending as flash_hold_ss_cold_low_rc.


8.3 CI past its 120 minutes
   The project's CI run of commit 60c2a66 stopped at its 7,200 s limit inside the wake
   configuration, after drumlin's spec (5,254 s) and faults (1,189 s). The converter records
   had grown to 68 to 79 CPU-minutes from 40 to 47, which a record stretch on the old and the
   new front amplifier capacitors traced to the machine's CPU rate, not the design: the time
   points and Newton iterations agree within 2% (runs/converter_cpu.md section 14). The model
   bench now runs its parameter benches side by side while memory allows, and `.ci/run` runs
   crossings and wake beside drumlin at the lowest priority, two benches at a time, since six
   converter records hold about 10 GB (1.7 GB each in the clean-clone run of c3f5826) and a model
   bench up to 3 GB of the machine's 24 GB. In the clean-clone run of c3f5826 a crossings trim
   run at nice 19 then waited past the 30-minute default for a free core and timed out; with
   100 minutes on the crossings trim and wake benches (commit a7b4946) crossings passed in the
   clean-clone run of a7b4946. The CPU total is unchanged (converter_cpu in signoff/pending).
