# ==============================================================================
# test_spectrum.py : coherent record and dynamic figures
# ==============================================================================
import math

import numpy as np
import pytest

from model import pipeline, spectrum

SAMPLES = 4096
CYCLES  = 821


def tone(cycles, amplitude, phase=0.0, samples=SAMPLES):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


# ------------------------------------------------------------------------------
# Coherent record
# ------------------------------------------------------------------------------
def test_record_takes_the_nearest_prime():
    volts, cycles, frequency = spectrum.coherent_record()
    assert cycles == CYCLES and volts.size == SAMPLES
    assert frequency == pytest.approx(CYCLES * 5e6 / SAMPLES)
    assert np.max(np.abs(volts)) == pytest.approx(0.8 * 10 ** (-1 / 20), rel=1e-5)


def test_short_record_takes_thirteen_cycles():
    volts, cycles, frequency = spectrum.coherent_record(samples=64, dbfs=0.0)
    assert cycles == 13 and frequency == pytest.approx(1.015625e6)
    assert np.max(np.abs(volts)) == pytest.approx(0.8, rel=1e-3)


def test_record_refuses_a_tone_past_nyquist():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_record(near=3e6)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_record(samples=8)


# ------------------------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------------------------
def test_ideal_converter_meets_the_textbook_snr():
    volts, cycles, _ = spectrum.coherent_record()
    codes = pipeline.convert(volts, pipeline.Parameters.ideal())
    found = spectrum.figures(codes, cycles)
    assert found.snr_db == pytest.approx(6.02 * 8 + 1.76 - 1.0, abs=0.3)
    assert found.enob == pytest.approx(7.83, abs=0.05)
    assert found.sfdr_db > 55.0


# ------------------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------------------
# The third harmonic of bin 821 folds to bin 4096 - 2463 = 1633.
@pytest.mark.parametrize("harmonic_dbc, spur_dbc", [(-60.0, -66.0), (-66.0, -60.0)])
def test_sfdr_takes_the_largest_spur(harmonic_dbc, spur_dbc):
    harmonic, spur = 10 ** (harmonic_dbc / 20), 10 ** (spur_dbc / 20)
    codes = 100.0 + tone(CYCLES, 1.0) + tone(3 * CYCLES, harmonic, 0.3) + tone(1000, spur, 1.1)
    found = spectrum.figures(codes, CYCLES)
    assert found.sfdr_db == pytest.approx(60.0, abs=0.1)
    assert found.snr_db == pytest.approx(-spur_dbc, abs=0.1)
    assert found.sinad_db == pytest.approx(-10 * math.log10(harmonic ** 2 + spur ** 2), abs=0.1)
    assert found.enob == pytest.approx((found.sinad_db - 1.76) / 6.02)


def test_harmonics_fold_into_the_first_zone():
    assert spectrum.harmonic_bins(CYCLES, SAMPLES) == [1642, 1633, 812, 9, 830]


def test_figures_ignore_offset_and_scale():
    codes = tone(CYCLES, 1.0) + tone(500, 1e-3)
    found = spectrum.figures(codes, CYCLES)
    assert spectrum.figures(3.0 * codes + 50.0, CYCLES) == pytest.approx(found)


# ------------------------------------------------------------------------------
# Garbled records
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("codes, cycles", [
    ([],                                                  1),
    (np.append(tone(CYCLES, 1.0)[:-1], math.nan),         CYCLES),
    (np.append(tone(CYCLES, 1.0)[:-1], math.inf),         CYCLES),
    (tone(3, 1.0, samples=8),                             3),
    (tone(CYCLES, 1.0).reshape(64, 64),                   13),
    ("codes",                                             1),
    (tone(CYCLES, 1.0),                                   0),
    (tone(CYCLES, 1.0),                                   2048),
    (tone(CYCLES, 1.0),                                   -5),
    (tone(CYCLES, 1.0),                                   821.5),
    (tone(CYCLES, 1.0),                                   "821"),
    (tone(CYCLES, 1.0),                                   math.nan),
    (np.full(SAMPLES, 128.0),                             CYCLES),
])
def test_garbled_record_fails(codes, cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.figures(codes, cycles)
