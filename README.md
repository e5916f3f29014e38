# drumlin-pipe

drumlin-pipe is an 8-bit, 5 MS/s pipelined ADC hard macro for a general-purpose microcontroller on
SKY130 at 1.8 V. Six 1.5-bit stages and a 2-bit flash resolve each sample with no front
sample-and-hold. Adjacent stages work in opposite phases and share their amplifier and their
comparators: stages 1 and 2 share a partially shared front amplifier (two auto-zeroed
folded-cascode preamplifiers switched into one common-source output stage with switched-capacitor
common-mode feedback), and stages 3-4 and 5-6 each share one two-stage Miller amplifier. A
constant-gm bias with a 4-bit production trim feeds the amplifiers, and SystemVerilog logic aligns
and corrects the digits.

## 1 Block diagram

```
               pair 1-2                  pair 3-4                  pair 5-6
inp,inn -50R-> mdac1 --> mdac2 --------> mdac3 --> mdac4 --------> mdac5 --> mdac6 --> flash
               preamp A  preamp B          miller_amp                miller_amp          |
               front_amp output stage      (shared)                  (shared)            |
               comparators 1-2            comparators 3-4           comparators 5-6     |
               decision 1, 2              decision 3, 4             decision 5, 6  decision f
                    \__________________________ digits d1..d6, f _____________________/
                                                      |
                                          align (SystemVerilog) --> code[7:0], valid
clk --> clockgen --> p1, p1e, p2, p2e, strobes     iref --> comparator bias
trim[3:0], pd --> bias (constant-gm, start-up, trim mirror) --> amplifiers, mon
vrefp, vrefn --> ref_ladder --> comparator thresholds
```

## 2 Results

Every block is a transistor-level circuit on the SKY130 kit, and the whole converter converts on
transistors at tt, ss_cold and ff_hot. After pd falls, the front amplifier's output common mode
settles before the first valid code is sampled at those corners and at the five crossed corners,
and at ss, 1.71 V, -40 C with low resistors and capacitors the converter's code error is 1 LSB
(runs/crossings.md section 3), with one late flash decision before valid listed in signoff/pending.
The datasheet (doc/datasheet.rst) gives every row at every corner, with its limit and source, the
timing, the trim procedure and the open items. The table below sums it up. Its figures come from
the whole `.ci/run` on a clean clone of commit 4d86964 on 2026-12-25, which took 97.5 minutes and
681 CPU-minutes on 8 cores and ended in SIGNOFF PASS for drumlin, crossings and wake; enob and sfdr
are the model's, the logic rows come from Icarus and the slack rows from the routed logic, and
every other figure from the schematic.

| Row | Limit | Figure (tt / ss_cold / ff_hot) | Bench |
|---|---|---|---|
| code_error_tt | at most 1 LSB | 1 LSB | converter |
| code_error | at most 2 LSB | 1 / 1 / 1 LSB | converter |
| code_error_mismatch, 3 samples at tt | at most 2 LSB | 1, 1, 1 LSB | converter |
| power | at most 4.5 mW | 2.26 mW | converter |
| aperture_spread (own row), aperture delay | 0.3 ns | 0.069 / 0.038 / 0.076 ns; delay 4.43 / 4.99 / 3.85 ns | converter |
| flash_hold (own row) | 0 moves | 0 / 0 / 0; 1 at ss_cold_low_rc before valid, by make converter-low-rc on 2026-12-25 (runs/crossings.md section 3, doc/failures.rst 7.3) | converter |
| flash_low, flash_high (own rows) | code 0, code 3 | met at every corner and sample | converter |
| overrange_low, overrange_high (own rows) | code 0, code 255 | met at every corner and sample | converter |
| overrange_recovery (own row) | at least 50 mV | 278 / 90 / 169 mV | overrange |
| noise, at 105 C (estimate) | at most 350 uV | 303 / 283 / 326 uV | noise |
| settling | at most 80 ns | 54.5 / 67.0 / 40.5 ns | settling |
| saturation_margin (own row) | at least 50 mV | 85.8 / 91.1 / 73.3 mV | settling |
| pm_stage1, pm_stage2 | at least 55 deg | 66.6, 65.9 / 75.8, 80.9 / 58.0, 55.6 deg | stability |
| pm_stage3 to pm_stage6 | at least 55 deg | 61.5 to 70.3 / 66.4 to 75.5 / 57.2 to 65.6 deg | stability |
| pm_autozero | at least 55 deg | 83.3 / 83.3 / 82.8 deg | stability |
| pm_common_mode | at least 45 deg | 53.4 / 62.8 / 58.8 deg | stability |
| startup | at most 5 us | 2.45 / 1.85 / 2.96 us | startup |
| wake_common_mode (own row), front amplifier common mode after pd falls | at most 6.7 us | 4.62 / 4.92 / 4.32 us; 3.22 to 5.62 us over the five crossings | wake |
| bias_trim, at 1.71 to 1.89 V | at most 5% | at most 2.48% (ff_hot, 1.89 V) | trim |
| bias_trim_mismatch, 16 samples at tt | at most 5% | 2.77 % | trim |
| bias_trim_crossed (own row) | at most 5% | at most 2.39% (ss_low_r, 1.89 V) in 9 runs | trim, crossings |
| comparator trip, stage and flash (own rows) | 150 mV, 100 mV | at most 2.44 and 1.85 mV | comparator |
| comparator decision (own row) | at most 5 ns | at most 3.34 ns | comparator |
| clock gap, clock lead (own rows) | 1 ns, 0.5 ns | at least 1.72 and 1.91 ns | clockgen |
| switch rows (own rows) | 320, 100, 1300, 640, 2600 ohm | met, stage-1 input at most 110 ohm | switches |
| enob (model) | at least 7.3 bit | 7.78 / 7.79 / 7.77 bit; 4.49 to 4.50 bit with stage 1's Cf one size larger | model |
| sfdr (model, stretch) | at least 60 dB | 67.8 / 67.8 / 67.3 dBc | model |
| model_agreement | at most 0.5 LSB rms | 0.25 / 0.25 / 0.22 LSB | converter |
| logic_bench, logic_reset | 0 mismatches, 0 unknown bits | 0 of 2,629 codes, 0 | logic |
| logic_wake, logic_power_down (own rows) | valid at edge 38, outputs cleared | met for 8 releases of pd | logic |
| flow_violations | 0 | 0 | flow |
| setup and hold slack, slow / fast Liberty corner, 5% derate | at least 0 ns | 73.1 and 0.49 / 77.6 and 0.11 ns | flow |

The correction logic routes to 217 standard cells of 2,734 um2 on a 90 by 90 um die (8,100 um2)
in the stock OpenROAD flow, whose figures the flow bench prints.

Over 48 mismatch samples at tt the trimmed bias error has a mean plus three sigma of 4.65%
(runs/bias_mismatch.md). The block benches at the five crossed corners meet their rows, with the
lowest margins at ff_hot_low (57.0 degrees for stages 3 to 5) and 53.8 mV of saturation margin at
ss_hot, but the Miller amplifiers' common-mode loop in stages 4 and 6 gives no margin at ss with
low RC (runs/crossings.md, open). In the run named above a converter run took 74 to 89
CPU-minutes against the 25 that the design review asked for, and the whole CI 703 CPU-minutes
against 200 (runs/converter_cpu.md section 14, open). The front amplifier draws 488 uA at tt averaged
over a period in the settling bench, against 450 uA in the plan's budget. In the run of commit
119494f the other supply currents at tt, against their budgets, were 109 uA for each Miller
amplifier (150), 14 uA for each comparator (30), 17 uA for the clock generator (60) and 50 uA for
the bias block (80).

The model (model/pipeline.py) is the stage equation of the pipeline: each stage's digit from its
two trip points, the residue (1 + Cs/Cf) v - D (Cs/Cf) Vref per side scaled by 1/(1 + 1/(beta A)),
a fraction of the shared amplifier's previous output, and noise sampled at each stage's input, with
the flash and the correction of rtl/align.sv. The model bench simulates the blocks at its own
corner for every parameter (capacitors as the simulator holds them with the stage-pair netlists,
loop gains, the memory of each pair from two transients, comparator trip points and the noise
estimate's parts), then converts a 4096-point coherent sine at 1.002 MHz and -1 dBFS. The
converter bench runs the same parameter benches, except noise, and the model with its noise off at
the record's sampling instants. The plots below are generated by `make plots` (doc/plots.py) from
the model and converter benches at tt of the run named above.

![Model spectrum at tt](doc/img/model_spectrum.png)

![Record codes at tt](doc/img/converter_codes.png)

## 3 Tools

The project needs the SKY130 kit under $PDK_ROOT, ngspice 45 with its shared library, Icarus
Verilog with ngspice's ivlng co-simulation library, Yosys with read_slang, OpenROAD-flow-scripts
under $FLOW_HOME with its sky130hd platform, Python 3 with numpy, matplotlib and pytest, and
`signoff`, the sign-off command. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## 4 Use

Two commands set up a fresh machine of this kind. The first runs the main job, the converter bench
at the typical corner, which took 78 CPU-minutes in the clean-clone CI run of commit 4d86964. It
trims the part and converts the 64-sample sine, then two samples beyond full scale and the aperture
ramps. It prints the sign-off's verdict on the converter's rows and then the bench's log, with the
trim code, the 64 codes beside the ideal ones, the code error, the aperture delay and the power. A
missed row does not stop it, and it fails only when the simulation fails and gives no code error.
The second passes the tests.

```
python3 -m pip install -r requirements.txt && make converter CORNER=tt
python3 -m pip install -r requirements.txt && make test
```

Each bench runs alone at one corner with `make BENCH CORNER=tt` (or ss_cold, ff_hot), which calls
`signoff sim signoff/drumlin.toml BENCH --corner CORNER`. `make signoff` runs every bench at every
corner and ends in SIGNOFF OPEN while rows stand in signoff/pending, and CI runs `.ci/run`.

## 5 Files

| Folder | Contents |
|---|---|
| design/ | One subcircuit a file, and the netlists above them (pair12, pair_miller, adc_core) |
| tb/ | Plain ngspice benches, the command benches (model and its parameter runs, settling, stability, trim, startup, converter, logic, flow) and the logic's testbenches |
| model/ | Pipeline model and its spectrum figures, trim procedure, measurements and bench set-up |
| rtl/ | align.sv, digit alignment, correction, output register, wake-up and pd synchronisers |
| flow/ | OpenROAD-flow-scripts configuration and timing constraints of align.sv |
| signoff/ | Configurations, the copy of the locked limits, and the open items |
| tests/ | Tests of the measurements, the device lookup, the trim procedure, the record checks and the bridged logic; planted faults in tests/faults |
| doc/ | Datasheet with its generated tables and plots, design review table and design failure notes |
| runs/ | Records of runs made outside CI, each naming how it was made |
