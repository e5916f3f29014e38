# ==============================================================================
# measure.py : figures taken from simulated waveforms
# ==============================================================================
"""Code error, aperture delay, power, settling time, phase margin and record checks."""

import math

import numpy as np

FULL_SCALE = 1.6     # V differential, peak to peak
BITS = 8


class MeasureError(ValueError):
    pass


def _arrays(*arrays):
    out = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 or array.size == 0 for array in out):
        raise MeasureError("a waveform is empty or not one-dimensional")
    if len({array.size for array in out}) != 1:
        raise MeasureError("waveforms of unequal length")
    if not all(np.all(np.isfinite(array)) for array in out):
        raise MeasureError("a waveform holds a value that is not finite")
    return out


# ------------------------------------------------------------------------------
# Quantizer and code error
# ------------------------------------------------------------------------------
def ideal_code(volts, full_scale=FULL_SCALE, bits=BITS):
    """Mid-rise quantizer: floor(2^bits (v / FS + 1/2)), clipped to the code range."""
    levels = 2 ** bits
    volts = np.asarray(volts, dtype=float)
    return np.clip(np.floor(levels * (volts / full_scale + 0.5)), 0, levels - 1).astype(int)


def code_error(codes, volts):
    """Largest |code - ideal code| in LSB."""
    codes, volts = _arrays(codes, volts)
    return int(np.max(np.abs(codes.astype(int) - ideal_code(volts))))


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    time, wave = _arrays(time, wave)
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, wave, when):
    """The wave at the given times, by linear interpolation; times outside the record fail."""
    time, wave = _arrays(time, wave)
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise MeasureError("a sampling time lies outside the record")
    return np.interp(when, time, wave)


def logic(volts, supply, margin=0.25):
    """Logic levels of a bridged digital output; a level between the margins is unknown (None)."""
    volts = np.asarray(volts, dtype=float)
    low, high = volts < margin * supply, volts > (1 - margin) * supply
    return [1 if h else 0 if l else None for h, l in zip(high, low)]


# ------------------------------------------------------------------------------
# Aperture delay
# ------------------------------------------------------------------------------
def aperture_delay(source, slope, sampled):
    """Delay from the edge to the instant the input was taken, in seconds.

    At each edge the input was source (volts) rising at slope (V/s), and the stage held
    sampled. With sampled = source - slope * delay + offset, two or more slopes give delay
    and offset by least squares. Returns (delay, offset).
    """
    source, slope, sampled = _arrays(source, slope, sampled)
    if np.ptp(slope) <= 0:
        raise MeasureError("the aperture runs need at least two different slopes")
    matrix = np.column_stack([-slope, np.ones_like(slope)])
    (delay, offset), *_ = np.linalg.lstsq(matrix, sampled - source, rcond=None)
    return float(delay), float(offset)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def time_average(time, wave, start, stop):
    """Mean of wave over [start, stop], weighted by time, so that uneven time steps count fairly."""
    time, wave = _arrays(time, wave)
    if not stop > start:
        raise MeasureError("the averaging window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the averaging window lies outside the record")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, wave), grid) / (stop - start))


def average_power(time, pins, start, stop):
    """Mean of the sum of V*I over [start, stop]; pins is a list of (volts, amperes into the macro)."""
    if not pins:
        raise MeasureError("no supply or reference pin given")
    time = _arrays(time)[0]
    total = np.zeros_like(time)
    for volts, amperes in pins:
        volts, amperes = _arrays(volts, amperes)
        if volts.size != time.size:
            raise MeasureError("a pin's waveform does not match the time axis")
        total += volts * amperes
    return time_average(time, total, start, stop)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def settling_time(time, wave, final, band, start, stop):
    """Time from start until wave stays within band of final up to stop."""
    time, wave = _arrays(time, wave)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("no point in the settling window")
    window_time, error = time[inside], np.abs(wave[inside] - final)
    if error[-1] > band:
        raise MeasureError("the wave has not settled by the end of the window")
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    t0, t1, e0, e1 = window_time[last], window_time[last + 1], error[last], error[last + 1]
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1) - start)


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------
def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and crossover in Hz of a loop gain T(f) (negative feedback, T = A beta)."""
    frequency = _arrays(frequency)[0]
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the loop gain is missing or not finite")
    magnitude = np.abs(loop_gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or below.size == 0:
        raise MeasureError("the loop gain never crosses unity")
    index = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    fraction = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    crossing = math.exp(math.log(frequency[index]) + fraction * (math.log(frequency[index + 1]) - math.log(frequency[index])))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    margin = 180.0 + math.degrees(phase_at - (round(phase[0] / (2 * math.pi)) * 2 * math.pi))
    return float(margin), float(crossing)


# ------------------------------------------------------------------------------
# Converter record
# ------------------------------------------------------------------------------
def check_record(valid, codes_known, valid_rise_cycle, wake_cycles=32, wanted=64):
    """Failures of a converter record, as a list of sentences (empty when it passes).

    valid: logic levels of valid at each capture (None where unknown); codes_known: whether every
    code bit was known at each capture; valid_rise_cycle: clock cycles from pd falling to valid
    rising, or None.
    """
    failures = []
    if any(level is None for level in valid):
        failures.append("valid is unknown at some capture")
    if not all(codes_known):
        failures.append("a code bit is unknown at some capture")
    if valid_rise_cycle is None:
        failures.append("valid never rises")
    elif valid_rise_cycle < wake_cycles:
        failures.append(f"valid rises {valid_rise_cycle} cycles after pd, before {wake_cycles}")
    count = sum(1 for level in valid if level == 1)
    if count < wanted:
        failures.append(f"{count} valid codes, fewer than {wanted}")
    return failures
