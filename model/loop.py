# ==============================================================================
# loop.py : loop gain, phase margin and open-loop gain from ac runs
# ==============================================================================
"""Loop gains by Tian's and Blackman's methods, read in a running ngspice session."""

import numpy as np

SWEEP   = "dec 10 100 1g"
GAIN_HZ = 10.0       # far below the dominant pole
KILL_F  = 1.0        # F, freezes the controlling node of a common-mode loop


def complex_vector(session, expression):
    session.command(f"let loop_re = real({expression})")
    session.command(f"let loop_im = imag({expression})")
    return session.vector("loop_re") + 1j * session.vector("loop_im")


def set_ac(session, pairs, magnitude):
    """Drive a pair of sources differentially (opposite) or in common (same phase)."""
    for source, phase in pairs:
        session.command(f"alter @{source}[acmag] = {magnitude:g}")
        session.command(f"alter @{source}[acphase] = {phase:g}")


def run_ac(session, pairs, expressions, sweep=SWEEP):
    set_ac(session, pairs, 0.5)
    session.command(f"ac {sweep}")
    values = [complex_vector(session, expression) for expression in expressions]
    frequency = complex_vector(session, "frequency").real
    set_ac(session, pairs, 0.0)
    return frequency, values


def margin(frequency, loop):
    """Phase margin and crossover: the angle between the loop gain and -1 at its last unity crossing.

    A common-mode loop whose frozen reference has a positive path of its own (the input pair's
    tail conductance through the top plates) sits at -180 degrees in its band, and a capacitive
    CMFB falls off below a few kilohertz, so the phase is anchored where the loop gain peaks.
    """
    magnitude = np.abs(loop)
    peak = int(np.argmax(magnitude))
    start = 0.0 if loop.real[peak] > 0 else -180.0
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.round((phase[peak] - start) / 360.0)
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] == magnitude.size - 1:
        return float("nan"), float("nan")
    i = above[-1]
    fraction = np.log(magnitude[i]) / (np.log(magnitude[i]) - np.log(magnitude[i + 1]))
    crossing = np.exp(np.log(frequency[i]) + fraction * (np.log(frequency[i + 1]) - np.log(frequency[i])))
    phase_at = phase[i] + fraction * (phase[i + 1] - phase[i])
    return 180.0 + phase_at, crossing


def open_loop_gain(session, pairs, outputs, inputs, frequency=GAIN_HZ):
    """Differential gain from the top plates to the outputs at one frequency, in dB."""
    set_ac(session, pairs, 0.5)
    session.command(f"ac lin 1 {frequency:g} {frequency:g}")
    gain = complex_vector(session, f"(v({outputs[0]}) - v({outputs[1]})) / (v({inputs[0]}) - v({inputs[1]}))")
    set_ac(session, pairs, 0.0)
    return 20 * np.log10(abs(gain[-1]))


def tian(session, voltage, current, near, far, sweep=SWEEP):
    """Differential loop gain at a break: voltage sources between far (loop) and near (driver)."""
    frequency, (v_near, v_far) = run_ac(session, voltage, (f"v({near[0]}) - v({near[1]})", f"v({far[0]}) - v({far[1]})"),
                                        sweep)
    _, (returned,) = run_ac(session, current, (f"i({voltage[0][0]}) - i({voltage[1][0]})",), sweep)
    return frequency, tian_combined(-v_near / v_far, returned)


def tian_combined(loop_voltage, returned):
    """Loop gain from the voltage break's ratio and the fraction of the injected current returned."""
    loop_current = returned / (1 - returned)
    return (loop_voltage * loop_current - 1) / (loop_voltage + loop_current + 2)


def blackman(session, injection, nodes, kill):
    """Common-mode loop gain from the node impedance with the loop alive and frozen."""
    expression = f"v({nodes[0]}) + v({nodes[1]})"
    frequency, (alive,) = run_ac(session, injection, (expression,))
    session.command(f"alter {kill} = {KILL_F:g}")
    _, (frozen,) = run_ac(session, injection, (expression,))
    session.command(f"alter {kill} = 1e-18")
    return frequency, frozen / alive - 1


def lowest(margins):
    """The lowest (margin, crossover); a loop that gave no margin makes the result nan."""
    if any(not np.isfinite(pm) for pm, _ in margins):
        return float("nan"), float("nan")
    return min(margins)
