# ==============================================================================
# test_measure.py : waveform measurements against known answers
# ==============================================================================
import numpy as np
import pytest

from model import measure


# ------------------------------------------------------------------------------
# Quantizer and code error
# ------------------------------------------------------------------------------
def test_ideal_code_ends_and_middle():
    assert list(measure.ideal_code([-0.8, -0.0001, 0.0, 0.79999, 0.9])) == [0, 127, 128, 255, 255]
    assert measure.ideal_code(-1.0) == 0


def test_code_error_is_largest_of_both_signs():
    volts = np.array([0.0, 0.1, -0.1])
    ideal = measure.ideal_code(volts)
    assert measure.code_error(ideal, volts) == 0
    assert measure.code_error(ideal + np.array([0, 2, -3]), volts) == 3
    assert measure.code_error(ideal + np.array([0, -3, 2]), volts) == 3


def test_code_error_fails_on_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.code_error([], [])
    with pytest.raises(measure.MeasureError):
        measure.code_error([1, 2], [0.0])
    with pytest.raises(measure.MeasureError):
        measure.code_error([1], [float("nan")])


# ------------------------------------------------------------------------------
# Edges and sampling
# ------------------------------------------------------------------------------
def test_crossings_rising_and_falling():
    time = np.linspace(0, 1, 1001)
    wave = np.sin(2 * np.pi * 2 * (time - 0.1))
    assert np.allclose(measure.crossings(time, wave, 0.0, True), [0.1, 0.6], atol=1e-5)
    assert np.allclose(measure.crossings(time, wave, 0.0, False), [0.35, 0.85], atol=1e-5)


def test_at_refuses_times_outside():
    with pytest.raises(measure.MeasureError):
        measure.at([0, 1], [0, 1], [2])
    assert measure.at([0, 1], [0, 2], [0.25])[0] == pytest.approx(0.5)


def test_logic_levels_and_unknown():
    assert measure.logic([0.0, 1.8, 0.9], 1.8) == [0, 1, None]


# ------------------------------------------------------------------------------
# Aperture delay
# ------------------------------------------------------------------------------
def test_aperture_delay_sign_and_size():
    delay, offset = 1.5e-9, 2e-3
    slopes = np.array([1e6, 5e6])
    source = np.array([0.01, -0.02])
    held = source - slopes * delay + offset
    found, found_offset = measure.aperture_delay(source, slopes, held)
    assert found == pytest.approx(delay, rel=1e-6)
    assert found_offset == pytest.approx(offset, rel=1e-6)
    early, _ = measure.aperture_delay(source, slopes, source + slopes * delay)
    assert early == pytest.approx(-delay, rel=1e-6)


def test_aperture_delay_needs_two_slopes():
    with pytest.raises(measure.MeasureError):
        measure.aperture_delay([0, 0], [1e6, 1e6], [0, 0])


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_average_power_sums_pins():
    time = np.linspace(0, 1e-6, 101)
    supply = np.full_like(time, 1.8)
    current = np.where(time < 0.5e-6, 1e-3, 3e-3)
    watts = measure.average_power(time, [(supply, current), (np.full_like(time, 1.3), np.full_like(time, 1e-4))], 0, 1e-6)
    # one 10 ns segment ramps between the two currents
    assert watts == pytest.approx(1.8 * 2.01e-3 + 1.3e-4, rel=1e-4)


def test_time_average_weights_uneven_steps():
    time = np.array([0.0, 0.1, 1.0])
    assert measure.time_average(time, np.array([0.0, 0.1, 1.0]), 0, 1) == pytest.approx(0.5, abs=1e-6)
    assert measure.time_average(time, np.array([0.0, 1.0, 1.0]), 0, 1) == pytest.approx(0.95, abs=1e-6)


def test_time_average_of_point_to_point_ringing_is_its_mean():
    time = np.linspace(0, 1e-6, 101)
    wave = 10e-6 + 0.4e-6 * (-1) ** np.arange(101)
    assert measure.time_average(time, wave, 0.5e-6, 1e-6) == pytest.approx(10e-6, rel=1e-3)


def test_time_average_refuses_bad_window_and_garbled_wave():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, time, 0.5, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, time, -1, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, np.full(11, np.nan), 0, 1)


def test_average_power_refuses_bad_window():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(time, time)], 0.5, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(time, time)], 0, 2)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [], 0, 1)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_settling_time_of_an_exponential():
    time = np.linspace(0, 200e-9, 20001)
    tau = 10e-9
    wave = 1.0 - np.exp(-time / tau)
    found = measure.settling_time(time, wave, 1.0, 1e-3, 0.0, 200e-9)
    assert found == pytest.approx(tau * np.log(1e3), rel=1e-3)
    falling = measure.settling_time(time, -wave, -1.0, 1e-3, 0.0, 200e-9)
    assert falling == pytest.approx(found, rel=1e-6)
    assert measure.settling_time(time, wave, 1.0, 1e-3, 20e-9, 200e-9) == pytest.approx(tau * np.log(1e3) - 20e-9, rel=1e-3)


def test_settling_fails_when_never_settled():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, time, 2.0, 0.1, 0, 1)


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------
def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 10, 4001)
    loop = two_pole(frequency, 1e4, 1e3, 1e7)
    margin, crossover = measure.phase_margin(frequency, loop)
    exact = np.degrees(np.pi - np.arctan(crossover / 1e3) - np.arctan(crossover / 1e7))
    assert margin == pytest.approx(exact, abs=0.05)
    assert 45 < margin < 60
    assert measure.phase_margin(frequency, two_pole(frequency, 1e4, 1e3, 2e7))[0] > margin


def test_phase_margin_fails_without_crossing():
    frequency = np.logspace(0, 3, 11)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(11, 0.5 + 0j))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(11, 10 + 0j))


# ------------------------------------------------------------------------------
# Converter record checks
# ------------------------------------------------------------------------------
def record(valid_from, count, total=110):
    return [0] * valid_from + [1] * count + [0] * (total - valid_from - count)


def test_record_passes():
    assert measure.check_record(record(36, 64), [True] * 110, 36) == []


def test_record_with_early_valid_fails():
    failures = measure.check_record(record(35, 64), [True] * 110, 31)
    assert any("before 32" in failure for failure in failures)


def test_record_with_63_codes_fails():
    failures = measure.check_record(record(36, 63), [True] * 110, 36)
    assert any("63 valid codes" in failure for failure in failures)


def test_record_with_unknowns_fails():
    valid = record(36, 64)
    valid[50] = None
    assert measure.check_record(valid, [True] * 110, 36)
    assert measure.check_record(record(36, 64), [True] * 60 + [False] + [True] * 49, 36)
    assert measure.check_record(record(36, 64), [True] * 110, None)
