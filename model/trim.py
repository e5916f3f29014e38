# ==============================================================================
# trim.py : production bias trim procedure
# ==============================================================================
"""Pick the 4-bit bias trim code from the monitor current read at every code."""

import math

TARGET_A = 10e-6
CODES = 16
FLOOR = 0.2          # a reading under 20% of target is a dead monitor
RESOLUTION = 1e-12   # A


class TrimError(ValueError):
    pass


def check_table(readings, target=TARGET_A):
    """The readings as a list of floats, or TrimError when the table cannot be trimmed."""
    readings = list(readings)
    if len(readings) != CODES:
        raise TrimError(f"{len(readings)} readings, expected {CODES}")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in readings):
        raise TrimError("a reading is missing or not a number")
    if min(abs(value) for value in readings) < FLOOR * target:
        raise TrimError("a reading is near zero")

    steps = [later - earlier for earlier, later in zip(readings, readings[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise TrimError("the readings are not monotonic in the code")
    return [float(value) for value in readings]


def pick_code(readings, target=TARGET_A):
    """The code whose monitor reading lies nearest the target; the lower code on a tie.

    readings[code] is the monitor current in amperes. The table must hold one finite reading
    for every code, rise or fall strictly with the code, stay clear of zero, and reach the
    target to within half a step.
    """
    readings = check_table(readings, target)

    # Distances are compared to the picoampere, so that equal distances tie.
    errors = [round(abs(value - target) / RESOLUTION) for value in readings]
    code = min(range(CODES), key=lambda c: (errors[c], c))

    # Half a step toward the target, or the end step where the table runs out before it.
    toward = code + 1 if (readings[-1] - readings[0]) * (target - readings[code]) > 0 else code - 1
    neighbour = min(max(toward, 0), CODES - 1)
    if neighbour == code:
        neighbour = 1 if code == 0 else CODES - 2
    half_step = round(abs(readings[neighbour] - readings[code]) / 2 / RESOLUTION)
    if errors[code] > half_step:
        raise TrimError(f"the target lies beyond the trim range: nearest reading "
                        f"{readings[code] * 1e6:.3f} uA at code {code}")
    return code


def largest_step(readings):
    """The largest change of the reading between adjacent codes, in amperes."""
    readings = check_table(readings)
    return max(abs(later - earlier) for earlier, later in zip(readings, readings[1:]))


def worst_error(currents, targets):
    """The largest relative error of a set of currents against their targets."""
    currents, targets = list(currents), list(targets)
    if not currents or len(currents) != len(targets):
        raise TrimError("currents and targets do not pair up")
    values = currents + targets
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise TrimError("a current or target is missing or not a number")
    if min(abs(value) for value in targets) == 0:
        raise TrimError("a target is zero")
    return max(abs(current / target - 1) for current, target in zip(currents, targets))


def bits(code):
    """trim3..trim0 of a code, most significant first."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
