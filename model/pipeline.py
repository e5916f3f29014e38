# ==============================================================================
# pipeline.py : stage equations of the six-stage pipeline
# ==============================================================================
"""Digits and codes of the pipeline from the figures that the model benches extract."""

import math
from dataclasses import dataclass

import numpy as np

STAGES  = 6
PAIRS   = (12, 34, 56)
OFFSET  = 126          # code of all stage digits at 1 and flash code 0
WEIGHTS = np.array([2 ** (7 - stage) for stage in range(1, STAGES + 1)])


class ParameterError(ValueError):
    pass


class InputError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Stage:
    cs_p:         float    # pF
    cf_p:         float    # pF
    cs_n:         float    # pF
    cf_n:         float    # pF
    gain_db:      float
    loop_gain_db: float
    trip_high:    float    # V, differential at the stage input
    trip_low:     float    # V
    noise:        float    # V rms, at the stage input

    @property
    def closed_loop(self):
        return 1.0 / (1.0 + 10.0 ** (-self.loop_gain_db / 20.0))


@dataclass(frozen=True)
class Flash:
    trip_high:   float     # V, on the stage-6 residue
    trip_middle: float
    trip_low:    float


@dataclass(frozen=True)
class Parameters:
    stages: tuple          # six Stage, stage 1 first
    memory: tuple          # one fraction a pair, in the order of PAIRS
    flash:  Flash
    vref:   float          # V

    @classmethod
    def from_figures(cls, figures):
        """Typed parameters from the flat name = value figures, ignoring any other names."""
        vref = _number(figures, "vref_v")
        _require(vref > 0, "vref_v", "must be above 0")

        stages = []
        for k in range(1, STAGES + 1):
            name = f"stage{k}"
            capacitors = {}
            for part in ("cs_p", "cf_p", "cs_n", "cf_n"):
                key = f"{name}_{part}_pf"
                capacitors[part] = _number(figures, key)
                _require(capacitors[part] > 0, key, "must be above 0 pF")

            gain_db = _number(figures, f"{name}_gain_db")
            loop_gain_db = _number(figures, f"{name}_loop_gain_db")
            _require(gain_db >= 0, f"{name}_gain_db", "must be at least 0 dB")
            _require(loop_gain_db >= 0, f"{name}_loop_gain_db", "must be at least 0 dB")

            high = _trip(figures, f"{name}_trip_high_mv", vref)
            low = _trip(figures, f"{name}_trip_low_mv", vref)
            _require(low < high, f"{name}_trip_low_mv", f"must lie below {name}_trip_high_mv")

            noise = _number(figures, f"{name}_noise_uv")
            _require(noise >= 0, f"{name}_noise_uv", "must not be negative")

            stages.append(Stage(gain_db=gain_db, loop_gain_db=loop_gain_db, trip_high=high,
                                trip_low=low, noise=noise * 1e-6, **capacitors))

        memory = []
        for pair in PAIRS:
            key = f"pair{pair}_memory"
            fraction = _number(figures, key)
            # An underdamped loop overshoots its target, so the fraction may be negative.
            _require(-1 < fraction < 1, key, "must lie in (-1, 1)")
            memory.append(fraction)

        high = _trip(figures, "flash_trip_high_mv", vref)
        middle = _trip(figures, "flash_trip_middle_mv", vref)
        low = _trip(figures, "flash_trip_low_mv", vref)
        _require(middle < high, "flash_trip_middle_mv", "must lie below flash_trip_high_mv")
        _require(low < middle, "flash_trip_low_mv", "must lie below flash_trip_middle_mv")

        return cls(tuple(stages), tuple(memory), Flash(high, middle, low), vref)

    @classmethod
    def ideal(cls, vref=0.8):
        """Equal capacitors, infinite gain, no memory, exact trips and no noise."""
        if not (isinstance(vref, (int, float)) and math.isfinite(vref) and vref > 0):
            raise ParameterError(f"vref_v must be a finite number above 0, not {vref!r}")
        stage = Stage(cs_p=1.0, cf_p=1.0, cs_n=1.0, cf_n=1.0, gain_db=math.inf, loop_gain_db=math.inf,
                      trip_high=vref / 4, trip_low=-vref / 4, noise=0.0)
        return cls((stage,) * STAGES, (0.0,) * len(PAIRS), Flash(vref / 2, 0.0, -vref / 2), float(vref))


def _number(figures, name):
    if name not in figures:
        raise ParameterError(f"{name} is missing")
    value = figures[name]
    if isinstance(value, bool):
        raise ParameterError(f"{name} is not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite: {value}")
    return value


def _require(condition, name, text):
    if not condition:
        raise ParameterError(f"{name} {text}")


def _trip(figures, name, vref):
    volts = _number(figures, name) * 1e-3
    _require(abs(volts) <= vref, name, f"lies outside +-vref_v ({vref} V)")
    return volts


# ------------------------------------------------------------------------------
# Stage steps
# ------------------------------------------------------------------------------
def stage_digit(volts, stage):
    """d in {0, 1, 2}: one count for each comparator the input lies above."""
    return 1 * (volts > stage.trip_high) + 1 * (volts > stage.trip_low)


def residue(volts, digit, stage, vref):
    """Amplified residue, p side less n side, times the closed-loop factor."""
    shift = digit - 1
    ratio_p = stage.cs_p / stage.cf_p
    ratio_n = stage.cs_n / stage.cf_n
    positive = (1 + ratio_p) * volts / 2 - shift * ratio_p * vref / 2
    negative = -(1 + ratio_n) * volts / 2 + shift * ratio_n * vref / 2
    return stage.closed_loop * (positive - negative)


def carry(settled, previous, memory):
    """Residue left with a fraction of the shared amplifier's previous output."""
    return (1 - memory) * settled + memory * previous


def flash_code(volts, flash):
    """f in 0..3 from the three flash comparators."""
    return 1 * (volts > flash.trip_high) + 1 * (volts > flash.trip_middle) + 1 * (volts > flash.trip_low)


def correct(digits, flash):
    """Output code as the alignment logic forms it."""
    digits = np.asarray(digits, dtype=int)
    flash = np.asarray(flash, dtype=int)
    return np.clip(OFFSET + (digits - 1) @ WEIGHTS + flash, 0, 255).astype(int)


# ------------------------------------------------------------------------------
# Stage pairs
# ------------------------------------------------------------------------------
def pair_step(volts, even_noise, previous, odd, even, memory, vref):
    """One sample through a pair, after the even stage's output of the sample before (previous)."""
    odd_digit = stage_digit(volts, odd)
    odd_residue = carry(residue(volts, odd_digit, odd, vref), previous, memory)

    even_input = odd_residue + even_noise
    even_digit = stage_digit(even_input, even)
    even_residue = carry(residue(even_input, even_digit, even, vref), odd_residue, memory)
    return odd_digit, even_digit, even_residue


def run_pair(volts, even_noise, odd, even, memory, vref):
    """Digits of both stages and the even stage's residue over a record in time order."""
    # Without memory the samples are independent, so the whole record goes through at once.
    # The step is the same, and a zero fraction makes previous drop out exactly.
    if memory == 0:
        return pair_step(volts, even_noise, 0.0, odd, even, memory, vref)

    odd_digits, even_digits, outputs = [], [], []
    previous = 0.0
    for sample, noise in zip(volts.tolist(), even_noise.tolist()):
        odd_digit, even_digit, previous = pair_step(sample, noise, previous, odd, even, memory, vref)
        odd_digits.append(odd_digit)
        even_digits.append(even_digit)
        outputs.append(previous)
    return np.array(odd_digits), np.array(even_digits), np.array(outputs)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def resolve(volts, parameters, noise=True, seed=1):
    """Stage digits (samples by six, stage 1 first) and flash codes of a record."""
    if not isinstance(parameters, Parameters):
        raise ParameterError("parameters must come from Parameters.from_figures or Parameters.ideal")
    volts = np.atleast_1d(np.asarray(volts, dtype=float))
    if volts.ndim != 1 or volts.size == 0:
        raise InputError("the input record is empty or not one-dimensional")
    if not np.all(np.isfinite(volts)):
        raise InputError("the input record holds a value that is not finite")

    # sampled noise, one row a stage
    sigma = np.array([stage.noise for stage in parameters.stages])
    if noise:
        draws = np.random.default_rng(seed).standard_normal((STAGES, volts.size)) * sigma[:, None]
    else:
        draws = np.zeros((STAGES, volts.size))

    # pairs in order
    digits = np.zeros((volts.size, STAGES), dtype=int)
    stage_input = volts
    for index, memory in enumerate(parameters.memory):
        odd, even = 2 * index, 2 * index + 1
        odd_digits, even_digits, stage_input = run_pair(
            stage_input + draws[odd], draws[even],
            parameters.stages[odd], parameters.stages[even], memory, parameters.vref)
        digits[:, odd] = odd_digits
        digits[:, even] = even_digits

    return digits, np.asarray(flash_code(stage_input, parameters.flash), dtype=int)


def convert(volts, parameters, noise=True, seed=1):
    """Output codes of differential inputs taken at the stage-1 sampling instants."""
    return correct(*resolve(volts, parameters, noise, seed))
