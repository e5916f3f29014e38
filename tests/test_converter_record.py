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


def sine(instants):
    return converter.AMPLITUDE * np.sin(2 * np.pi * converter.F_IN * (np.asarray(instants) - converter.SINE_START))


def make_record(valid_from_cycle=converter.SYNC_DEPTH + converter.WAKE_CYCLES + converter.LATENCY, valid_count=64, unknown_at=None, aperture=1e-9, flash_late=False, flash_top=3):
    """A record as the bench saves it: clock, pd, p1e, st1, valid, code bits and flash bits."""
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
            code = int(measure.ideal_code(converter.source_volts(instant)))
            codes[index] = [(code >> (7 - bit)) & 1 for bit in range(8)]
    for bit, name in enumerate(converter.CODE):
        data[f"v({name})"] = square(time, [(edge + 1e-9, edge + T + 1e-9) for index, edge in enumerate(clk_rise) if codes[index, bit]])
    if unknown_at is not None:
        data["v(code3)"][(time > unknown_at) & (time < unknown_at + 20e-9)] = VDD / 2
    strobes = clk_rise + T / 2 + 10e-9
    data["v(xcore.st1)"] = square(time, [(edge, edge + 5e-9) for edge in strobes])
    # flash code k % 4 (at most flash_top) from 2 ns after each strobe, or 1 ns after the capture edge
    change = [edge + (T / 2 - 10e-9 + 1e-9 if flash_late else 2e-9) for edge in strobes]
    flash = [min(index % 4, flash_top) for index in range(len(strobes))]
    for level, name in zip((3, 2, 1), converter.FLASH):
        data[f"v({name})"] = square(time, [(start, stop) for start, stop, value in zip(change, change[1:] + [time[-1]], flash)
                                            if value >= level])
    return data


def test_good_record_reads_back_exact_codes():
    codes, instants, failures, rise, flash = converter.read_record(make_record(), VDD, 1e-9)
    assert failures == []
    assert len(codes) == 64
    ideal = measure.ideal_code(sine(instants))
    assert measure.code_error(codes, sine(instants)) == 0
    assert list(ideal) == codes


def test_wrong_aperture_shows_as_code_error():
    codes, instants, failures, rise, flash = converter.read_record(make_record(aperture=1e-9), VDD, -4e-9)
    assert measure.code_error(codes, sine(instants)) >= 2


def test_valid_one_cycle_early_fails():
    failures = converter.read_record(make_record(valid_from_cycle=31), VDD, 1e-9)[2]
    assert any("before 32" in failure for failure in failures)


def test_63_valid_codes_fail():
    failures = converter.read_record(make_record(valid_count=63), VDD, 1e-9)[2]
    assert any("63 valid codes" in failure for failure in failures)


def test_unknown_code_fails():
    failures = converter.read_record(make_record(unknown_at=12e-6), VDD, 1e-9)[2]
    assert any("unknown" in failure for failure in failures)


def test_flash_changing_after_capture_edge_is_counted():
    assert converter.read_record(make_record(), VDD, 1e-9)[4]["flash_moves"] == 0
    assert converter.read_record(make_record(flash_late=True), VDD, 1e-9)[4]["flash_moves"] > 0


def test_record_without_flash_code_3_shows_in_flash_max():
    assert converter.read_record(make_record(), VDD, 1e-9)[4]["flash_max"] == 3
    assert converter.read_record(make_record(flash_top=2), VDD, 1e-9)[4]["flash_max"] == 2


def test_sine_covers_the_judged_samples_and_the_ramps_follow_it():
    first_sample = converter.PD_HIGH + (converter.SYNC_DEPTH + converter.WAKE_CYCLES - 1 + 0.75) * T
    last_sample = first_sample + (converter.SAMPLES - 1) * T
    assert converter.SINE_START < first_sample and last_sample + 20e-9 < converter.SINE_END
    edges = converter.overrange_edges() + converter.sampling_edges()
    assert edges[0] - converter.HOLD_FROM > converter.SINE_END
    assert converter.sampling_edges()[0] - converter.overrange_edges()[-1] == pytest.approx(2 * T)
    assert converter.sampling_edges()[-1] + T / 2 < converter.STOP


def test_sine_ends_at_zero_volts_before_the_samples_beyond_full_scale():
    ends = converter.SINE_END + np.array([-1e-9, 1e-9])
    assert np.all(np.abs(converter.source_volts(ends)) < 0.02)
    edge = converter.overrange_edges()[0]
    assert converter.source_volts(edge) == pytest.approx(0.9)


def test_aperture_ramps_give_back_a_known_delay():
    """The stage holds the source 1.5 ns before each p1e edge; the ramps must give 1.5 ns back."""
    delay = 1.5e-9
    time = np.arange(0, converter.STOP, 0.25e-9)
    edges = np.array(converter.sampling_edges())
    data = {"time": time,
            "v(xcore.p1e)": square(time, [(edge - T / 2 + 2e-9, edge) for edge in edges]),
            "v(xcore.p2)": square(time, [(edge + 2e-9, edge + T / 2 - 2e-9) for edge in edges]),
            "v(vrefp)": np.full_like(time, 1.3), "v(vrefn)": np.full_like(time, 0.5),
            "v(dh1)": np.zeros_like(time), "v(dl1)": np.full_like(time, VDD)}
    held = np.zeros_like(time)
    for edge in measure.crossings(time, data["v(xcore.p1e)"], VDD / 2, False):
        window = (time > edge) & (time < edge + T / 2)
        held[window] = converter.source_volts(edge - delay)
    data["v(xcore.r12p)"] = held
    data["v(xcore.r12n)"] = -held
    found, spread = converter.aperture(data, VDD)
    assert abs(found - delay) < 0.02e-9
    assert spread < 0.02e-9


def test_overrange_sample_code_is_read_at_its_latency():
    extra = converter.read_record(make_record(), VDD, 1e-9)[4]
    assert (extra["overrange_high_code"], extra["overrange_low_code"]) == (255, 0)
    data = make_record()
    rising = np.arange(T / 4, converter.STOP, T)
    edge = converter.overrange_edges()[0]
    index = np.searchsorted(rising, edge) - 1 + converter.LATENCY
    window = (data["time"] > rising[index]) & (data["time"] < rising[index] + T)
    data["v(code0)"][window] = 0.0
    assert converter.read_record(data, VDD, 1e-9)[4]["overrange_high_code"] == 254
