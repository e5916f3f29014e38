# Converter bench CPU time and time step

Written by hand from the figures that tb/converter.py printed (trim_cpu_s, record_cpu_s) and from
`/usr/bin/time -v` around each run, on this machine with one ngspice thread a run and several runs
at once. Sections 1 to 3 give runs made outside CI on 2026-12-22 with the bench as of commit 0c1868c
(aperture ramps ahead of the sine, before the two samples beyond full scale), the front
amplifier before its noise change (9b08f9d) and the comparator before its select gating
(ce226ab). Section 4 gives the runs of the design as of ce226ab with the bench that CI runs,
the trim then still in the bench's own process. Sections 5 to 9 give runs of 2026-12-23 on the
design as of commit 3f97e6d, at most two of them at once beside other runs on the machine. CI
times its own runs again, and its command logs hold their trim_cpu_s and record_cpu_s.

## 1 Ten cycles at ss_cold

The design review asked for the CPU time of ten cycles at ss_cold before the full runs. The table
below gives that run (`python3 -m tb.converter --cycles 10`, 0.4 us with pd high and ten cycles).

| Part | CPU s |
|---|---|
| Trim, netlist read and sixteen codes in one transient | 98.7 |
| Record of 2.4 us, netlist read, operating point and transient | 331.6 |
| Whole run | 424.9 |

About 64 s of each part is ngspice reading the netlist. The record then runs at about 110 CPU-s a
microsecond, so the 20.6 us record was expected near 38 CPU-minutes, three times the 12 minutes
that the design review set.

## 2 Whole runs

The table below gives the whole bench at the two outer corners. The run at tt is in section 3.

| Corner | Trim CPU s | Record CPU s | Whole run CPU s | Wall time |
|---|---|---|---|---|
| ss_cold | 119.5 | 3218.4 | 3327.6 | 60 min |
| ff_hot | 140.8 | 2590.6 | 2720.9 | 48 min |

The bench's `minutes` in signoff/drumlin.toml is 112, twice the 56 CPU-minutes at ss_cold. The
12-minute aim of the design review is missed by a factor of about 4.6. Where the time goes was
measured on 1 us of the converter without its logic at tt: with KLU and reltol 1e-3 ngspice takes
about 1,600 time points and 10,500 Newton iterations a microsecond, at about 4 ms an iteration
for some 1,600 devices, where the default sparse solver and the project's reltol of 1e-4 took
275 CPU-s for the same microsecond against 57 s with KLU and reltol 1e-3. A static deck (clock stopped) needs 2 iterations a point, so the cost
lies in the switching events of each cycle. A time step capped at 2 ns instead of 1 ns, a larger
vntol or abstol and a larger itl4 left the iteration count unchanged, Gear integration raised it
by 40%, and trtol=14 lowered it by about 25%, which was not taken because the step-halving
comparison below was made at the default.

## 3 Step halving

The table below compares the tt record at the bench's 1 ns step with the same record at 0.5 ns
(`python3 -m tb.converter --step 0.5e-9`), both with reltol 1e-3.

| Step | Record CPU s | Codes off the ideal by more than 1 LSB | Largest code error |
|---|---|---|---|
| 1 ns | 2720.8 | 8 | 50 LSB |
| 0.5 ns | 2983.9 | 0 | 1 LSB |

Halving the step moved 17 of the 64 codes. Eight of them were decisions of the shared
comparators that flipped inside the strobe window at the 1 ns step (doc/failures.rst, 1.5), and
the others lie next to them. The comparators' selects are now gated by the strobe. The
comparison at reltol 1e-4 was started and stopped unfinished to free a core, so it is not made.

## 4 Runs of the current design

The table below gives the runs of the design with the new front amplifier and the gated
comparator selects, started at 23:32 to 23:34 on 2026-12-22 with seven to eleven runs at once.

| Run | Trim CPU s | Record CPU s | Code error | Power |
|---|---|---|---|---|
| tt | 119.4 | 2767.9 | 0 LSB | 2.17 mW |
| tt, mismatch sample 2 | 123.3 | 2825.0 | 1 LSB | 2.20 mW |
| ss_cold | 122.3 | 2998.2 | 0 LSB | 2.97 mW |
| ff_hot | 144.7 | 2502.8 | 1 LSB | 2.28 mW |

Mismatch sample 1 stopped in the operating point of its trim (doc/failures.rst, 1.6). Sample 3
and a second step-halving run at tt with the gated selects were killed by the kernel for memory
when eleven runs held about 3.4 GB each (doc/failures.rst, 1.7), so the step halving is not yet
shown on the current design.

## 5 Device bypass and trtol on the whole record

The table below compares the whole run at tt with the bench's options before this change and with
device bypass and a trtol of 14 added. Both runs read the same netlists, those that
`signoff sim signoff/drumlin.toml converter --corner tt --samples 0 -j 1 --out /tmp/cpu/lever1`
wrote. That command made the second run. The first was `python3 -m tb.converter --options klu`,
started by hand in the environment of the same run folder.

| Options | Trim CPU s | Record CPU s | Whole run CPU s | Code error | Power | Trim hold | Aperture spread |
|---|---|---|---|---|---|---|---|
| klu | 167.3 | 3219.9 | 3387.3 | 0 LSB | 2.165 mW | 0.24 % | 0.009 ns |
| klu bypass=1 trtol=14 | 150.3 | 2485.4 | 2635.8 | 1 LSB | 2.154 mW | 0.44 % | 0.054 ns |

The record's CPU time fell by 23% and the trim's by 10%. Both runs chose trim code 7, and their
sixteen trim readings agree within 0.008 uA. Two of the 64 codes moved, each by 1 LSB, and both
sit next to a decision threshold. Sample 5 at -325.1 mV went from 75 to 76 and sample 37 at
+325.1 mV from 180 to 179, against ideal codes of 75 and 180. That raised the code error from 0 to
1 LSB. The aperture delay (4.43 and 4.46 ns), the rise of valid (35.26 cycles), the flash
figures and the codes of the samples beyond full scale were the same in both runs.

Both runs gave the sample at -0.9 V the output code 6 and a lowest flash code of 1, so the rows
overrange_low and flash_low are missed with and without the new options.

The new options were kept. The base run took 3,220 CPU-s for the record where section 4 gave
2,768 s for an earlier design, so a whole run of the current design is near 56 CPU-minutes at tt
before this change and 44 after it, still well above 25.

## 6 Where the remaining time goes

The stretch runs below use `python3 -m tb.record_cpu --code 7 --options "klu bypass=1 trtol=14
reltol=0.001" --marks 1.4e-6`, in the environment of the tt run folder, with the deck edited as
the first column says. The stretch is the first 1.4 us, 0.4 us with pd high and five cycles.
Points and iterations are counts of ngspice itself, so they do not depend on the load of the
machine as the CPU time does.

| Deck | CPU s | Accepted points | Rejected points | Newton iterations |
|---|---|---|---|---|
| Record deck | 158.4 | 4,028 | 1,256 | 21,535 |
| Output bridges (dac_bridge) removed | 178.0 | 3,988 | 1,236 | 20,962 |
| Logic and output bridges removed, input bridges kept | 203.2 | 3,988 | 1,236 | 20,962 |
| Input bridges, logic and output bridges removed | 88.5 | 1,745 | 103 | 9,234 |

The input bridges (adc_bridge) alone more than double the time points and the Newton iterations,
and they cause nearly all the rejected points. The logic and its output bridges cost next to
nothing. The same record deck took 125.8 CPU-s, 3,434 points, 1,175 rejections and 19,552
iterations from 1.4 to 2.4 us (`--marks 1.4e-6 2.4e-6`), so the stretch stands for the cycles
that follow.

The two options of section 5 were then taken apart on the same stretch of the record deck.

| Options | CPU s | Accepted points | Rejected points | Newton iterations |
|---|---|---|---|---|
| klu reltol=0.001 | 184.6 | 3,929 | 1,217 | 20,686 |
| klu trtol=14 reltol=0.001 | 190.3 | 3,929 | 1,217 | 20,686 |
| klu bypass=1 trtol=14 reltol=0.001 | 158.4 | 4,028 | 1,256 | 21,535 |

With the bridges in the deck, trtol=14 leaves every count unchanged, because the bridges' events
and not the truncation error set the step. The gain of section 5 therefore comes from device
bypass, which makes each iteration cheaper. The trtol of 14 stays in the bench only because the
whole runs were made with it.

Bridge delays of 0.1 ns instead of the default 1 ns (`--edit` on the tologic model) left the
stretch at 4,028 points, 1,283 rejections and 21,283 iterations, so the delay is not the cause.

## 7 The logic after the record

Because the input bridges cost half the record, the record was also run without bridges, logic
and output bridges, and rtl/align.sv was then run in Icarus on the digits as the input bridges
would have passed them (tb/logic_after.py). Replayed on the saved waveforms of the two
runs of section 5 (`python3 -m tb.logic_after --record <record.npz>`), it gave every code and
every figure of those runs unchanged, so the replay stands for d_cosim. The record without
bridges used the options of section 5 and the netlists of the tt run folder.

| Record | Time points | Record CPU s | Code error | Codes moved against section 5 | Power | Lowest flash code | Aperture spread |
|---|---|---|---|---|---|---|---|
| With bridges, logic in d_cosim | 70,536 | 2485.4 | 1 LSB | none | 2.154 mW | 1 | 0.054 ns |
| Without bridges, logic replayed | 26,544 | 1205.9 | 0 LSB | 6, each by 1 LSB, against the run with bridges | 1.924 mW | 0 | 0.047 ns |

The record's CPU time halves, but the power falls by 11% and the lowest flash code changes, so
this is not taken. The vdda current averaged over the sine is 1,154 uA with the bridges and
1,028 uA without, while the other supplies agree within 1 uA. Without the bridges ngspice runs
near the 1 ns step cap, about 1,290 points a microsecond, and the supply current, read at the
time points and averaged with the trapezoidal rule, misses part of the current pulses of the
switching edges. The power and the codes next to a threshold therefore depend on how densely
the record is sampled, which the step-halving run of design review R26 can test.

## 8 Whole runs with the bench's options

The table below gives the whole runs with the options that tb/converter.py now sets, made by
`signoff sim signoff/drumlin.toml converter --corner C --samples 0 -j 1 --out /tmp/cpu/<run>`.

| Corner | Trim code | Trim CPU s | Record CPU s | Whole run CPU s |
|---|---|---|---|---|
| tt | 7 | 150.3 | 2485.4 | 2635.8 |
| ss_cold | 13 | 161.6 | 2783.4 | 2945.1 |

The ss_cold run gave a code error of 1 LSB and 2.967 mW, and the sample at -0.9 V gave code 21
there, against 6 at tt. No ss_cold run of the current design with the old options was made, so
its change is not measured. Both runs are far from 25 CPU-minutes, at 43.9 and 49.1
CPU-minutes. The input bridges are the largest cost left (section 6), and the record without
them moves the power (section 7), so the next step is a power figure that
does not depend on how densely the record is sampled, for example the charge of each supply
integrated by the simulator itself, before the bridges are taken out. The step-halving run of
design review R26 needs no setting beyond the bench's own, `python3 -m tb.converter --step 0.5e-9`
in the environment of a tt run folder, which now runs with device bypass and trtol=14.

## 9 Run log of 2026-12-23

Every measurement of sections 5 to 8 is listed below with its command. Runs by hand used the
environment of a `signoff sim` run folder (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
SIGNOFF_TEMP, SIGNOFF_CORNER and SPICE_USERINIT_DIR).

| Run | Command | Corner | Figures | CPU s |
|---|---|---|---|---|
| lever1 | `signoff sim signoff/drumlin.toml converter --corner tt --samples 0 -j 1 --out /tmp/cpu/lever1` | tt | trim code 7, code error 1 LSB, power 2.154 mW | 2635.8 |
| base | `python3 -m tb.converter --options klu` | tt | trim code 7, code error 0 LSB, power 2.165 mW | 3387.3 |
| s1 | `python3 -m tb.record_cpu --code 7 --options "klu bypass=1 trtol=14 reltol=0.001" --marks 1.4e-6 2.4e-6` | tt | see section 6 | 367.5 |
| s2 | s1 with the input bridges, logic and output bridges removed by `--edit` | tt | first mark only, the second stopped with an error | 88.5 to 1.4 us |
| v2 | s1 with `--marks 1.4e-6` and the output bridges replaced by 1 kohm loads | tt | see section 6 | 261.5 |
| v3 | v2 with the logic removed as well | tt | see section 6 | 294.9 |
| t1 | s1 with `--marks 1.4e-6` and rise_delay=fall_delay=1e-10 on the input bridges | tt | see section 6 | 259.7 |
| nobr | a script that writes the deck of `tb.logic_after --code 7` and runs it with model.spice, then `python3 -m tb.logic_after --record <record.npz>` | tt | code error 0 LSB, power 1.924 mW, 6 codes moved against lever1 and 8 against base | 1205.9 record |
| replays | `python3 -m tb.logic_after --record <record.npz>` on base and lever1 | tt | every figure as in the run itself | under 1 |
| u1 | `python3 -m tb.record_cpu --code 7 --options "klu reltol=0.001" --marks 1.4e-6` | tt | see section 6 | 286.7 |
| u2 | `python3 -m tb.record_cpu --code 7 --options "klu trtol=14 reltol=0.001" --marks 1.4e-6` | tt | see section 6 | 268.1 |
| final ss_cold | `signoff sim signoff/drumlin.toml converter --corner ss_cold --samples 0 -j 1 --out /tmp/cpu/final_ss_cold` | ss_cold | trim code 13, code error 1 LSB, power 2.967 mW | 2945.1 |

## 10 Runs of the final design and step halving

The table below gives the runs of the design with the resized front amplifier and the Miller
amplifiers' output clamps (commit c766ca1 and the two commits after it, which changed no design
file), started at 07:33 on 2026-12-23 with six converter runs, one crossings run and one fault run
at once on 8 cores. The tt and mismatch runs come from `signoff sim signoff/drumlin.toml converter
--corner tt --samples 3 -j 4 --out /tmp/lead/conv_mm`, the ss_cold run from the same command with
`--corner ss_cold --samples 0 -j 1`. The half-step run is `python3 -m tb.converter --step 0.5e-9`
in the environment of the tt run folder.

| Run | Trim code | Trim CPU s | Record CPU s | Whole run CPU s | Code error | Power |
|---|---|---|---|---|---|---|
| tt | 7 | 90.8 | 2021.1 | 2112.0 | 0 LSB | 2.256 mW |
| tt, mismatch samples 1 to 3 | 7 | 82.6 to 105.9 | 1982.8 to 2035.2 | 2065.4 to 2141.1 | 1, 1, 1 LSB | 2.209 to 2.276 mW |
| ss_cold | 13 | 94.7 | 2107.2 | 2201.9 | 1 LSB | 3.010 mW |
| tt, half step (0.5 ns) | 7 | 99.0 | 2133.8 | 2232.8 | 0 LSB | 2.257 mW |

Every run gave output codes 0 and 255 and flash codes 0 and 3 for the two samples beyond full
scale. The half-step run gave the same 64 codes as the tt run at the bench's 1 ns step, and
took 6% more record CPU, so the step is not what sets the time points (section 6). A converter
run now costs 35 to 37 CPU-minutes, against 25 asked. Section 8 gave 44 and 49 CPU-minutes with
the same options on the design before the front amplifier's resize and the clamps; the cause of
the difference was not traced.

## 11 The sign-off in CI

The whole `.ci/run` on a clean clone of commit 119494f, started at 08:39 on 2026-12-23 under
`/usr/bin/time -v` with an empty HOME, passed its tests and ended in SIGNOFF OPEN after 39.8
minutes on 8 cores. The README's main command ran beside it on a second clone. The table below
gives the converter runs as the bench printed them in that run.

| Run | Trim code | Whole run CPU s | Code error | Power |
|---|---|---|---|---|
| tt | 7 | 2008.4 | 0 LSB | 2.256 mW |
| tt, mismatch samples 1 to 3 | 7 | 2023.5 to 2034.2 | 1, 1, 1 LSB | 2.209 to 2.276 mW |
| ss_cold | 13 | 2092.3 | 1 LSB | 3.010 mW |
| ff_hot | 1 | 1862.7 | 1 LSB | 2.395 mW |

The whole run used 14,360 CPU-s (239 CPU-minutes) of user and system time, of which the six
converter runs took 12,050 s (201 CPU-minutes). Against the 200 CPU-minutes asked for the whole
sign-off, the converter runs alone fill the budget, so CI would need about two hours on 2 cores.
The open item converter_cpu in signoff/pending holds this.

## 12 Sign-off with the model bench and its fault

The whole `.ci/run` on a clean clone of commit 81c7227, with an empty HOME on this machine's 8
cores, ended with exit 0 after 56.5 minutes of wall time and 344 CPU-minutes of user and system
time (341.7 and 2.9). SIGNOFF PASS for crossings and SIGNOFF OPEN for drumlin, with both planted
faults caught in 405 s. The table below gives the CPU time of each converter and model run, as
the benches printed it.

| Run | Converter CPU s | of it, model parameters | Model bench CPU s |
|---|---|---|---|
| tt | 2,656 | 155 | 336 |
| ss_cold | 2,937 | 192 | 424 |
| ff_hot | 2,583 | 153 | 401 |
| tt, samples 1 to 3 | 2,485 to 2,520 | none | none |

The converter runs took 41 to 49 CPU-minutes against 31 to 35 in the run of 119494f, although the
record is unchanged and the parameter runs add only 2.5 to 3.2 minutes. Every core was busy in
both runs, so the rest of the rise is not traced. The model bench run alone took 279, 361 and 253
CPU-s at tt, ss_cold and ff_hot, against 336, 424 and 401 here.


## 13 Sign-off with the logic bench, the flow and the longer record

The record is two periods longer since the pd synchroniser delays valid by two edges (R32). The
whole `.ci/run` on a clean clone of commit 5b47f12, with an empty HOME on 8 cores, took 61.3
minutes of wall time and 357 CPU-minutes (353.6 user, 3.3 system). It ended in SIGNOFF FAIL on
flash_hold at ss_cold (doc/failures.rst 7.3), which then went into signoff/pending, and the
faults check caught all three planted faults in 639 s. The table below gives the converter and
model runs as the benches printed them.

| Run | Converter CPU s | Model bench CPU s |
|---|---|---|
| tt | 2,770 | 369 |
| ss_cold | 2,982 | 428 |
| ff_hot | 2,557 | 311 |
| tt, samples 1 to 3 | 2,583 to 2,657 | none |

The converter runs took 16,150 CPU-s (269 CPU-minutes) in all, about 4% more than in section 12
for a record 2% longer. The flow bench took about 2.6 CPU-minutes (154 CPU-s when run alone on
the same files) and the logic bench about a second. The whole sign-off stays over the 200
CPU-minutes asked (converter_cpu in signoff/pending).

The run was repeated on a clean clone of commit 036853e, which adds that pending row and changes
nothing that any bench reads. It passed its tests and ended in SIGNOFF PASS for crossings and
SIGNOFF OPEN for drumlin after 57.1 minutes and 340 CPU-minutes (336.4 user, 3.1 system), with
every row's figure equal to the first run's and the three faults caught in 558 s (stage 2's
weight by logic_bench with 1,799 wrong codes, the Miller zero by pm_stage3 at 8.6 to 9.9 degrees,
stage 1's Cf by enob at 4.49 to 4.50 bits). Its converter runs took 2,647, 2,813 and 2,518 CPU-s
at tt, ss_cold and ff_hot and 2,406 to 2,510 in the samples (15,373 CPU-s, 256 CPU-minutes), and
the model bench 352, 444 and 333 CPU-s. The CPU times of the same runs differ by up to 7%
between the two sign-offs.


## 14 The CI run of 60c2a66 and the machine's speed

The project's CI run of commit 60c2a66 stopped at its 7,200 s limit: it had printed SIGNOFF PASS
for crossings (spec in 67 s) and for drumlin (spec in 5,254 s, the three faults caught in
1,189 s), and was inside the wake configuration, which then ran after drumlin. A clean-clone run of
commit 793137f on this machine, the day before, gave converter runs of 4,076 to 4,741 CPU-s
(68 to 79 CPU-minutes) against 2,518 to 2,813 in section 13.

The only design change between those runs is the larger common-mode capacitors of the front
amplifier (commit 09dd0fe), so the record stretch of section 6 was run on both, at tt with trim
code 7 and the netlists of a tt run folder, the old capacitors typed back into a copy
(`python3 -m tb.record_cpu --code 7 --marks 1.4e-6 2.4e-6 4.4e-6`, both at once, on
2026-12-24 at 18:37).

| Capacitors | Read CPU s | To 1.4 us: CPU s, points, rejected, iterations | 1.4 to 2.4 us: CPU s, points, rejected, iterations |
|---|---|---|---|
| 8.6 and 5 um (before 09dd0fe) | 90.4 | 206.8, 3,891, 1,192, 20,606 | 191.3, 3,424, 1,165, 19,635 |
| 12.2 and 7.1 um (now) | 105.2 | 202.4, 3,896, 1,197, 20,795 | 188.2, 3,349, 1,140, 18,953 |

The counts agree within 2%, so the capacitors do not cost time points or iterations. The same
counts took 158.4 and 125.8 CPU-s in section 6, so each iteration now costs about 1.3 to 1.5
times as much CPU as on 2026-12-23, on a machine that reports the same cores; the rise of the
whole runs follows the machine, not the design. Three further stretches to 1.4 us, with the
bridges' thresholds at 0.5 and 1.3 V instead of 0.9 V, with clk and pd held at 0 at the bridge,
and with the fifteen digit inputs held at 0, gave 3,911 to 3,932 points, 1,176 to 1,222
rejections and 20,717 to 21,262 iterations: no group of bridge inputs alone sets the extra
points.

Two changes shorten the run's length without changing what any bench simulates:

- The model bench and the converter's model parameters run their parameter benches side by
  side, each on one thread, while /proc/meminfo shows room for the next (tb/model.py). The
  model bench at tt took 5.6 minutes of wall time with 731.5 CPU-s (`make model`, 19:34 to
  19:40 on 2026-12-24), and gave enob 7.78 bit and sfdr 67.79 dB as before. The faults check
  plants its three faults side by side, so its length is that of its longest fault run; two of
  them rerun the model bench and the stability bench at the three corners.
- `.ci/run` runs crossings and wake beside drumlin, one after the other, two benches at a time at
  the lowest priority, and prints their logs after drumlin's.

The CPU total is unchanged by both and stays far over the 200 CPU-minutes asked (converter_cpu in
signoff/pending).

The whole `.ci/run` on a clean clone of commit c3f5826, with an empty HOME on 8 cores, started at
19:48 on 2026-12-24, took 100.7 minutes of wall time and 703 CPU-minutes (698.2 user, 4.6
system). drumlin's spec took 5,284 s and its faults 749 s (against 1,189 s in the run of 60c2a66),
both ending in SIGNOFF PASS, and wake passed beside it. The crossings trim run at tt and 1.8 V,
started at nice 19 beside drumlin's eight benches, waited past the 30-minute default and timed out,
so crossings failed; its bench now has 100 minutes. The converter runs, as the bench printed them:

| Run | Record CPU s | Whole run CPU s | Code error |
|---|---|---|---|
| tt | 4,163.6 | 4,784.9 | 1 LSB |
| ss_cold | 4,586.7 | 5,316.7 | 1 LSB |
| ff_hot | 3,938.2 | 4,564.4 | 1 LSB |
| tt, samples 1 to 3 | 4,238.6 to 4,314.2 | 4,446.3 to 4,532.5 | 1, 1, 1 LSB |

The whole runs hold the trim (206 to 224 CPU-s) and, at the three corners, the model parameters
(about 400 to 520 CPU-s, now side by side). The record at ss_cold sets drumlin's spec, and so the
length of the whole run.

The whole `.ci/run` on a clean clone of commit a7b4946, started at 21:30 on 2026-12-24, exited 0
after 103.3 minutes and 734 CPU-minutes (729.6 user, 4.6 system) on 8 cores: SIGNOFF PASS for
drumlin (spec 5,503 s, faults 685 s), crossings and wake, the last two beside drumlin.

## 15 The record with its test samples after the sine

Commit 6492c09 moved the two samples beyond full scale and the aperture ramps from the wake-up
cycles to after the sine, which now runs 14 whole periods; the record is 4.75 cycles (0.95 us)
longer, 21.95 us against 21.0. The whole `.ci/run` on a clean clone of commit 4d86964, with an
empty HOME on 8 cores, started at 02:30 on 2026-12-25, exited 0 after 97.5 minutes and 681
CPU-minutes (676.2 user, 4.4 system): SIGNOFF PASS for drumlin (spec 5,256 s, faults 582 s),
crossings (spec 3,105 s) and wake (1,511 s), the last two beside drumlin. The converter runs, as
the bench printed them:

| Run | Record CPU s | Whole run CPU s | Code error |
|---|---|---|---|
| tt | 4,114.7 | 4,697.8 | 1 LSB |
| ss_cold | 4,549.6 | 5,256.2 | 1 LSB |
| ff_hot | 3,934.8 | 4,502.9 | 1 LSB |
| tt, samples 1 to 3 | 4,273.0 to 4,317.6 | 4,445.0 to 4,500.9 | 1, 1, 1 LSB |

The longer record took no more CPU than the shorter one of the run of c3f5826 (section 14), within
the spread of this machine's rate from run to run.

