# ==============================================================================
# settling.py : stage-1 residue settling after a full-scale step
# ==============================================================================
"""Settling of the front amplifier from the opposite extreme, at the corner's bias."""

import resource

import numpy as np

from model.bench import ROOT, Corner, fail, figure
from model.spice import Session, SimulationError

# ------------------------------------------------------------------------------
# Timing and levels
# ------------------------------------------------------------------------------
PERIOD    = 200e-9
EDGE      = 1e-9
P1_RISE   = 1e-9      # start of the rising edge of p1 in each period
P2_RISE   = 101e-9
HIGH      = 97e-9     # flat top of p1 and p2
EARLY     = 1e-9      # p1e and p2e fall this much before p1 and p2
INPUT_FROM = 101e-9   # input ramps from the start of one p2 into the next p1 at about the
INPUT_TO   = 31e-9    # slope of a full-scale input at Nyquist, and then holds until sampling
VREF      = 0.8
FULL      = 0.8       # V differential, input and residue extremes
BAND      = 1.6e-3    # 0.1% of the 1.6 V full scale
BUDGET_UA = 450.0
STEPS     = {"rise": 2, "fall": 1}   # periods whose stage-1 residue is judged
PERIODS   = 3
STOP      = PERIODS * PERIOD

# Stand-in for the bias block's ibfa output: a constant-gm unit current that scales with
# temperature, and one trim step below it for the code-below run.
UNIT     = 10e-6
TEMPCO   = 0.0045    # per K about 27 C, 0.7 of the unit at -40 C and 1.35 at 105 C
TRIM_LSB = 0.03

PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
MUST_SATURATE_PREAMP = ("tail", "in1", "in2", "sk1", "sk2", "nc1", "nc2", "pc1", "pc2", "ld1", "ld2",
                        "cs1", "cs2")
MUST_SATURATE_OUTPUT = ("onp", "onn", "opp", "opn")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def wave(vdd, intervals, invert=False):
    """A PWL source, high from each rise to each fall (starts of the edges); a rise of None is high at 0."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, high if intervals and intervals[0][0] is None else low)]
    for rise, fall in intervals:
        if rise is not None:
            points += [(rise, low), (rise + EDGE, high)]
        points += [(fall, high), (fall + EDGE, low)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def phase_sources(vdd):
    """p1 is already high at the start, so that every switched capacitor has a DC path."""
    lines = []
    for name in PHASES:
        rise = P1_RISE if name.startswith("p1") else P2_RISE
        width = HIGH - EARLY if "e" in name else HIGH
        intervals = [(k * PERIOD + rise, k * PERIOD + rise + EDGE + width) for k in range(PERIODS)]
        if name.startswith("p1"):
            intervals[0] = (None, intervals[0][1])
        lines.append(f"v{name:5s} {name}_s  0  {wave(vdd, intervals, invert=name.endswith('b'))}")
        lines.append(f"r{name:5s} {name}_s  {name}  100")
    return "\n".join(lines)


def dac_sources(vdd):
    """Digits that an ideal stage would pick: +0.8 V gives 2 and -0.8 V gives 0 in both stages.

    Stage 1 amplifies in p2 of every period, stage 2 in p1 of the next, on the same digit.
    """
    plan = {"sp1": (P2_RISE, 0), "sn1": (P2_RISE, 1), "sp2": (P1_RISE, 1), "sn2": (P1_RISE, 0)}
    lines = []
    for name, (rise, odd) in plan.items():
        intervals = [(k * PERIOD + rise, k * PERIOD + rise + EDGE + HIGH) for k in range(odd, PERIODS, 2)]
        if rise == P1_RISE and odd == 0:
            intervals[0] = (None, intervals[0][1])
        lines.append(f"v{name}   {name}_s   0  {wave(vdd, intervals)}")
        lines.append(f"v{name}b  {name}b_s  0  {wave(vdd, intervals, invert=True)}")
        lines.append(f"r{name}   {name}_s   {name}   100")
        lines.append(f"r{name}b  {name}b_s  {name}b  100")
    return "\n".join(lines)


def input_wave(sign):
    """+0.8 V sampled in even periods and -0.8 V in odd ones, each leg ramping at about 6 V/us."""
    level = lambda k: 0.9 + sign * (FULL / 2 if k % 2 == 0 else -FULL / 2)
    points = [(0.0, level(0))]
    for k in range(PERIODS - 1):
        points += [(k * PERIOD + INPUT_FROM, level(k)), ((k + 1) * PERIOD + INPUT_TO, level(k + 1))]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def deck_text(corner, unit, start=None):
    """With start (node voltages) the floating nodes begin there; without, DC helpers hold them."""
    vdd = corner.vdd
    return f"""* settling of the stage-1 residue at {corner.name}
{corner.includes()}
* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vamp    vdda_amp  0  {vdd}
vsup    vdda      0  {vdd}
vrefps  vrefp_s   0  1.3
rrefp   vrefp_s   vrefp  5
vrefns  vrefn_s   0  0.5
rrefn   vrefn_s   vrefn  5
vcms    vcm_s     0  0.9
rcm     vcm_s     vcm  5
vpd     pd        0  0
vgcm    vg3_s     0  0.9
iunit   ib        0  {unit:.6g}

* ------------------------------------------------------------------------------
* Phases, digits and input
* ------------------------------------------------------------------------------
{phase_sources(vdd)}
{dac_sources(vdd)}
vinp  inp_s  0  {input_wave(+1)}
vinn  inn_s  0  {input_wave(-1)}
rinp  inp_s  inp  50
rinn  inn_s  inn  50

* ------------------------------------------------------------------------------
* Front amplifier with stages 1 and 2
* ------------------------------------------------------------------------------
xamp    vdda_amp 0 vg1p vg1n vg2p vg2n outp outn vcm ib pd p1 p1b p1e p1eb p2 p2b p2e p2eb  front_amp
xmdac1  vdda 0 inp  inn  vg1p vg1n outp outn vrefp vrefn vcm p1 p1b p2 p2b sp1 sp1b 0 vdda sn1 sn1b  mdac  wc=15.7
xmdac2  vdda 0 outp outn vg2p vg2n outp outn vrefp vrefn vcm p2 p2b p1 p1b sp2 sp2b 0 vdda sn2 sn2b  mdac  wc=15.7

* stage 3 samples in p1, its top plates held as the Miller amplifier holds them
xmdac3  vdda 0 outp outn vg3p vg3n vcm vcm vrefp vrefn vcm p1 p1b p2 p2b 0 vdda 0 vdda 0 vdda  mdac  wc=9.9
xm3p    vg3p  p1e  vg3_s  0  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm3n    vg3n  p1e  vg3_s  0  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* four comparator inputs and the residue wires
cwp  outp  0  80f
cwn  outn  0  80f
cap  inp   0  40f
can  inn   0  40f

{start_text(start)}.end
"""


def start_text(start):
    """The load gate and the stage-2 top plates have no DC path at the start.

    An operating point with helpers finds where the switched loops hold them; the transient then
    starts from .ic at those voltages, because inductors of 1e12 H upset the transient's matrix.
    """
    if start:
        return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start.items()) + "\n"
    return """llg   xamp.load_gate  hold_lg  1e12
blg   hold_lg  0  v = v(xamp.load_reference) + 0.5 * (v(outp) + v(outn)) - v(vcm)
l2p   vg2p  xamp.out_bn  1e12
l2n   vg2n  xamp.out_bp  1e12
"""


FLOATING = ("xamp.load_gate", "vg2p", "vg2n")


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def device(preamp_or_stage, name):
    instance = f"xm{preamp_or_stage}{name}" if preamp_or_stage else f"xm{name}"
    kind = "pfet" if name[:2] in ("ta", "in", "pc", "ld", "cs", "op") or name == "tail" else "nfet"
    return f"@m.xamp.{instance}.msky130_fd_pr__{kind}_01v8_lvt"


def margin_vectors():
    devices = [device(x, n) for x in "ab" for n in MUST_SATURATE_PREAMP]
    devices += [device("", n) for n in MUST_SATURATE_OUTPUT]
    return devices


def settle(time, residue, start, stop, ideal):
    window = (time >= start) & (time <= stop)
    t, error = time[window], np.abs(residue[window] - ideal)
    outside = np.nonzero(error > BAND)[0]
    if outside.size == 0:
        return 0.0, error[-1]
    last = outside[-1]
    if last == error.size - 1:
        return np.inf, error[-1]
    t0, t1, e0, e1 = t[last], t[last + 1], error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * (e0 - BAND) / (e0 - e1)
    return crossing - start, error[-1]


def at(time, values, when):
    return float(np.interp(when, time, values))


def run(session, corner, unit):
    name = f"settling_{unit * 1e12:.0f}pA"
    helpers = corner.folder / f"{name}_start.sp"
    helpers.write_text(deck_text(corner, unit))
    session.load(helpers)
    session.command(f"option temp={corner.temp:g}")
    session.command("op")
    start = {node: session.value(f"v({node})") for node in FLOATING}
    session.command("destroy all")

    deck = corner.folder / f"{name}.sp"
    deck.write_text(deck_text(corner, unit, start))
    session.load(deck)
    session.command(f"option temp={corner.temp:g}")
    devices = margin_vectors()
    session.command("save outp outn inp inn vamp#branch")
    for d in devices:
        session.command(f"save {d}[vds] {d}[vdsat]")
    session.command(f"tran 0.1n {STOP:.6g} 0 0.2n")

    time = session.vector("time")
    residue = session.vector("outp") - session.vector("outn")
    sampled = session.vector("inp") - session.vector("inn")
    results = {}
    for name, k in STEPS.items():
        begin = k * PERIOD
        v_s = at(time, sampled, begin + P1_RISE + EDGE + HIGH - EARLY + EDGE / 2)
        digit = 2 if v_s > 0.2 else (0 if v_s < -0.2 else 1)
        ideal = 2 * v_s - (digit - 1) * VREF
        start = begin + P2_RISE + EDGE / 2
        stop = begin + P2_RISE + EDGE + HIGH - EARLY
        results[name] = settle(time, residue, start, stop, ideal)

    # margins: A amplifies at the end of p2, B at the end of p1
    amplify, autozero = [], []
    for when, active, idle in ((STEPS["rise"] * PERIOD + P2_RISE + HIGH - EARLY - 1e-9, "a", "b"),
                               (STEPS["rise"] * PERIOD + P1_RISE + HIGH - EARLY - 1e-9, "b", "a")):
        for d in devices:
            margin = abs(at(time, session.vector(f"{d}[vds]"), when)) - abs(at(time, session.vector(f"{d}[vdsat]"), when))
            owner = d.split(".")[2][2]
            if d.split(".")[2][2:4] in ("on", "op"):
                amplify.append(margin)
            elif owner == active:
                amplify.append(margin)
            elif owner == idle:
                autozero.append(margin)
    window = (time >= STEPS["fall"] * PERIOD) & (time <= (STEPS["fall"] + 1) * PERIOD)
    supply = -np.trapezoid(session.vector("vamp#branch")[window], time[window]) / PERIOD
    session.command("destroy all")
    return results, min(amplify), min(autozero), supply


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    corner = Corner.from_environment()
    unit = UNIT * (1 + TEMPCO * (corner.temp - 27.0))
    session = Session()
    try:
        picked, margin_amplify, margin_autozero, supply = run(session, corner, unit)
        below, _, _, _ = run(session, corner, unit * (1 - TRIM_LSB))
    except SimulationError as error:
        fail(str(error))

    for name, (settle_time, end_error) in picked.items():
        print(f"step {name}: settle {settle_time * 1e9:.2f} ns, end error {end_error * 1e3:.3f} mV")
    figure("settle_ns", max(t for t, _ in picked.values()) * 1e9, "ns, row at most 80")
    figure("static_error_mv", max(e for _, e in picked.values()) * 1e3, "mV")
    figure("settle_ns_code_below", max(t for t, _ in below.values()) * 1e9, "ns")
    figure("sat_margin_amplify_mv", margin_amplify * 1e3, "mV")
    figure("sat_margin_autozero_mv", margin_autozero * 1e3, "mV")
    figure("front_amp_ua", supply * 1e6, f"uA, budget {BUDGET_UA:.0f}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
