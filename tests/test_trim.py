# ==============================================================================
# test_trim.py : trim procedure picks, ties and refusals
# ==============================================================================
import math

import pytest

from model import trim

STEP = 0.6e-6


def table(first=6e-6, step=STEP):
    return [first + code * step for code in range(16)]


def test_picks_nearest_code():
    readings = table()
    assert trim.pick_code(readings) == round((10e-6 - 6e-6) / STEP)


def test_picks_nearest_on_a_falling_table():
    readings = table()[::-1]
    assert trim.pick_code(readings) == 15 - round((10e-6 - 6e-6) / STEP)


def test_tie_takes_lower_code_rising():
    readings = [7e-6 + code * 0.5e-6 for code in range(16)]
    readings = [value - 0.25e-6 for value in readings]     # codes 6 and 7 sit 0.25 uA either side
    assert readings[6] == pytest.approx(9.75e-6) and readings[7] == pytest.approx(10.25e-6)
    assert trim.pick_code(readings) == 6


def test_tie_takes_lower_code_falling():
    readings = [17e-6 - code * 0.5e-6 for code in range(16)]
    readings = [value + 0.25e-6 for value in readings]     # codes 14 and 15 sit either side of 10 uA
    assert math.isclose(readings[14], 10.25e-6) and math.isclose(readings[15], 9.75e-6)
    assert trim.pick_code(readings) == 14


def test_target_beyond_range_takes_end_code():
    assert trim.pick_code(table(first=11e-6)) == 0
    assert trim.pick_code(table(first=2.5e-6, step=0.3e-6)) == 15


@pytest.mark.parametrize("readings", [
    [10e-6] * 16,                                             # flat
    [0.0] * 16,                                               # dead monitor
    [0.0] + table()[1:],                                      # one reading near zero
    table()[:8] + table()[6:14],                              # steps back
    table()[:15],                                             # missing code
    table()[:15] + [float("nan")],                            # garbled
    table()[:15] + ["10u"],                                   # not a number
])
def test_refuses_bad_tables(readings):
    with pytest.raises(trim.TrimError):
        trim.pick_code(readings)


def test_bits_most_significant_first():
    assert trim.bits(8) == [1, 0, 0, 0]
    assert trim.bits(1) == [0, 0, 0, 1]
    with pytest.raises(trim.TrimError):
        trim.bits(16)
