# ==============================================================================
# model_gain.py : amplifier gain and loop gain of every stage
# ==============================================================================
"""Open-loop gain, loop gain and feedback factor of each stage's amplify configuration."""

import resource

import numpy as np

from model import trim
from model.bench import FALLBACK, Corner, fail, figure, run_corner, trim_part
from model.loop import run_ac, tian_combined
from model.spice import SimulationError
from tb import stability, stability_miller

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# The 1e12 H helpers from the front amplifier's top plates to its preamplifier outputs close a
# loop of their own at low frequency (at 10 Hz the loop gain reads 2.5 dB high, at 100 Hz 0.02 dB),
# so both gains are read at 1 kHz and the dominant pole, near 1 kHz, is taken out as below.
POINT_HZ = 1000.0
BETA_TT  = (0.4, 0.5)                 # Cf / (Cs + Cf + C_in), checked at tt
STAGES   = range(1, 7)


# ------------------------------------------------------------------------------
# One amplify configuration
# ------------------------------------------------------------------------------
def low_frequency_db(value):
    """Gain below the dominant pole: with one pole, 1/A = (1 + j f/fp) / A0."""
    return -20 * np.log10(abs(np.real(1 / value)))


def difference(nodes):
    return f"v({nodes[0]}) - v({nodes[1]})"


def gains(session, break_name, outputs, loop_nodes, top_plates):
    """(open-loop gain, loop gain) in dB, from one point of the series and the shunt break.

    The open-loop gain is read in the series run, whose drive is the one open_loop_gain uses.
    """
    voltage = ((f"v{break_name}p", 0), (f"v{break_name}n", 180))
    current = ((f"i{break_name}p", 0), (f"i{break_name}n", 180))
    point = f"lin 1 {POINT_HZ:g} {POINT_HZ:g}"
    start = len(session.lines)
    _, (near, far, gain) = run_ac(session, voltage, (difference(outputs), difference(loop_nodes),
                                                     f"({difference(outputs)}) / ({difference(top_plates)})"), point)
    _, (returned,) = run_ac(session, current, (f"i({voltage[0][0]}) - i({voltage[1][0]})",), point)
    if any(FALLBACK in line.lower() for line in session.lines[start:]):
        raise SimulationError(f"an operating point of the {break_name} break fell back to a transient op")
    loop = tian_combined(-near / far, returned)
    return low_frequency_db(gain[-1]), low_frequency_db(loop[-1])


def front(session, corner):
    measured = {}
    for stage in (1, 2):
        stability.phases(session, corner.vdd, stage)
        measured[stage] = gains(session, f"i{stage}", ("outp", "outn"), (f"fb{stage}p", f"fb{stage}n"),
                                (f"vg{stage}p", f"vg{stage}n"))
    return measured


def miller(session, corner):
    measured = {}
    for tag, odd, even, _ in stability_miller.PAIRS:
        for stage, amplify in ((odd, "p2"), (even, "p1")):
            stability_miller._phases(session, corner.vdd, amplify)
            measured[stage] = gains(session, f"m_i{stage}", (f"m_out{tag}p", f"m_out{tag}n"),
                                    (f"m_fb{stage}p", f"m_fb{stage}n"), (f"m_vg{stage}p", f"m_vg{stage}n"))
    return measured


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def run(corner):
    """Trim the front amplifier's deck as the stability bench does, then read every stage's gains.

    The converter has one bias block, so the Miller deck's bias takes the front deck's code. Each
    deck is loaded once, without the stability bench's seeded copy: here a seeded op is no faster,
    and the second load would cost 3 to 6 s. Every ac run solves its own operating point.
    """
    session = stability.SteadySession()
    measures = {"front": front, "miller": miller}
    measured, code = {}, None
    for part in stability.parts():
        name, _, _, _, supplies = part
        deck = corner.folder / f"model_gain_{name}.sp"
        deck.write_text(stability.deck_text(corner, part))
        session.load(deck)
        if code is None:
            code, _ = trim_part(session, list(supplies), stability.TRIMS, "vmon", print_table=False)
            print(f"trim code {code}", flush=True)
        run_corner(session, corner, list(supplies), stability.TRIMS, code)
        measured.update(measures[name](session, corner))
        session.command("destroy all")
        session.command("remcirc")

    results = {}
    for stage in STAGES:
        gain_db, loop_db = measured[stage]
        results[f"stage{stage}_gain_db"] = gain_db
        results[f"stage{stage}_loop_gain_db"] = loop_db
        results[f"stage{stage}_beta"] = 10 ** ((loop_db - gain_db) / 20)
    return results


def check(corner, results):
    """Names of missing or non-finite figures, and at tt the feedback factors out of range."""
    problems = [f"no value for stage{stage}_{kind}" for stage in STAGES for kind in ("gain_db", "loop_gain_db", "beta")
                if not np.isfinite(results.get(f"stage{stage}_{kind}", np.nan))]
    if corner.name == "tt":
        betas = {stage: results.get(f"stage{stage}_beta", np.nan) for stage in STAGES}
        problems += [f"stage{stage}_beta of {beta:.3f} is outside {BETA_TT}"
                     for stage, beta in betas.items() if np.isfinite(beta) and not BETA_TT[0] <= beta <= BETA_TT[1]]
    return problems


def main():
    corner = Corner.from_environment()
    try:
        results = run(corner)
    except (SimulationError, trim.TrimError, KeyError) as error:
        fail(str(error))
    for name, value in results.items():
        figure(name, value, "dB" if name.endswith("_db") else "")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu {usage.ru_utime + usage.ru_stime:.1f} s", flush=True)
    problems = check(corner, results)
    if problems:
        fail("; ".join(problems))


if __name__ == "__main__":
    main()
