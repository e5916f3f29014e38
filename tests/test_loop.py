# ==============================================================================
# test_loop.py : phase margin of the stability benches' loop gains
# ==============================================================================
import re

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


class RecordingSession:
    """Answers each `let name = real(expression)` from a table of complex values, one point each."""

    def __init__(self, values):
        self.values = values
        self.commands = []
        self.vectors = {}

    def command(self, text):
        self.commands.append(text)
        match = re.fullmatch(r"let (\w+) = (real|imag)\((.*)\)", text)
        if match:
            value = complex(self.values[match[3]])
            self.vectors[match[1]] = np.array([value.real if match[2] == "real" else value.imag])
        return []

    def vector(self, name):
        return self.vectors[name]


BREAK = {"v(outp) - v(outn)": 2.0 - 0.1j, "v(fbp) - v(fbn)": -0.004 + 0.0002j,
         "i(vip) - i(vin)": 0.998 + 0.0001j, "frequency": 100.0}


def run_tian(sweep=None):
    session = RecordingSession(BREAK)
    arguments = (((("vip", 0), ("vin", 180)), (("iip", 0), ("iin", 180)), ("outp", "outn"), ("fbp", "fbn")))
    frequency, gain = loop.tian(session, *arguments) if sweep is None else loop.tian(session, *arguments, sweep)
    return session, frequency, gain


def test_tian_runs_the_given_sweep_and_keeps_the_default():
    session, _, _ = run_tian("lin 1 100 100")
    assert [text for text in session.commands if text.startswith("ac ")] == ["ac lin 1 100 100"] * 2
    session, _, _ = run_tian()
    assert [text for text in session.commands if text.startswith("ac ")] == [f"ac {loop.SWEEP}"] * 2


def test_tian_at_one_point_combines_both_breaks():
    _, frequency, gain = run_tian("lin 1 100 100")
    voltage = -BREAK["v(outp) - v(outn)"] / BREAK["v(fbp) - v(fbn)"]
    returned = BREAK["i(vip) - i(vin)"]
    current = returned / (1 - returned)
    assert frequency == pytest.approx([100.0])
    assert gain[0] == pytest.approx((voltage * current - 1) / (voltage + current + 2))


def test_open_loop_gain_at_a_given_frequency():
    session = RecordingSession({"(v(outp) - v(outn)) / (v(vgp) - v(vgn))": -1000 + 10j})
    gain = loop.open_loop_gain(session, (("vip", 0), ("vin", 180)), ("outp", "outn"), ("vgp", "vgn"), 100.0)
    assert "ac lin 1 100 100" in session.commands
    assert gain == pytest.approx(20 * np.log10(abs(-1000 + 10j)))
    loop.open_loop_gain(session, (("vip", 0), ("vin", 180)), ("outp", "outn"), ("vgp", "vgn"))
    assert session.commands.count(f"ac lin 1 {loop.GAIN_HZ:g} {loop.GAIN_HZ:g}") == 1
