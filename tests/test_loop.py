# ==============================================================================
# test_loop.py : phase margin of the stability benches' loop gains
# ==============================================================================
import numpy as np
import pytest

from model import loop


def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_margin_of_two_pole_loop():
    frequency = np.logspace(0, 10, 4001)
    margin, crossover = loop.margin(frequency, two_pole(frequency, 1e4, 1e3, 1e7))
    exact = np.degrees(np.pi - np.arctan(crossover / 1e3) - np.arctan(crossover / 1e7))
    assert margin == pytest.approx(exact, abs=0.05)
    assert crossover == pytest.approx(7.86e6, rel=0.01)
    assert loop.margin(frequency, two_pole(frequency, 1e4, 1e3, 2e7))[0] > margin


def test_loop_negative_at_its_peak_is_anchored_at_minus_180():
    frequency = np.logspace(0, 10, 4001)
    margin, crossover = loop.margin(frequency, -two_pole(frequency, 1e4, 1e3, 1e7))
    exact, _ = loop.margin(frequency, two_pole(frequency, 1e4, 1e3, 1e7))
    assert margin == pytest.approx(exact - 180.0, abs=0.05)
    assert crossover == pytest.approx(7.86e6, rel=0.01)


def test_margin_without_crossing_is_nan():
    frequency = np.logspace(0, 3, 11)
    assert np.isnan(loop.margin(frequency, np.full(11, 0.5 + 0j))[0])
    assert np.isnan(loop.margin(frequency, np.full(11, 10 + 0j))[0])


def test_lowest_takes_the_smaller_in_either_order_and_nan_spoils():
    assert loop.lowest([(60.0, 1e7), (55.0, 2e7)]) == (55.0, 2e7)
    assert loop.lowest([(55.0, 2e7), (60.0, 1e7)]) == (55.0, 2e7)
    assert np.isnan(loop.lowest([(60.0, 1e7), (float("nan"), 0.0)])[0])
