.. ==============================================================================
.. design_review.rst : review findings, their fixes and covering runs
.. ==============================================================================

Design review
=============

1 Findings
----------

The plan was reviewed before any design work by reviewers who had the specification and the plan
and no part in either. They worked concrete cases by hand, and no circuit was simulated at that
stage. Two cases from a second reading of the plan are entered as R11 and R12. R20 to R26 come from
runs of the landed design at commit 5ccf2b9, and R30 and R33 from a reading of the plan's
remaining parts. The table below
gives each failing case, its severity, the fix taken in the design and the bench, figure or test
that covers it. Where a covering figure is not met yet, its row stands in signoff/pending with the
best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An untrimmed spread of 0.65 to 1.5 of target needs about 18 geometric codes. A linear
       4-bit mirror then leaves 4.75% of rounding, and mirror mismatch adds about 3%.
     - high
     - Constant-gm core near weak inversion, so the current goes nearly as 1/R. Weights set
       from the measured spread, rounding at most 1.5%, mirrors at 1% sigma. The procedure
       refuses a non-monotonic or near-zero table.
     - trim bench (untrimmed_ratio, step_pct, bias_error_pct at every corner and supply, and
       16 mismatch samples); tests/test_trim.py
   * - R2
     - Stage-1 settling did not close. After 5 ns of decision only 75 ns remain, the load is
       1.45 pF (tt) to 1.6 pF (ss_cold), a 55 degree loop needs about 90 ns for 0.1%, and
       60 uA per side slews too slowly for the 1.6 V step left by stage 2.
     - high
     - Front amplifier designed for 60 to 70 degrees, 25 MHz of crossover (22.5 MHz worst) and
       100 uA per side in the output stage at ss_cold. 55 degrees stays the row.
     - settling bench (settle_ns with the worst previous output, the real decision latch and
       DAC drivers, and the code below the picked trim); stability bench with the same load
   * - R3
     - 70 dB of gain leaves 0.07% of static error, most of the 0.1% band, and falls at 105 C.
     - medium
     - At least 80 dB at every corner. Settling is counted against the ideal residue
       2 v_s - D Vref.
     - settling bench static_error_mv; stability bench gain_stage1_db at ff_hot
   * - R4
     - Block benches fed the 27 C bias current at every temperature, so ss_cold settling read
       optimistic.
     - medium
     - Every bench that holds the bias block trims it at 27 C and 1.8 V in its own session and
       then runs at the corner's temperature and supply.
     - trim bench unit_cold_ua, unit_room_ua and unit_hot_ua; settling and stability benches
   * - R5
     - Auto-zero through preamplifier A makes the sampled charge lag the input by about
       1.7 ns, 1.24 LSB at 1 MHz and -1 dBFS.
     - high
     - The stage-1 sampling instant is the p1e edge less an aperture delay measured at the same
       corner by two-slope ramps at three levels. They are converted in the record's transient
       after the sine, once the converter has started, and never fitted on the record's codes.
     - converter bench aperture_ns; own row aperture_spread (at most 0.3 ns)
   * - R6
     - A differential-difference preamplifier driven by the 0.4 V flash threshold on one pair
       saturates, so the outer flash decisions rest on offset.
     - medium
     - Each input pair compares one input with its own tap, low-threshold pairs at the 0.7 V
       tap, trip points within 0.1 V (flash) and 0.15 V (stages).
     - comparator bench trip_error_stage_mv, trip_error_flash_mv and decision_ns at every
       corner
   * - R7
     - In auto-zero the preamplifier's input common mode equals the output device's gate
       voltage, and an NMOS input pair's tail leaves saturation at ss_cold.
     - medium
     - The output device's gate voltage less the input pair's gate-source voltage exceeds the
       tail's saturation voltage by 50 mV at 1.71 V and -40 C.
     - settling bench sat_margin_amplify_mv and sat_margin_autozero_mv at every corner
   * - R8
     - The flash code had no latch, so it returned to reset before the logic captured it.
     - medium
     - A seventh decision latch holds the flash code from the end of p1.
     - comparator bench (flash latch); converter bench: two samples beyond full scale must give
       flash codes 3 and 0 and output codes 255 and 0, and the flash bits must hold from 5 ns
       after their strobe to 3 ns after the capture edge in every cycle from the first ramp on
   * - R9
     - With pd low while the supplies ramp the wake-up counter starts unknown, and valid could
       rise before the bias has started.
     - medium
     - pd stays high while the supplies ramp and for two cycles after.
     - startup bench (ramp with pd high, then release); converter bench fails on any unknown
       code or valid; logic bench's Icarus reset test (logic_reset, logic_power_down)
   * - R10
     - The record needs about 20.6 us and its CPU time was never measured.
     - medium
     - Record until 64 valid codes and fail on early valid, fewer codes or unknowns, within
       12 minutes of one core a run.
     - tests/test_converter_record.py; runs/converter_cpu.md (ten cycles at ss_cold, then the
       whole runs); converter bench trim_cpu_s and record_cpu_s
   * - R11
     - A part trimmed once keeps its code from 1.71 to 1.89 V, but the benches trimmed again at
       the run's supply. A part whose current moves 6% at 1.89 V would pass with 1.5% of
       rounding and ship 6% off.
     - high
     - Trim at 27 C and 1.8 V only, and keep that code in every bench while supply and
       temperature move. Core and monitor mirror cascoded for 1% over supply.
     - trim bench bias_error_pct at 1.71, 1.8 and 1.89 V with the one code; every bench that
       holds the bias block (model/bench.py trim_part and run_corner)
   * - R12
     - Low R and slow transistors both raise a constant-gm current, so a range measured only at
       ss with high R and ff with low R misses the crossed corners (1.22 of target at ss with
       low R), and 1 mV of core mismatch adds 2%.
     - high
     - The untrimmed spread is measured at tt and at the four crossings, with three sigma of
       core mismatch, before the weights are set.
     - runs/bias_spread.md (tb/spread.py); signoff/crossings.toml rows at ss with low R and
       ff with high R
   * - R13
     - The amplifiers' tail and output-stage sources have no headroom for a cascode, and an
       uncascoded source 0.5 V away from its reference adds about 2% that no budget held.
     - high
     - Cascodes stay inside the bias block. Each amplifier's local reference has its drain
       near that of its sources, which are sized for 1% sigma. bias_error_pct is measured at
       the amplifiers' own sources.
     - trim bench holding the amplifiers in their operating point, every corner and 16 samples
   * - R14
     - A binary mirror's relative step is largest at its lowest gain, so 1.5% of rounding
       allows a spread of at most 1.45, and a core in moderate inversion reaches 1.58.
     - medium
     - Core near an inversion coefficient of 0.1, core and monitor mirror at 2% for three
       sigma, largest step at most 3%.
     - trim bench untrimmed_ratio and step_pct at every corner
   * - R15
     - The procedure failed only on a non-monotonic or near-zero table, so a part reading 0.77
       of target got code 15 and shipped at 0.90.
     - medium
     - The procedure also fails when the nearest reading lies more than half a step from the
       target.
     - tests/test_trim.py (tables wholly below and wholly above the target fail)
   * - R16
     - Trim readings taken with pd high, or in the core's zero-current state, read zero.
     - medium
     - The trim holds pd low, and the start-up acts in DC.
     - startup bench trims with pd low before its ramp; the picker refuses a near-zero reading
   * - R17
     - At ss and -40 C pfet_01v8 has about 1.1 V of threshold, so common device choices for the
       preamplifier do not fit under 1.71 V.
     - high
     - Folded-cascode preamplifiers with pfet_01v8_lvt input pairs and an NMOS common-source
       output stage.
     - settling bench saturation margins at ss_cold and ff_hot
   * - R18
     - No plain switch conducts well at 0.9 V at ss, 1.71 V and -40 C (44 kohm for the landed
       transmission gate), so the input switch's tracking delay moves with the input and the
       vcm switch costs the stage-1 loop its phase margin.
     - high
     - Bootstrapped nfet_01v8 switches at the stage-1 input, lvt transmission gates elsewhere
       sized at ss_cold, bootstrapped where their resistance costs settling or margin.
     - switches bench on-resistance rows at every corner; converter bench aperture_spread_ns
   * - R19
     - A preamplifier pair at a gm/Id of 16 leaves its tail only 0.03 V over saturation at
       ss_cold.
     - low
     - Input pair at a gm/Id of 18 or more, or a tail at 13 or more with a larger gate.
     - settling bench sat_margin_autozero_mv at ss_cold
   * - R20
     - The trimmed bias held in mismatch by the draw. The row's 16 draws gave 4.98% at worst,
       but 48 draws at tt gave 7.60% and 6.06% in two parts, mean near 2.9% and sigma 1.41%.
       Both were the front amplifier's output stage with both sides high together, a
       common-mode error of replica, output devices and common-mode detector.
     - high
     - Output-stage current set so that mean plus three sigma over 48 draws is at most 5%
       (aim 4%), with noise, settling and phase margins kept.
     - trim bench over 48 draws at tt outside CI (runs/bias_mismatch.md), each source's sigma
       printed; bias_trim_mismatch over its 16 draws in CI
   * - R21
     - Over-range input was not clipped. After the +0.9 V sample the Miller amplifier of pair
       3-4 sat at +1.70 V, and in the next p2 stage 3 reached only -0.42 V of the -1.6 V it had
       to drive, so the -0.9 V sample gave code 6 at tt and 21 at ss_cold.
     - medium
     - The shared amplifiers recover from either saturated output within a phase, and the
       record keeps the +0.9 V then -0.9 V sequence.
     - converter bench flash_low, overrange_low and overrange_high at every corner and sample;
       overrange bench at every corner
   * - R22
     - Mismatch sample 1 of the converter gave no figure, because the operating point of its
       trim transient failed.
     - medium
     - The trim reads mon in a state that every draw can solve, as a tester would read it.
     - converter bench, three mismatch samples
   * - R23
     - A converter run cost 36 to 56 CPU-minutes, CI took 57 minutes on 8 cores, and the
       sign-off's 320 CPU-minutes would overrun CI's 120 minutes on 2 cores.
     - high
     - At most 25 CPU-minutes a converter run at the slowest corner and 200 CPU-minutes for
       the whole sign-off with its planted faults, each lever measured on a whole record.
     - runs/converter_cpu.md at every corner, with the CI time
   * - R24
     - The main job ran for 37 minutes and ended in a make error without the table of codes,
       because `signoff sim` exits non-zero while an own row is missed.
     - medium
     - The main job states its time, prints trim code, codes beside the ideal ones, code error
       and power whatever the rows say, and fails only on a failed simulation.
     - the README's first command on a clean clone
   * - R25
     - The fold sinks kept 40 mV of saturation margin at ff_hot, and the amplify path 36 mV at
       ss, 1.71 V and 105 C.
     - medium
     - At least 50 mV for every signal-path device at every corner and crossing, as an own row
       of the settling bench.
     - settling bench saturation_margin at every corner; crossings run (runs/crossings.md)
   * - R26
     - Halving the record's step had been shown to move no code only on an earlier design.
     - low
     - One run at half the step at tt on the final design.
     - runs/converter_cpu.md
   * - R30
     - An extracted netlist renumbers its devices, so benches that probe front_amp devices by
       instance name (trim, noise, saturation margins) would stop once the core is drawn.
     - high
     - Each bench finds a device by its terminal nets and type, fingers summed, with a test
       that the lookup reads the same values as the instance names on the schematic.
     - tests/test_devices.py and tests/test_devices_schematic.py; trim, noise and settling at
       every corner
   * - R28
     - A model whose capacitor ratio or gain is typed in passes enob even with a capacitor
       drawn one size too large, so the fault that must move a model figure goes unseen.
     - high
     - Every model parameter comes from a simulation of the blocks at the same corner, the
       capacitors as the simulator holds them.
     - model bench at every corner; planted fault stage1_cf_one_size_larger caught by enob
   * - R29
     - pd is asynchronous to clk and cleared the registers of both clock edges. Released within
       a register's recovery window, some registers would leave reset a cycle apart, so the
       first codes misalign or the wake-up count is off by one.
     - medium
     - align.sv asserts its reset at once and releases it through two flops in each clock-edge
       domain. The datasheet states the sequence.
     - logic bench's reset test, pd released at eight phases around both edges (logic_wake);
       the flow's recovery and removal checks (setup and hold slack rows)
   * - R31
     - The MDAC's four capacitors shared one size, set in the stage-pair netlists that the
       sign-off's cell netlist does not hold, so a model reading that netlist saw 0.5 pF in
       every stage and no mismatch draw, and a Cf one size larger could not be written.
     - high
     - mdac takes separate sizes wcs and wcf. The model's memory runs include the stage-pair
       netlists and read each capacitor from the simulator.
     - model bench (capacitor figures of every stage); the planted fault
   * - R32
     - The synchroniser starts the wake-up count two edges later, so valid rises at edge 38 and
       the record, which stopped 101 periods after pd, would hold 63 valid codes and fail every
       converter row.
     - high
     - The record's length follows align.sv's wake-up count and synchroniser depth
       (tb/converter.py SYNC_DEPTH), and the datasheet states the count of 38.
     - converter bench at every corner; tests/test_converter_record.py with valid at edge 38
   * - R33
     - The CPU of the later parts (model, drawn core, flow, planted faults) adds up past a
       2-core CI.
     - high
     - One ceiling for every issue, the whole sign-off with its planted faults within
       200 CPU-minutes.
     - sign-off CPU recorded in runs/converter_cpu.md at each issue's end
   * - R34
     - A 64-sample ideal sine cannot give the textbook SNR within 0.1 dB, since its
       quantization error moves with the phase.
     - medium
     - The ideal test uses a 4096-point record within 0.3 dB.
     - tests/test_pipeline.py and tests/test_spectrum.py
   * - R35
     - After pd falls at ss_cold_low_rc the front amplifier's output common mode swings 0.42 to
       1.33 V each cycle; at ff_hot it settles at 7.12 us, past the first valid code's sample.
     - high
     - Common-mode sense and refresh capacitors of the front amplifier twice as large
     - wake bench, wake_common_mode; converter bench at ss_cold_low_rc, code_error_low_rc

2 Covering runs
---------------

The table below gives, for each finding, what its covering bench or test showed on the
schematic, at tt, ss_cold and ff_hot (in that order) unless a figure names another run. The
figures of R1 to R19 come from the whole `.ci/run` on a clean clone of commit 0c87464 on
2026-12-23, except in R8, R10 and R13, whose figures and those of R20 to R33 come from the
whole `.ci/run` on a clean clone of commit 119494f on the same day, which took 39.8 minutes on
8 cores. A finding whose bench does not exist yet says so, and its rows stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - ID
     - Result
     - Status
   * - R1
     - Untrimmed ratio at code 8 of 1.02, 0.89 and 1.20 of target, largest step 2.1% to 2.8%;
       the picker's tests pass.
     - covered
   * - R2
     - settle_ns 52.8, 66.4 and 38.4 ns with the front amplifier redesigned for noise (less
       degeneration, 2.5 um fold sinks, 15 uA loads).
     - covered
   * - R3
     - Open-loop gain 97.2, 99.2 and 87.1 dB (front amplifier design runs of 2026-12-22 before
       its commit).
     - covered
   * - R4
     - Trimmed unit 8.15, 9.94 and 11.88 uA at -40, 27 and 105 C (tt); every bench that holds
       the bias block trims it first.
     - covered
   * - R5
     - aperture_ns 4.43, 5.00 and 3.82 ns, spread over the three input levels at most 0.021 ns
       (own row aperture_spread met); with the instant at the p1e edge less that delay the code
       error is 0, 0 and 1 LSB. The converter bench runs the model, noise off, at the same
       instants (model_rms_lsb 0, 0.22 and 0.18 LSB in the clean-clone CI run of commit 81c7227).
     - covered
   * - R6
     - Trip errors 0.57, 1.86 and 1.69 mV (stages and flash), decision 3.26, 3.34 and 3.22 ns,
       with nominal devices; no mismatch run of the comparators yet.
     - covered at the corners
   * - R7
     - Lowest saturation margin of a front amplifier device 88, 96 and 58 mV in amplify and 85,
       93 and 64 mV in auto-zero (front amplifier design runs of 2026-12-22 before its commit);
       the fold cascodes set the margin at ff_hot.
     - covered
   * - R8
     - The flash bits hold through their window in every cycle at every corner (flash_hold met).
       The +0.9 V sample gives flash code 3 and output code 255, and the -0.9 V sample after it
       flash code 0 and output code 0, at every corner and in the three mismatch samples, since
       the Miller amplifiers recover from saturation (R21).
     - covered
   * - R9
     - settle_us 2.45, 1.85 and 2.96 us after a ramp with pd high, pd current below 0.12 uA.
       The Icarus reset test (tb/align_reset.sv, commit 540ecea) found no unknown output bit and
       no nonzero code or high valid while pd was high, over eight releases.
     - covered
   * - R10
     - Record checks tested. Whole runs took 31.0 to 34.9 CPU-minutes (1,863 s at ff_hot to
       2,092 s at ss_cold), so the 12-minute aim is missed by a factor of about three (R23).
     - covered, CPU aim missed
   * - R11
     - bias_error_pct at most 0.88%, 0.79% and 3.13% over 1.71, 1.8 and 1.89 V with the one
       code picked at 27 C and 1.8 V.
     - fixed
   * - R12
     - Spread 1.39 with the four crossings and three sigma of mismatch (runs/bias_spread.md);
       bias_trim_crossed met at ss_low_r and ff_high_r.
     - fixed
   * - R13
     - Read at the amplifiers' own sources: corners within 2.48%, and at most 2.77% in 16
       mismatch samples at tt after the output stage's resize (R20).
     - fixed
   * - R14
     - Largest step 2.9% and rounding 1.44% from the measured spread.
     - covered
   * - R15
     - Tables wholly below and wholly above the target fail in tests/test_trim.py.
     - fixed
   * - R16
     - The trim drives pd low itself and refuses a transient operating point; the startup
       bench trims before its ramp.
     - fixed
   * - R17
     - Folded-cascode preamplifiers with pfet_01v8_lvt pairs meet settling and margins at
       ss_cold.
     - covered
   * - R18
     - Stage-1 input switch 47 to 110 ohm, spread 7.5, 64.5 and 8.3 ohm; series switches at most
       450 ohm (stages 1 and 2) and 2.2 kohm (stages 3 to 6); all own rows met.
     - covered
   * - R19
     - See R7.
     - covered
   * - R20
     - 48 draws at tt on the resized front amplifier (ib mirrors 4 um long, replica a full copy
       of the output device, longer output devices): mean 1.95%, sigma 0.90%, mean plus three
       sigma 4.65%, largest 4.59% (runs/bias_mismatch.md). The row's 16 draws give 2.77% at
       worst. What is left is the output pair's common part, sigma 1.61%.
     - fixed; the 4% aim is missed
   * - R21
     - Output pfet clamps bound the Miller amplifiers' swing, so stage 3 reaches 278, 90 and
       169 mV beyond full scale in the over-range bench. The converter gives codes 0 and 255 and
       flash codes 0 and 3 at every corner and in the three mismatch samples, in this run and
       in runs/converter_cpu.md, section 10. Two mismatch samples of the over-range bench at ss_cold miss its row (-58.5 and
       43.4 mV, runs/overrange.md).
     - fixed at the corners; ss_cold in mismatch open, listed
   * - R22
     - The trim starts from pd high and reads mon as a time average. All three samples give a
       figure, 1, 1 and 1 LSB, in runs/converter_cpu.md, section 10, and in this run.
     - fixed
   * - R23
     - Device bypass took a fifth off the record, trtol and the bridge delays nothing. A run
       took 31.0 to 34.9 CPU-minutes in this run against 25, and CI 39.8 minutes on 8 cores.
     - open, listed (converter_cpu)
   * - R24
     - The main job prints the sign-off's verdict and then the bench's log, and fails only when
       no code error was printed. The README's first command, run on a clean clone of commit
       119494f with an empty HOME, took 35 minutes, printed trim code 7, the 64 codes beside
       the ideal ones, a code error of 0 LSB and 2.256 mW, and exited with status 0 while
       model_agreement stood unmeasured.
     - fixed
   * - R25
     - saturation_margin 84.8, 91.0 and 73.2 mV, and 53.8 mV at worst over the crossings
       (ss_hot, runs/crossings.md).
     - fixed
   * - R26
     - The half-step run at tt gave the same 64 codes as the run at 1 ns (runs/converter_cpu.md,
       section 10).
     - covered
   * - R30
     - The trim and settling benches find devices by type and nets. tests/test_devices.py
       tests the lookup, and `make test-schematic` compares it with the instance names at tt
       (41 devices). The noise bench still names its devices.
     - open for the noise bench, listed
   * - R33
     - The whole `.ci/run` used 239 CPU-minutes (14,360 s of user and system time), against
       200, so it would take about two hours on 2 cores. The six converter runs take 200 of
       them, and the faults check took 139 s of wall time.
     - open, listed (converter_cpu)

   * - R28
     - Model bench runs of commits 07dcd27 and e7d9f82: enob 7.78, 7.79 and 7.77 bits, sfdr
       67.9, 67.8 and 67.1 dBc. With stage 1's Cf drawn one size larger (0.609 pF read against
       0.502 pF at tt) the model gives 4.50, 4.50 and 4.49 bits in the faults check of the
       clean-clone CI run of commit 81c7227.
     - covered
   * - R29
     - The reset test released pd at eight instants around both clock edges and mid-phase, and
       valid rose at the 38th rising edge after each (logic_wake). The flow bench on the files of commit
       158df4f times the synchronisers' outputs as recovery and removal checks: recovery slack
       196.7 and 198.5 ns, removal slack 1.17 and 0.39 ns at the slow and fast Liberty corners.
     - fixed
   * - R32
     - In the clean-clone CI run of commit 036853e valid rose 37.26 periods after pd fell, on
       the 38th rising edge, at tt, ss_cold and ff_hot and in the three mismatch samples, and
       every record held 64 valid codes with a code error of 1 LSB.
     - fixed
   * - R31
     - Capacitors as held: 0.502 and 0.202 pF (tt), 0.567 and 0.230 pF (ss_cold), 0.442 and
       0.176 pF (ff_hot) in stages 1-2 and 3-6; the fault's Cf reads 0.609 pF.
     - fixed
   * - R34
     - The ideal 4096-point record gives SNR 48.75 dB against 48.92 dB, and ENOB 7.81 bits.
     - fixed
