# Bias error over 48 mismatch samples at tt

The table was made from the run folder of

    signoff sim signoff/drumlin.toml trim --corner tt --samples 48 -j 3 --out /tmp/frontamp/m48

by `python3 -m tb.bias_mismatch /tmp/frontamp/m48`, on the front amplifier with its ib mirrors 4 um
long, its replica a full copy of the output device at 100 uA and its common-mode mirror at 2.28/5.
The samples are the sign-off's fixed seeds 1 to 48, so samples 1 to 16 are those of the
bias_trim_mismatch row. Their worst is 2.77% (the row reads met), and over all 48 the worst is
4.59% in sample 32.

| Sample | bias_error_pct (%) | Worst source | Its error (%) |
|---|---|---|---|
| 1 | 1.10 | front_amp tail a | +1.10 |
| 2 | 2.18 | miller_amp 34 tail | +2.18 |
| 3 | 1.77 | front_amp tail a | -1.77 |
| 4 | 2.77 | front_amp output n | +2.77 |
| 5 | 0.77 | front_amp tail b | -0.77 |
| 6 | 2.43 | front_amp output n | +2.43 |
| 7 | 2.01 | front_amp tail b | +2.01 |
| 8 | 2.00 | front_amp output n | +2.00 |
| 9 | 1.25 | front_amp output p | +1.25 |
| 10 | 2.26 | miller_amp 34 tail | -2.26 |
| 11 | 0.55 | miller_amp 34 tail | +0.55 |
| 12 | 2.43 | front_amp output n | -2.43 |
| 13 | 1.26 | miller_amp 56 tail | -1.26 |
| 14 | 1.78 | front_amp tail b | +1.78 |
| 15 | 1.21 | miller_amp 34 tail | -1.21 |
| 16 | 1.35 | front_amp tail a | -1.35 |
| 17 | 1.83 | miller_amp 56 output n | +1.83 |
| 18 | 4.15 | front_amp output p | +4.15 |
| 19 | 1.56 | front_amp tail a | -1.56 |
| 20 | 0.78 | miller_amp 56 output n | -0.78 |
| 21 | 1.97 | front_amp tail b | -1.97 |
| 22 | 1.83 | front_amp output p | -1.83 |
| 23 | 0.94 | miller_amp 34 output p | -0.94 |
| 24 | 2.34 | front_amp output n | +2.34 |
| 25 | 1.15 | front_amp tail a | -1.15 |
| 26 | 1.38 | front_amp output n | -1.38 |
| 27 | 2.81 | front_amp output p | +2.81 |
| 28 | 2.50 | miller_amp 34 tail | -2.50 |
| 29 | 1.48 | miller_amp 56 tail | -1.48 |
| 30 | 1.27 | miller_amp 34 tail | -1.27 |
| 31 | 1.97 | miller_amp 56 tail | -1.97 |
| 32 | 4.59 | front_amp output n | +4.59 |
| 33 | 2.42 | front_amp output n | -2.42 |
| 34 | 2.93 | front_amp output n | +2.93 |
| 35 | 1.04 | miller_amp 34 output p | -1.04 |
| 36 | 1.51 | miller_amp 34 tail | -1.51 |
| 37 | 1.24 | miller_amp 56 tail | +1.24 |
| 38 | 1.50 | miller_amp 34 output n | -1.50 |
| 39 | 1.42 | miller_amp 34 tail | +1.42 |
| 40 | 3.35 | front_amp output n | +3.35 |
| 41 | 3.23 | front_amp output p | +3.23 |
| 42 | 1.59 | front_amp output p | -1.59 |
| 43 | 3.73 | front_amp output p | +3.73 |
| 44 | 3.49 | front_amp output p | +3.49 |
| 45 | 1.33 | front_amp output p | -1.33 |
| 46 | 1.25 | front_amp output p | -1.25 |
| 47 | 2.14 | miller_amp 56 tail | +2.14 |
| 48 | 1.88 | front_amp output p | +1.88 |

bias_error_pct over 48 samples: mean 1.95 %, sigma 0.90 %, mean + 3 sigma 4.65 %, largest 4.59 %

| Source | Mean error (%) | Sigma (%) | abs(mean) + 3 sigma (%) |
|---|---|---|---|
| front_amp tail a | -0.01 | 0.88 | 2.65 |
| front_amp tail b | +0.04 | 0.89 | 2.72 |
| front_amp output p | +0.63 | 1.61 | 5.46 |
| front_amp output n | +0.54 | 1.69 | 5.60 |
| miller_amp 34 tail | -0.30 | 0.91 | 3.03 |
| miller_amp 34 output p | -0.29 | 0.93 | 3.07 |
| miller_amp 34 output n | -0.33 | 0.82 | 2.80 |
| miller_amp 56 tail | -0.38 | 0.88 | 3.03 |
| miller_amp 56 output p | -0.33 | 0.78 | 2.67 |
| miller_amp 56 output n | -0.37 | 0.82 | 2.84 |

| Pair | Common mean (%) | Common sigma (%) | Half difference sigma (%) |
|---|---|---|---|
| front_amp output | +0.58 | 1.61 | 0.34 |
| miller_amp 34 output | -0.31 | 0.87 | 0.13 |
| miller_amp 56 output | -0.35 | 0.78 | 0.16 |

The front amplifier's output p and n errors are mostly one common error (sigma 1.61% against 0.34%
for half their difference), which the replica and the preamplifier's common-mode detector set for
both sides at once.
