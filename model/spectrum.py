# ==============================================================================
# spectrum.py : coherent sine record and its dynamic figures
# ==============================================================================
"""SINAD, SNR, SFDR and ENOB of a coherent record, and the input that makes one."""

import math
from typing import NamedTuple

import numpy as np

PEAK      = 0.8     # V differential, full-scale peak
HARMONICS = 5       # 2nd to 6th, left out of SNR
SHORTEST  = 16      # samples


class SpectrumError(ValueError):
    pass


class Figures(NamedTuple):
    sinad_db: float
    snr_db:   float
    sfdr_db:  float       # dBc
    enob:     float       # bits, at the level measured


# ------------------------------------------------------------------------------
# Coherent input
# ------------------------------------------------------------------------------
def _prime(number):
    return number >= 2 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_record(samples=4096, rate=5e6, near=1e6, dbfs=-1.0):
    """(volts, cycles, frequency) of a sine dbfs below full scale.

    The number of cycles is the prime nearest to near, or the lower one on a tie.
    """
    if samples < SHORTEST or not rate > 0 or not 0 < near < rate / 2 or not math.isfinite(dbfs):
        raise SpectrumError("the record needs enough samples, a positive rate and a tone below Nyquist")
    wanted = near * samples / rate
    fitting = [cycles for cycles in range(1, (samples - 1) // 2 + 1)
               if _prime(cycles) and samples % cycles]
    if not fitting:
        raise SpectrumError(f"no prime number of cycles fits {samples} samples")
    cycles = min(fitting, key=lambda count: (abs(count - wanted), count))

    amplitude = PEAK * 10 ** (dbfs / 20)
    volts = amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)
    return volts, cycles, cycles * rate / samples


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def harmonic_bins(cycles, samples, count=HARMONICS):
    """Bins of the 2nd to (count + 1)th harmonics, folded into the first Nyquist zone."""
    bins = []
    for order in range(2, count + 2):
        folded = order * cycles % samples
        folded = min(folded, samples - folded)
        if folded not in (0, cycles) and folded not in bins:
            bins.append(folded)
    return bins


def figures(codes, cycles):
    """Dynamic figures of a coherent record whose fundamental lies in bin cycles."""
    try:
        codes = np.asarray(codes, dtype=float)
        count = float(cycles)
    except (TypeError, ValueError):
        raise SpectrumError("the record or its cycle count is not numeric") from None
    if codes.ndim != 1:
        raise SpectrumError("the record is not a one-dimensional list of codes")
    if codes.size < SHORTEST:
        raise SpectrumError(f"the record holds {codes.size} samples, fewer than {SHORTEST}")
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("the record holds a value that is not finite")
    samples = codes.size
    if isinstance(cycles, (bool, str)) or not count.is_integer() or not 0 < count < samples / 2:
        raise SpectrumError(f"{cycles} cycles do not fit a record of {samples} samples")
    cycles = int(count)

    # one-sided power, DC removed
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum[1:(samples + 1) // 2] *= 2
    spectrum[0] = 0.0

    signal = spectrum[cycles]
    others = spectrum.copy()
    others[cycles] = 0.0
    distortion = spectrum[harmonic_bins(cycles, samples)].sum()
    noise = others.sum() - distortion
    if not signal > 0 or not noise > 0:
        raise SpectrumError("the record holds no fundamental, or no noise beside its harmonics")

    sinad = 10 * math.log10(signal / others.sum())
    snr = 10 * math.log10(signal / noise)
    sfdr = 10 * math.log10(signal / others.max())
    result = Figures(sinad, snr, sfdr, (sinad - 1.76) / 6.02)
    if not all(math.isfinite(value) for value in result):
        raise SpectrumError("a figure of the record is not finite")
    return result
