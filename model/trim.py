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


def pick_code(readings, target=TARGET_A):
    """The code whose monitor reading lies nearest the target; the lower code on a tie.

    readings[code] is the monitor current in amperes. The table must hold one finite reading
    for every code, rise or fall strictly with the code, and stay clear of zero.
    """
    readings = list(readings)
    if len(readings) != CODES:
        raise TrimError(f"{len(readings)} readings, expected {CODES}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in readings):
        raise TrimError("a reading is missing or not a number")
    if min(abs(value) for value in readings) < FLOOR * target:
        raise TrimError("a reading is near zero")

    steps = [later - earlier for earlier, later in zip(readings, readings[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise TrimError("the readings are not monotonic in the code")

    # Distances are compared to the picoampere, so that equal distances tie.
    errors = [round(abs(value - target) / RESOLUTION) for value in readings]
    return min(range(CODES), key=lambda code: (errors[code], code))


def bits(code):
    """trim3..trim0 of a code, most significant first."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
