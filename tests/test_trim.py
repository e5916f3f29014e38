# ==============================================================================
# test_trim.py : trim procedure picks, ties and refusals
# ==============================================================================
import math

import pytest

from model import bench, trim

STEP = 0.6e-6


def table(first=6e-6, step=STEP):
    return [first + code * step for code in range(16)]


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------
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


def test_known_answer_on_an_uneven_table():
    # Code 7 sits 0.3 uA under the target, with a 0.6 uA step up to code 8 and a 0.1 uA step down
    # to code 6. Only the step toward the target sets the half-step bound.
    readings = table()
    readings[:7] = [value - 0.9e-6 for value in readings[:7]]
    readings[6] = 9.6e-6
    readings[7], readings[8] = 9.7e-6, 10.3e-6 + 1e-9
    assert trim.pick_code(readings) == 7
    assert trim.pick_code(readings[::-1]) == 8


def test_end_codes_within_half_a_step():
    assert trim.pick_code(table(first=10.25e-6)) == 0      # 0.25 uA above, step 0.6 uA
    assert trim.pick_code(table(first=5.4e-6, step=0.3e-6)) == 15   # 9.9 uA at the top
    assert trim.pick_code(table(first=10.25e-6)[::-1]) == 15


# ------------------------------------------------------------------------------
# Parts that cannot be trimmed
# ------------------------------------------------------------------------------
def test_target_beyond_range_fails():
    with pytest.raises(trim.TrimError):
        trim.pick_code(table(first=11e-6))
    with pytest.raises(trim.TrimError):
        trim.pick_code(table(first=2.5e-6, step=0.3e-6))


def test_table_wholly_below_target_fails():
    readings = table(first=4e-6, step=0.3e-6)                # 4.0 to 8.5 uA
    assert max(readings) < 10e-6
    with pytest.raises(trim.TrimError):
        trim.pick_code(readings)
    with pytest.raises(trim.TrimError):
        trim.pick_code(readings[::-1])


def test_table_wholly_above_target_fails():
    readings = table(first=10.4e-6, step=0.6e-6)             # nearest is 0.4 uA off, beyond half a step
    assert min(readings) > 10e-6
    with pytest.raises(trim.TrimError):
        trim.pick_code(readings)
    with pytest.raises(trim.TrimError):
        trim.pick_code(readings[::-1])


@pytest.mark.parametrize("readings", [
    [10e-6] * 16,                                             # flat
    [0.0] * 16,                                               # dead monitor
    [0.0] + table()[1:],                                      # one reading near zero
    table()[:8] + table()[6:14],                              # steps back
    table()[:15],                                             # missing code
    table()[:15] + [float("nan")],                            # garbled
    table()[:15] + ["10u"],                                   # not a number
    table()[:15] + [None],                                    # missing reading
])
def test_refuses_bad_tables(readings):
    with pytest.raises(trim.TrimError):
        trim.pick_code(readings)


# ------------------------------------------------------------------------------
# Step and error figures
# ------------------------------------------------------------------------------
def test_largest_step_in_both_orders():
    readings = table()
    readings[9:] = [value + 0.3e-6 for value in readings[9:]]   # one 0.9 uA step between codes 8 and 9
    assert trim.largest_step(readings) == pytest.approx(0.9e-6)
    assert trim.largest_step(readings[::-1]) == pytest.approx(0.9e-6)


def test_largest_step_refuses_a_bad_table():
    with pytest.raises(trim.TrimError):
        trim.largest_step(table()[:8] + table()[6:14])


def test_worst_error_takes_either_sign_and_order():
    targets = [10e-6, 10e-6, 20e-6]
    assert trim.worst_error([10.2e-6, 9.7e-6, 20e-6], targets) == pytest.approx(0.03)
    assert trim.worst_error([9.7e-6, 10.2e-6, 20e-6], targets) == pytest.approx(0.03)
    assert trim.worst_error([10e-6, 10e-6, 21e-6], targets) == pytest.approx(0.05)


@pytest.mark.parametrize("currents, targets", [
    ([], []),
    ([10e-6], [10e-6, 10e-6]),
    ([float("nan")], [10e-6]),
    ([10e-6], [0.0]),
])
def test_worst_error_refuses_bad_input(currents, targets):
    with pytest.raises(trim.TrimError):
        trim.worst_error(currents, targets)


# ------------------------------------------------------------------------------
# Trim of a part in a session
# ------------------------------------------------------------------------------
class FakeSession:
    """Stands in for ngspice: the monitor reads a table by code, or zero while pd is high."""

    def __init__(self, readings, pd=1.8, printed=()):
        self.readings, self.printed = readings, list(printed)
        self.sources = {"vpd": pd, "vsup": 1.71, "vtrim3": 0, "vtrim2": 0, "vtrim1": 0, "vtrim0": 0}
        self.log = []

    def set_temperature(self, celsius):
        self.log.append(("temp", celsius))

    def alter(self, source, value):
        if source not in self.sources:
            raise KeyError(source)
        self.sources[source] = value
        self.log.append((source, value))

    def command(self, text):
        assert text == "op"
        if self.sources["vpd"] != 0 or self.sources["vsup"] != 1.8:
            self.log.append(("op", "unpowered"))
        return self.printed

    def value(self, name):
        assert name == "vmon#branch"
        if self.sources["vpd"] != 0:
            return 0.0
        code = sum(int(self.sources[f"vtrim{bit}"] > 0.9) << bit for bit in (3, 2, 1, 0))
        return -self.readings[code]


def test_trim_part_holds_pd_low_and_sets_the_code():
    session = FakeSession(table())
    code, readings = bench.trim_part(session, ["vsup"], ["vtrim3", "vtrim2", "vtrim1", "vtrim0"], "vmon",
                                     print_table=False)
    assert code == 7 and readings == table()
    assert session.log[0] == ("vpd", 0.0)
    assert ("op", "unpowered") not in session.log
    assert [session.sources[f"vtrim{bit}"] for bit in (3, 2, 1, 0)] == [0, 1.8, 1.8, 1.8]


def test_trim_part_without_a_power_down_source_fails():
    session = FakeSession(table())
    del session.sources["vpd"]
    with pytest.raises(KeyError):
        bench.trim_part(session, ["vsup"], ["vtrim3", "vtrim2", "vtrim1", "vtrim0"], "vmon", print_table=False)


def test_trim_part_refuses_a_transient_operating_point():
    session = FakeSession(table(), printed=["Note: Transient op started"])
    with pytest.raises(trim.TrimError):
        bench.trim_part(session, ["vsup"], ["vtrim3", "vtrim2", "vtrim1", "vtrim0"], "vmon", print_table=False)


def test_bits_most_significant_first():
    assert trim.bits(8) == [1, 0, 0, 0]
    assert trim.bits(1) == [0, 0, 0, 1]
    with pytest.raises(trim.TrimError):
        trim.bits(16)
