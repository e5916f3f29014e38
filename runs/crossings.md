# Block benches at the crossed corners

The block benches were run once, outside CI, at the five crossed corners of runs/crossings.toml,
on the design of commit c766ca1 (front amplifier resized, Miller amplifiers with output clamps):

    make crossings JOBS=1

which runs `signoff sim runs/crossings.toml settling stability noise startup trim comparator
clockgen switches overrange --corner ss_hot,ff_hot_low,ff_cold,ss_cold_low_rc,ff_hot_high_rc
--samples 0 -j 1 --out build/crossings`, started at 07:33 on 2026-12-23. The corners are given in
the table below.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.71 V | 105 C | high |
| ff_hot_low | ff | 1.71 V | 105 C | low |
| ff_cold | ff | 1.89 V | -40 C | low |
| ss_cold_low_rc | ss | 1.71 V | -40 C | low |
| ff_hot_high_rc | ff | 1.89 V | 105 C | high |

## 1 Rows over the five crossings

The table below gives each row's worst figure over the crossings as the run printed it. The noise
bench runs at 105 C and the trim bench at 27 C and each of the three supplies, as at the main
corners.

| Row | Limit | Worst | Where | Range over the crossings | Status |
|---|---|---|---|---|---|
| settling | at most 80 ns | 56.8 ns | ff_cold | 40.4 to 56.8 ns | met |
| noise | at most 350 uV | 326.9 uV | ff_cold | 284.0 to 326.9 uV | met |
| noise_stretch | at most 250 uV | 326.9 uV | ff_cold | 284.0 to 326.9 uV | missed (stretch) |
| startup | at most 5 us | 4.18 us | ss_hot | 2.16 to 4.18 us | met |
| bias_trim | at most 5% | 2.48% | ff_hot_low, 1.89 V | 0.61 to 2.48% | met |
| overrange_recovery | at least 50 mV | 138.4 mV | ff_hot_low | 138.4 to 376.4 mV | met |
| saturation_margin | at least 50 mV | 53.8 mV | ss_hot | 53.8 to 90.3 mV | met |
| comparator_trip_stage | at most 150 mV | 8.19 mV | ff_hot_high_rc | 0.55 to 8.19 mV | met |
| comparator_trip_flash | at most 100 mV | 1.86 mV | ss_cold_low_rc | 0.06 to 1.86 mV | met |
| comparator_decision | at most 5 ns | 3.35 ns | ss_hot | 3.18 to 3.35 ns | met |
| clock_gap | at least 1 ns | 1.50 ns | ff_cold | 1.50 to 2.58 ns | met |
| clock_lead | at least 0.5 ns | 1.56 ns | ff_cold | 1.56 to 2.79 ns | met |
| switch_input_spread | at most 100 ohm | 12.4 ohm | ss_cold_low_rc | 4.9 to 12.4 ohm | met |
| switch_input | at most 320 ohm | 81.9 ohm | ff_hot_low | 37.4 to 81.9 ohm | met |
| switch_sample | at most 1300 ohm | 239 ohm | ss_hot | 108 to 239 ohm | met |
| switch_series_front | at most 640 ohm | 450 ohm | ss_cold_low_rc | 245 to 450 ohm | met |
| switch_series_later | at most 2600 ohm | 2155 ohm | ss_cold_low_rc | 848 to 2155 ohm | met |
| pm_stage1 to pm_common_mode | see section 2 | | | | not measured at ss_cold_low_rc |

## 2 Loop margins

The stability bench gave every figure at four of the crossings, listed in the table below from
each run's command.log, in degrees.

| Corner | pm_stage1 | pm_stage2 | pm_autozero | front common mode | pm_stage3 | pm_stage4 | pm_stage5 | pm_stage6 | Miller common mode |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 70.4 | 74.9 | 81.8 | 61.9 | 61.7 | 61.7 | 61.8 | 70.8 | 103.3 |
| ff_hot_low | 60.8 | 61.4 | 82.3 | 59.7 | 57.0 | 57.0 | 57.1 | 65.3 | 103.2 |
| ff_cold | 67.7 | 65.6 | 83.6 | 48.5 | 61.1 | 61.1 | 61.2 | 69.4 | 101.5 |
| ff_hot_high_rc | 73.6 | 69.3 | 84.4 | 65.5 | 62.6 | 62.6 | 62.7 | 71.7 | 104.1 |

The lowest margins lie at ff_hot_low, 57.0 degrees for stages 3 to 5 against 55, and in the
front amplifier's common-mode loop at ff_cold, 48.5 degrees against 45.

At ss_cold_low_rc the bench stopped with no value for the common-mode loops of stages 4 and 6.
A scratch run of the Miller part alone at that corner, with the bench's margin function wrapped
to print the loop gain, gave differential margins of 60.7 and 69.3 degrees for stages 3 and 4
(60.9 and 69.4 for 5 and 6) and 100.9 degrees for the common-mode loops of stages 3 and 5. The
common-mode loop gain of stages 4 and 6, which amplify in p1, lies between 0.72 and 0.79 from
100 Hz to 1 GHz, with no unity crossing, where stages 3 and 5 show a low-frequency loop gain of
9.6. The cause has not been traced, and the case stands in signoff/pending.

## 3 Converter and front amplifier start at the crossings

On 2026-12-24 the converter bench ran once at ss_cold_low_rc on the design of commit a7995eb:

    signoff sim signoff/wake.toml converter --corner ss_cold_low_rc --samples 0

with the converter row that runs/crossings.toml now holds (code_error_low_rc; `make
converter-low-rc` runs the same bench from that file). Its record took 4,951 CPU-s and the whole
run 5,678 CPU-s. It trimmed to code 1, valid rose 37.26 periods after pd fell, and it gave:

| Figure | Value | Limit of the row at the main corners |
|---|---|---|
| code_error_lsb | 2 LSB (samples 8, 15, 40 and 47 of 64) | at most 2 |
| aperture_spread_ns | 5.18 ns, delay 2.18 ns | at most 0.3 |
| model_rms_lsb | 0.94 LSB | at most 0.5 |
| flash_moves, flash_min, flash_max | 0, 0, 3 | 0, 0, 3 |
| overrange_high_code, overrange_low_code | 255, 0 | 255, 0 |
| power_mw | 2.24 mW | at most 4.5 (tt) |

The aperture ramps, 18 to 23 cycles after pd falls, lie in the front amplifier's failed start
(doc/failures.rst 8.1), so the delay that places the ideal quantizer's instants is wrong, and the
code errors of 1 and 2 LSB run through the whole record. The first valid code was 1 LSB off.

The wake bench ran at the three corners and the five crossings on the same design:

    signoff sim signoff/wake.toml wake --corner tt,ss_cold,ff_hot,ss_hot,ff_hot_low,ff_cold,ss_cold_low_rc,ff_hot_high_rc -j 6 --samples 0

| Corner | Trim code | Settled within 20 mV, us after pd | Final level, V | Spread over the last us, mV | CPU, s |
|---|---|---|---|---|---|
| tt | 7 | 4.32 | 0.862 | 25.4 | 312 |
| ss_cold | 13 | 5.32 | 0.834 | 9.5 | 315 |
| ff_hot | 1 | 7.12 | 0.845 | 13.0 | 297 |
| ss_hot | 13 | 4.32 | 0.855 | 8.2 | 308 |
| ff_hot_low | 1 | 5.62 | 0.841 | 3.9 | 288 |
| ff_cold | 1 | 4.22 | 0.861 | 3.6 | 766 |
| ss_cold_low_rc | 1 | not settled (10, the record) | 0.885, the mean of 0.42 and 1.33 | 926 | 256 |
| ff_hot_high_rc | 13 | 4.12 | 0.848 | 4.7 | 248 |

The sense and refresh capacitors of the front amplifier's common-mode feedback were then drawn at
twice the area (12.2 and 7.1 um squares). By hand on that design, with tb/wake.py saving more
nodes for tracing:

    signoff sim signoff/wake.toml wake --corner ss_cold_low_rc,ff_hot -j 2 --samples 0
    signoff sim signoff/wake.toml wake --corner tt,ss_cold,ss_hot,ff_hot_low,ff_cold,ff_hot_high_rc -j 3 --samples 0
    signoff sim signoff/drumlin.toml settling stability noise --corner tt,ss_cold,ff_hot -j 5 --samples 0

| Corner | Settled within 20 mV, us after pd | Spread over the last us, mV |
|---|---|---|
| tt | 4.62 | 10.4 |
| ss_cold | 4.92 | 11.1 |
| ff_hot | 4.32 | 8.3 |
| ss_hot | 4.92 | 10.2 |
| ff_hot_low | 4.62 | 4.2 |
| ff_cold | 3.72 | 4.7 |
| ss_cold_low_rc | 5.62 | 9.0 |
| ff_hot_high_rc | 3.22 | 2.4 |

The block benches at tt, ss_cold and ff_hot gave settle_ns 54.5, 67.0 and 40.5 ns, sat_margin_mv
85.8, 91.1 and 73.3 mV, pm_stage1 66.6, 75.8 and 58.0 degrees, pm_stage2 65.9, 80.9 and 55.6
degrees, pm_common_mode 53.4, 62.8 and 58.8 degrees, and noise_uv 303, 283 and 326 uV, each within
its row. Four times the area gave 5.52 us at ss_cold_low_rc and 3.52 us at ff_hot.

The converter bench then ran again at ss_cold_low_rc on the design of commit 09dd0fe, with the
command of the start of this section from runs/crossings.toml. Its record took 4,682 CPU-s and the
whole run 5,525 CPU-s. It trimmed to code 1 and valid rose 37.26 periods after pd fell. The 64
codes equal those of the run on a7995eb, but the aperture ramps still fall inside the start
(doc/failures.rst 8.2): aperture_ns -3.89 ns, aperture_spread_ns 23.4 ns, code_error_lsb 6 LSB
(the first valid code 6 LSB off), model_rms_lsb 4.33 LSB, flash_moves 0, flash codes 0 to 3,
over-range codes 255 and 0, power_mw 2.24 mW.

The bench then took its aperture ramps and the two samples beyond full scale after the sine, which
now runs 14 whole periods from the same start (doc/failures.rst 8.2). On the design of 09dd0fe,
with `make converter-low-rc` on 2026-12-25 and the bench of commit 6492c09, the record took 3,884.5
CPU-s and the whole run 4,571 CPU-s in 72.7 minutes of wall time. It trimmed to code 1 and valid
rose 37.26 periods after pd fell.

| Figure | Value | Limit of the row at the main corners |
|---|---|---|
| code_error_lsb | 1 LSB (sample 8 of 64; the first valid code exact) | at most 2 (code_error_low_rc) |
| aperture_spread_ns | 0.089 ns, delay 3.91 ns | at most 0.3 |
| model_rms_lsb | 0.28 LSB | at most 0.5 |
| flash_moves, flash_min, flash_max | 1, 0, 3 | 0, 0, 3 |
| overrange_high_code, overrange_low_code | 255, 0 | 255, 0 |
| power_mw | 2.24 mW | at most 4.5 (tt) |

The one flash move: the strobe at 6.55 us decided the flash middle bit of a 0 V sample taken
before the sine, 5.6 ns after the strobe, from a stage-6 residue 0.03 mV from the latch's trip
(the record's r56 at the strobe, read from record.npz); the bit settled 93 ns before its capture
edge (signoff/pending, flash_hold_ss_cold_low_rc).
