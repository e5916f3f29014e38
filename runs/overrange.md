# Over-range recovery runs

Each run is named by its command, on this machine with one ngspice thread a run. CPU is the bench's
own cpu_s figure or `/usr/bin/time` around a run by hand. Runs by hand take the header and netlist
of a `signoff sim` folder of the same corner.

## 1 Over-range bench, first runs at tt

The bench as first written trimmed on the whole deck. Its sixteen operating points had not ended
after 11 CPU-minutes at tt (no trim readings printed), on both designs below, and the runs were
stopped. The trim now reads the bias block alone.

| Design | Command | Corner | Stage 3 after +0.9 V, sample -0.9 V | Stage 3 after -0.9 V, sample +0.9 V | CPU s |
|---|---|---|---|---|---|
| landed, no clamp | `python3 -m tb.overrange --keep` by hand | tt | -0.447 V against -1.599 V ideal | +0.447 V against +1.599 V | 89.9 |
| pfet clamps xmlimp, xmlimn | `python3 -m tb.overrange --keep` by hand | tt | -1.258 V | +1.256 V | 71.2 |

The trim code was 7 in both (trim readings 8.283 to 11.831 uA).

The landed design's waveforms at tt match the converter record (-0.42 V there). During the +0.9 V
sample stage 4 drives the shared output to +1.70 V differential, and the first-stage node xp sits at
0.00 V, so the output device xmoutp is fully off. At the start of the next p2 the stage-3 top
plates are kicked to +0.94 V and -0.35 V. For the first 30 ns xp climbs from 0 to 0.57 V and the
output does not move. The output then slews at about 34 V/us differential, since the cross-coupled
load of the first stage takes part of the 10 uA tail, and the 3.3 V step is not done when p2 ends.

## 2 Clamps at the outer corners

The clamps as first drawn (pfet_01v8, 8 um by 1 um, xmlimp and xmlimn) and two wider versions,
with `signoff sim signoff/drumlin.toml overrange --corner C --samples 0 -j N --out DIR` (runs of
the wider versions from copies of the work tree). The figure is the stage-3 residue at the end of
the phase after a saturated stage 4, and recovery_reach is how far it lies beyond the 0.8 V end of
full scale (the smaller of the two directions).

| Clamp | Corner | Stage 3, falling | Stage 3, rising | recovery_reach mV | CPU s |
|---|---|---|---|---|---|
| 8 um by 1 um | ss_cold | -0.741 V | +0.743 V | -58.9 | 99.5 |
| 8 um by 1 um | ff_hot | -1.172 V | +1.171 V | 371.2 | 99.8 |
| 32 um by 0.5 um | ss_cold | -0.863 V | +0.864 V | 62.7 | 81.1 |
| 64 um by 0.5 um | ss_cold | -0.890 V | +0.892 V | 89.7 | 90.1 |

Runs by hand (`python3 -m tb.overrange --keep`) of the first clamps gave the same stage-3 figures
at ss_cold and ff_hot, 107.0 and 108.8 CPU-s. At ss_cold the clamp held the saturated output at
+1.34 V (outp 1.39 V, outn 0.05 V), and in the next p2 the output slewed at about 24 V/us
differential, from +1.17 V 10 ns into the phase to -0.74 V at its end. The bound therefore has to
be lower at ss_cold, where the threshold of the pfet_01v8 is highest and the slew slowest. The
wider and shorter clamp needs less gate voltage for the few microamperes that hold xp, which
lowers the bound. The 64 um clamp was kept.

## 3 Design with the 64 um clamps at every corner

`signoff sim signoff/drumlin.toml overrange stability noise settling --corner tt,ff_hot --samples 0 -j 1`
and `signoff sim signoff/drumlin.toml overrange noise settling --corner ss_cold --samples 0 -j 1`;
stability at ss_cold is the run of section 2's design with `signoff sim signoff/drumlin.toml
stability --corner ss_cold --samples 0 -j 1`. The landed figures are those of the README's table.

| Figure | tt | ss_cold | ff_hot | Landed (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| recovery_reach_mv, falling / rising | 278.7 / 278.2 | 89.7 / 91.5 | 169.5 / 168.7 | -353 / -353 at tt by hand |
| stage-3 residue at the end of the phase, falling | -1.079 V | -0.890 V | -0.969 V | -0.447 V at tt |
| pm_stage3 to pm_stage6 deg | 61.5 to 70.3 | 66.4 to 75.5 | 57.2 to 65.6 | 64.9 to 74.2 / 69.5 to 78.9 / 60.9 to 69.9 |
| pm_autozero deg | 83.4 | 83.4 | 83.0 | |
| pm_common_mode deg | 59.3 | 68.3 | 61.5 | 59.3 / 68.3 / 61.5 |
| settle_ns | 52.8 | 66.4 | 38.4 | |
| noise_uv at 105 C | 303.6 | 282.7 | 326.1 | 304 / 283 / 326 |
| miller_ua (stability bench) | 109.4 | 89.7 | 133.8 | |
| CPU s: overrange, stability | 121.3, 155.7 | 88.7, 161.7 | 121.1, 142.9 | |

The rows pm_stage3 to pm_stage6, pm_autozero, pm_common_mode, settling, noise and
overrange_recovery (at least 50 mV) are met at the three corners. noise_stretch (at most 250 uV)
is missed as before, with the same figures. The clamps' gates add load on the outputs and take 3
to 4 degrees from stages 3 to 6.

## 4 In-range residue near full scale at ff_hot

At ff_hot the clamps' threshold is lowest. A copy of the bench with the samples +0.795 V and
-0.795 V in place of +0.9 V and -0.9 V (stage-3 input 0.780 V, ideal residue 0.759 V, a step of
1.52 V from the sample before) was run by hand (`python3 -m tb.overrange --keep`) at ff_hot on
the landed netlist and on the clamped one.

| Netlist | Stage-3 residue at the end of the phase, falling / rising | CPU s |
|---|---|---|
| landed | -0.7590 V / +0.7590 V | 91.0 |
| 64 um clamps | -0.7456 V / +0.7455 V | 116.3 |

The clamps take 13.4 mV from a 0.759 V residue at ff_hot, 0.27 LSB at that node (50 mV). With
exact thresholds a stage-3 residue beyond 0.6 V comes only from inputs within 25 mV of either end
of full scale, so only the outer four codes at each end can see this error.

## 5 Converter record at tt

`signoff sim signoff/drumlin.toml converter --corner tt --samples 0 -j 1 --out /tmp/overrange/conv_tt`
with the 64 um clamps, one core, another run beside it.

| Figure | Value |
|---|---|
| overrange_high_code (sample at +0.9 V) | 255 |
| overrange_low_code (sample at -0.9 V, after the one at +0.9 V) | 0 |
| flash_min, flash_max | 0, 3 |
| flash_moves | 0 |
| code_error_lsb | 0 |
| power_mw | 2.165 |
| aperture_ns, aperture_spread_ns | 4.428, 0.0089 |
| trim_code | 7 |
| trim_cpu_s, record_cpu_s, cpu_s | 145.0, 3513.7, 3658.7 |

The rows flash_low, flash_high, flash_hold, overrange_low, overrange_high, code_error_tt,
code_error, power and aperture_spread are met. model_agreement gave no value, since the bench
prints no model_rms_lsb line.

## 6 Mismatch samples at ss_cold

`signoff sim signoff/drumlin.toml overrange --corner ss_cold --samples 2 -j 1 --out /tmp/overrange/mm_ss`
with the 64 um clamps.

| Run | trim_code | Stage 3, falling | Stage 3, rising | recovery_reach_mv | CPU s |
|---|---|---|---|---|---|
| nominal | 13 | -0.890 V | +0.892 V | 89.7 | 95.9 |
| sample 1 | 13 | -0.956 V | +0.741 V | -58.5 | 107.5 to 138.7 |
| sample 2 | 14 | -1.018 V | +0.843 V | 43.4 | 107.5 to 138.7 |

Both samples move the two directions apart by 175 to 215 mV, the same way round. The row
overrange_recovery (at least 50 mV) is missed in both, and the rising residue of sample 1 lies
below the 0.75 V that code 255 needs. The fix is not yet enough at ss_cold in mismatch.

A run of the bench with an option --chain (pair 5-6 and the flash, to read the codes) at ss_cold
was stopped after 37.7 CPU-minutes without a result. The option never gave a result and was
taken out of the bench, whose figures at tt were unchanged after that (278.2 mV, `signoff sim
signoff/drumlin.toml overrange --corner tt --samples 0 -j 1 --out /tmp/lead/or_tt`).

## 7 Mismatch samples at tt and ff_hot

`signoff sim signoff/drumlin.toml overrange --corner tt,ff_hot --samples 2 -j 2 --out /tmp/overrange/mm_tf`
with the 64 um clamps.

| Run | trim_code | Stage 3, falling | Stage 3, rising | recovery_reach_mv |
|---|---|---|---|---|
| tt nominal | 7 | -1.079 V | +1.078 V | 278.2 |
| tt sample 1 | 7 or 8 | -1.084 V | +1.067 V | 266.7 |
| tt sample 2 | 7 or 8 | -1.083 V | +1.077 V | 276.7 |
| ff_hot nominal | 1 | -0.969 V | +0.969 V | 168.7 |
| ff_hot sample 1 | 1 | -0.974 V | +0.964 V | 164.0 |
| ff_hot sample 2 | 1 | -0.971 V | +0.967 V | 166.6 |

CPU was 85.3 and 84.3 s for the nominal runs, 56.5 to 83.2 s a sample at ff_hot, and 788.6 to
894.1 s a sample at tt, where the transient took far more steps. At tt and ff_hot the two
directions stay within 17 mV of each other, against 175 to 215 mV at ss_cold, where the recovery
only just fits the phase.
