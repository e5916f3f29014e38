# ==============================================================================
# test_converter_record.py : converter record reading on made-up waveforms
# ==============================================================================
import numpy as np
import pytest

from model import measure
from tb import converter

VDD = 1.8
T = converter.PERIOD


def square(time, edges_high):
    wave = np.zeros_like(time)
    for start, stop in edges_high:
        wave[(time >= start) & (time < stop)] = VDD
    return wave


def make_record(valid_from_cycle=36, valid_count=64, unknown_at=None, aperture=1e-9):
    """A record as the bench saves it: clock, pd, p1e, valid, code bits and flash bits."""
    time = np.arange(0, converter.STOP, 0.25e-9)
    clk_rise = np.arange(T / 4, converter.STOP, T)
    clk = square(time, [(edge, edge + T / 2) for edge in clk_rise])
    pd = square(time, [(0, converter.PD_HIGH)])
    p1e = square(time, [(edge + 2e-9, edge + T / 2) for edge in clk_rise])

    first = np.searchsorted(clk_rise, converter.PD_HIGH) + valid_from_cycle
    valid_edges = clk_rise[first:first + valid_count]
    valid = square(time, [(valid_edges[0] + 1e-9, valid_edges[-1] + T)]) if valid_count else np.zeros_like(time)

    data = {"time": time, "v(clk)": clk, "v(pd)": pd, "v(xcore.p1e)": p1e, "v(valid)": valid}
    codes = np.zeros((clk_rise.size, 8), dtype=int)
    for index, edge in enumerate(clk_rise):
        if index >= converter.LATENCY:
            instant = clk_rise[index - converter.LATENCY] + T / 2 - aperture
            code = int(measure.ideal_code(converter.AMPLITUDE * np.sin(2 * np.pi * converter.F_IN * instant)))
            codes[index] = [(code >> (7 - bit)) & 1 for bit in range(8)]
    for bit, name in enumerate(converter.CODE):
        data[f"v({name})"] = square(time, [(edge + 1e-9, edge + T + 1e-9) for index, edge in enumerate(clk_rise) if codes[index, bit]])
    if unknown_at is not None:
        data["v(code3)"][(time > unknown_at) & (time < unknown_at + 20e-9)] = VDD / 2
    for name in converter.FLASH:
        data[f"v({name})"] = np.zeros_like(time)
    return data


def test_good_record_reads_back_exact_codes():
    codes, instants, failures, rise, flash = converter.read_record(make_record(), VDD, 1e-9)
    assert failures == []
    assert len(codes) == 64
    ideal = measure.ideal_code(converter.AMPLITUDE * np.sin(2 * np.pi * converter.F_IN * instants))
    assert measure.code_error(codes, converter.AMPLITUDE * np.sin(2 * np.pi * converter.F_IN * instants)) == 0
    assert list(ideal) == codes


def test_wrong_aperture_shows_as_code_error():
    codes, instants, failures, rise, flash = converter.read_record(make_record(aperture=1e-9), VDD, -4e-9)
    volts = converter.AMPLITUDE * np.sin(2 * np.pi * converter.F_IN * instants)
    assert measure.code_error(codes, volts) >= 2


def test_valid_one_cycle_early_fails():
    failures = converter.read_record(make_record(valid_from_cycle=31), VDD, 1e-9)[2]
    assert any("before 32" in failure for failure in failures)


def test_63_valid_codes_fail():
    failures = converter.read_record(make_record(valid_count=63), VDD, 1e-9)[2]
    assert any("63 valid codes" in failure for failure in failures)


def test_unknown_code_fails():
    failures = converter.read_record(make_record(unknown_at=12e-6), VDD, 1e-9)[2]
    assert any("unknown" in failure for failure in failures)
