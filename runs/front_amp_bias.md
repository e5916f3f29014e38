# Front amplifier bias and saturation margin runs

Runs of the resized front amplifier (ib mirrors 4 um long, replica a full copy of the output
device at 100 uA, common-mode mirror 2.28/5, output devices and replica 1.25 um long, Miller zero
resistors 5.5 um long), and of the design before it (commit 3f97e6d, exported to
/tmp/frontamp/before and run from there). CPU is what a bench printed as cpu, or the user time of
the whole command where a bench prints none.

## Settling and saturation margin

`signoff sim signoff/drumlin.toml settling --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out /tmp/frontamp/settle1`,
repeated inside `/tmp/frontamp/corners1` below with the same figures, and
`signoff sim runs/crossings.toml settling stability --corner ss_hot,ff_hot_low,ff_cold,ss_cold_low_rc,ff_hot_high_rc --samples 0 -j 3 --out /tmp/frontamp/cross1`.

| Corner         | settle_ns | sat_margin_mv | Lowest device              | front_amp_ua | CPU s |
|----------------|-----------|---------------|----------------------------|--------------|-------|
| tt             | 53.32     | 84.8          | b fold sink 2, auto-zero   | 487.1        | 151.0 |
| ss_cold        | 65.65     | 91.0          | b fold sink 2, auto-zero   | 399.3        | 140.8 |
| ff_hot         | 40.06     | 73.2          | b fold sink 1, auto-zero   | 608.3        | 141.5 |
| ss_hot         | 48.38     | 53.8          | b cascode n1, amplify      | 578.7        | 137.3 |
| ff_hot_low     | 40.41     | 73.0          | b fold sink 2, auto-zero   | 601.6        | 138.8 |
| ff_cold        | 56.80     | 55.0          | b fold sink 1, auto-zero   | 408.2        | 136.2 |
| ss_cold_low_rc | 54.49     | 90.3          | b fold sink 2, auto-zero   | 404.9        | 125.0 |
| ff_hot_high_rc | 49.67     | 71.9          | b fold sink 1, auto-zero   | 596.0        | 140.0 |

Design before, `cd /tmp/frontamp/before && signoff sim runs/crossings.toml settling --corner ss_hot,ff_hot --samples 0 -j 2 --out /tmp/frontamp/before_settle`
(2 min 19 s wall, 266 CPU-s for both):

| Corner | sat_margin_amplify_mv | sat_margin_autozero_mv | Lowest devices     |
|--------|-----------------------|------------------------|--------------------|
| ss_hot | 35.9                  | 42.7                   | xmbnc1, xmanc2     |
| ff_hot | 58.0                  | 64.4                   | xmbnc1, xmanc2     |

Operating point of the trim bench at ss_hot (1.71 V, 105 C, code 13), read by a scratch script
(/tmp/frontamp/probe/op_probe.py, not in the project) on the sign-off's netlist of each design:
the preamplifier output and the replica gate sit at 0.663 V before and 0.681 V after, the fold
node at 0.491 V in both, and the margin of the n cascodes rises from 42.7 to 60.7 mV. At ff_hot
the same script gave the n cascodes 64.2 and 86.6 mV, and the fold sinks 74.0 and 74.2 mV.

## Stability

From the crossings run above and from
`signoff sim signoff/drumlin.toml settling stability noise trim --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out /tmp/frontamp/corners1`
(13 min 44 s wall, 31 min 51 s user).

| Corner         | pm_stage1 | pm_stage2 | pm_autozero | pm_cm_front | lowest Miller pm | CPU s |
|----------------|-----------|-----------|-------------|-------------|------------------|-------|
| tt             | 69.8      | 69.9      | 83.3        | 53.4        | 64.9             | 166.2 |
| ss_cold        | 78.8      | 84.7      | 83.3        | 62.8        | 69.5             | 192.6 |
| ff_hot         | 61.0      | 59.1      | 82.8        | 58.8        | 60.9             | 151.4 |
| ss_hot         | 70.4      | 74.9      | 81.8        | 61.9        | 65.0             | 187.4 |
| ff_hot_low     | 60.8      | 61.4      | 82.3        | 59.7        | 60.9             | 158.0 |
| ff_cold        | 67.7      | 65.6      | 83.6        | 48.5        | 64.7             | 203.8 |
| ss_cold_low_rc | 65.8      | 71.8      | 81.3        | 55.7        | 64.6             | 177.8 |
| ff_hot_high_rc | 73.6      | 69.3      | 84.4        | 65.5        | 65.7             | 129.9 |

## Trim

Same corners1 run: bias_trim 0.84, 0.65, 1.04% at tt (1.71, 1.8, 1.89 V), 0.79, 0.61, 0.81% at
ss_cold and 1.70, 2.10, 2.48% at ff_hot.

`signoff sim signoff/drumlin.toml trim --corner tt --samples 48 -j 3 --out /tmp/frontamp/m48`: 6 min 23 s
wall, 18 min 25 s user for 51 runs, about 22 CPU-s a run. The table is in "Bias error over 48 mismatch samples at tt"
beside this file: mean 1.95%, sigma 0.90%, mean + 3 sigma 4.65%, worst 4.59% (sample 32), worst of
samples 1 to 16 2.77%.

A trial with the common-mode mirror at 4.56/10, four times its area, in a scratch copy
(/tmp/frontamp/exp_cm, run as above into /tmp/frontamp/exp_cm_m48) lowered the common sigma of the
output pair from 1.61% to 1.47% and raised its mean from +0.58% to +0.90%. It was not taken.

Trim bench CPU at tt, three supply runs, one core, on a machine shared with other runs: design
before 75.9 CPU-s user (`cd /tmp/frontamp/before && signoff sim signoff/drumlin.toml trim --corner tt --samples 0 -j 1 --out /tmp/frontamp/before_trim`),
resized design 89.1 CPU-s user (`signoff sim signoff/drumlin.toml trim --corner tt --samples 0 -j 1 --out /tmp/frontamp/trim_tt`),
with the same figures as corners1.

## Zero resistor

A deck of two res_high_po of 0.35 um width at tt and 27 C (/tmp/frontamp/res/res.sp, `ngspice -b`)
read 4.94 kohm at 4 um length and 6.44 kohm at 5.5 um.

## Noise

The corners1 run gave noise_uv 304.5 at tt and 326.9 at ff_hot (105 C), and no figure at ss_cold:
at ss, 1.71 V and 105 C the operating point of the noise deck failed (gmin and source stepping),
the fallback transient one overflowed, and the held-level check could not be read. The design
before passed there with 282.8 uV (`cd /tmp/frontamp/before && signoff sim signoff/drumlin.toml noise --corner ss_cold --samples 0 -j 1 --out /tmp/frontamp/before_noise`).
With `option itl1=1000` alone the p2 operating point converged and the p1 one still failed
(run /tmp/frontamp/noise2, stopped after 15 min of CPU in the transient fallback). Standalone
operating points of the deck at that corner (/tmp/frontamp/opdbg) converged in both phases with
`option itl1=1000` and `option noopiter`.

With both options and the unreadable check counted as failed,
`signoff sim signoff/drumlin.toml noise --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out /tmp/frontamp/noise3`
(5 min 14 s wall, 8 min 21 s user for the three) gave noise_uv 304.5, 283.9 and 327.0 uV at tt,
ss_cold and ff_hot, all at 105 C (row at most 350, met). The stretch row (250 uV) stays missed, as
before the resize.

## Net lookup on the schematic

`make test-schematic` (one trim run at tt and 1.8 V, then both lookups on its operating point)
passed in 33 s.

After the bias unit's cascode was also found by nets, `make test-schematic` passed again (41
devices), and `signoff sim signoff/drumlin.toml trim --corner tt --samples 0 --at vdd=1.8 -j 1 --out /tmp/frontamp/trim_unit`
gave unit_cold_ua 8.153, unit_room_ua 9.9408 and unit_hot_ua 11.878, as the run by name.
