# ==============================================================================
# model_memory.py : capacitors, reference and shared-amplifier memory
# ==============================================================================
"""Capacitor values as held, vref at the MDACs, and the memory of each shared amplifier."""

import argparse
import math
import resource

from model import measure, trim
from model.bench import REFERENCE_SOURCES, ROOT, TRIM_SOURCES, Corner, fail, figure, run_corner, trim_part
from model.spice import SimulationError
from tb.settling import EARLY, EDGE, HIGH, PHASES, STROBE, wave
from tb.stability import SteadySession
from tb.startup import SUPPLIES as BIAS_SUPPLIES, deck_text as bias_deck

# ------------------------------------------------------------------------------
# Samples and timing
# ------------------------------------------------------------------------------
# Each pair sees the same two samples in both runs except for the sign of the first. The
# first p1 is short, since the first sample is already on the input at the operating point.
FIRST       = 0.775     # V differential, sign set by the run
SECOND      = 0.1       # V differential, digit 1, 100 mV from either trip
RAMP        = 50e-9     # from the first sample to the second, from the start of the first full p2
BEFORE      = 1e-9      # outputs are read this long before the fall of p1 or p2
LEAST_SWING = 1.0       # V, smallest difference of the previous outputs that gives a figure

# The run starts in p2 so that the bootstrap capacitors hold their charge in the operating
# point. Stage 1 at ss_cold samples nothing in a first p1 that follows an operating point.
OPENING    = 10e-9     # p2 falls here
FIRST_HIGH = 30e-9     # flat top of the first p1
GAP        = 2 * EDGE  # from the start of one fall to the start of the next rise
FIRST_P1   = (OPENING + GAP, OPENING + GAP + EDGE + FIRST_HIGH)
FIRST_P2   = (FIRST_P1[1] + GAP, FIRST_P1[1] + GAP + EDGE + HIGH)
SECOND_P1  = (FIRST_P2[1] + GAP, FIRST_P2[1] + GAP + EDGE + HIGH)
SECOND_P2  = (SECOND_P1[1] + GAP, SECOND_P1[1] + GAP + EDGE + HIGH)
P1_RISES, P1_FALLS = zip(FIRST_P1, SECOND_P1)
P2_RISES, P2_FALLS = zip((None, OPENING), FIRST_P2, SECOND_P2)
PREVIOUS   = P1_FALLS[1] - BEFORE
MEASURED   = P2_FALLS[2] - BEFORE
STOP       = P2_FALLS[2] + EDGE
STEP       = 1e-9
MAX_STEP   = 0.0       # none: the truncation error sets the step
RELTOL     = 1e-3

HOLD_OP    = 1e-4      # S, helper conductance in the operating point
HOLD_TRAN  = 1e-11     # S, the same helper once the transient runs

SUPPLIES = ["vsupa", "vsupd"]
TRIMS    = ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]

MILLER_SIZES = "wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8"
TOP_SWITCH   = "sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58"

# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------
# pair, input source resistance (ohm), odd and even stage, and their MDAC instances
PAIRS = {
    12: (50.0,  (1, 2), ("x12.xmdac1",    "x12.xmdac2")),
    34: (200.0, (3, 4), ("x34.xmdacodd",  "x34.xmdaceven")),
    56: (200.0, (5, 6), ("x56.xmdacodd",  "x56.xmdaceven")),
}
CAPACITORS = {"cs_p": "xcsp", "cf_p": "xcfp", "cs_n": "xcsn", "cf_n": "xcfn"}


def capacitor_paths():
    """Figure name and simulator path of every MDAC capacitor."""
    paths = {}
    for _, stages, instances in PAIRS.values():
        for stage, instance in zip(stages, instances):
            for name, cell in CAPACITORS.items():
                paths[f"stage{stage}_{name}_pf"] = f"@c.{instance}.{cell}.c1[capacitance]"
    return paths


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
def phase_sources(vdd):
    lines = []
    for name in PHASES:
        rises, falls = (P1_RISES, P1_FALLS) if name.startswith("p1") else (P2_RISES, P2_FALLS)
        early = EARLY if "e" in name else 0.0
        intervals = [(rise, fall - early) for rise, fall in zip(rises, falls)]
        lines.append(f"v{name:5s} {name}_s  0  {wave(vdd, intervals, invert=name.endswith('b'))}")
        lines.append(f"r{name:5s} {name}_s  {name}  100")
    return "\n".join(lines)


def strobe_sources(vdd):
    """st1 and st2 start where p1e and p2e start to fall; st is either of them."""
    pulses = {"st1": [(fall - EARLY, fall - EARLY + STROBE) for fall in P1_FALLS],
              "st2": [(fall - EARLY, fall - EARLY + STROBE) for fall in P2_FALLS]}
    pulses["st"] = sorted(pulses["st1"] + pulses["st2"])
    lines = []
    for name, intervals in pulses.items():
        lines.append(f"v{name:5s} {name}_s  0  {wave(vdd, intervals)}")
        lines.append(f"r{name:5s} {name}_s  {name}  100")
    return "\n".join(lines)


def input_points(sign, leg):
    """One input leg about 0.9 V: the first sample with its sign, then the second."""
    points = [(0.0, sign * FIRST), (P2_RISES[1], sign * FIRST), (P2_RISES[1] + RAMP, SECOND)]
    return " ".join(f"{time:.6g} {0.9 + leg * volts / 2:.6g}" for time, volts in points)


def input_sources():
    lines = []
    for tag, (ohms, _, _) in PAIRS.items():
        for side, leg in (("p", +1), ("n", -1)):
            lines += [f"vin{tag}{side}  in{tag}{side}_s  0  pwl({input_points(+1, leg)})",
                      f"rin{tag}{side}  in{tag}{side}_s  in{tag}{side}  {ohms:g}"]
            if tag != 12:
                lines.append(f"cin{tag}{side}  in{tag}{side}  0  40f")
    return "\n".join(lines)


def set_sign(session, sign):
    for tag in PAIRS:
        for side, leg in (("p", +1), ("n", -1)):
            session.command(f"alter @vin{tag}{side}[pwl] = [ {input_points(sign, leg)} ]")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def hold(node, target):
    """A helper conductance that pulls node to target in the operating point only."""
    name = "bh" + node.replace(".", "")
    return (f"{name}  {node}  0  i = (v({node}) - ({target}))"
            f" * (time > 0 ? {HOLD_TRAN:g} : {HOLD_OP:g})")


def helpers():
    """DC paths of the nodes that only capacitors hold while the odd stages amplify."""
    lines = [hold("x12.xamp.load_gate", "v(x12.xamp.load_reference) + 0.5 * (v(r12p) + v(r12n)) - v(vcm)")]
    for stage, preamp in ((1, "a"), (2, "b")):
        lines += [hold(f"x12.vg{stage}p", f"v(x12.xamp.out_{preamp}n)"),
                  hold(f"x12.vg{stage}n", f"v(x12.xamp.out_{preamp}p)")]
    for tag in (34, 56):
        vcmin = f"x{tag}.xamp.vcmin"
        for plate in ("vgodd", "vgeven"):
            for side in "pn":
                lines.append(hold(f"x{tag}.{plate}{side}", f"v({vcmin}) + 0.5 * (v(r{tag}{side}) - v(vcm))"))
        lines.append(hold(f"x{tag}.xamp.cmfb",
                          f"v(x{tag}.xamp.nbias) + 0.5 * (v(r{tag}p) + v(r{tag}n)) - v(vcm)"))
    lines += [hold("vg3p", "v(vg3_s)"), hold("vg3n", "v(vg3_s)"),
              hold("vg5p", "v(x34.xamp.vcmin)"), hold("vg5n", "v(x34.xamp.vcmin)")]

    # Both selects of a load comparator are open in p2.
    for comparator in ("xcmp3h", "xcmp3l", "xcmp5h", "xcmp5l", "xfhi", "xfmid", "xflo"):
        lines += [hold(f"{comparator}.inp", "v(vcm)"), hold(f"{comparator}.inn", "v(vcm)")]
    return "\n".join(lines)


def pairs():
    lines = []
    for tag, (_, (odd, even), _) in PAIRS.items():
        cell = "pair12" if tag == 12 else "pair_miller"
        bias = {12: "ibfa", 34: "ibm34", 56: "ibm56"}[tag]
        lines += [f"x{tag}  vdda 0 vddd 0 in{tag}p in{tag}n r{tag}p r{tag}n vrefp vrefn vcm t08 t10 {bias} vbncmp pd",
                  f"+     p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st dh{odd} dl{odd} dh{even} dl{even}  {cell}"]
    return "\n".join(lines)


def deck_text(corner):
    return f"""* shared-amplifier memory and capacitors at {corner.name}
{corner.includes()}.include "{ROOT}/design/pair12.spice"
.include "{ROOT}/design/pair_miller.spice"
.option klu noopiter reltol={RELTOL:g}

* ------------------------------------------------------------------------------
* Supplies, references and bias pins
* ------------------------------------------------------------------------------
vsupa   vdda   0  {corner.vdd}
vsupd   vddd   0  {corner.vdd}
{REFERENCE_SOURCES}
vgcm    vg3_s  0  0.9
iiref   vdda   iref  10u
vmon    mon_s  0  0.9
rmon    mon_s  mon   1k
vpd     pd_s   0  0
rpd     pd_s   pd    1k
{TRIM_SOURCES}

* ------------------------------------------------------------------------------
* Phases, strobes and inputs
* ------------------------------------------------------------------------------
{phase_sources(corner.vdd)}
{strobe_sources(corner.vdd)}
{input_sources()}

* ------------------------------------------------------------------------------
* Bias block and threshold ladder
* ------------------------------------------------------------------------------
xbias    vdda 0 pd trim3 trim2 trim1 trim0 iref mon ibfa ibm34 ibm56 vbncmp  bias
xladder  vrefp vrefn 0 t06 t07 t08 t09 t10 t11 t12  ref_ladder

* ------------------------------------------------------------------------------
* Stage pairs, each from its own input
* ------------------------------------------------------------------------------
{pairs()}

* ------------------------------------------------------------------------------
* Stage 3 as the load of stage 2, sampling in p1 with its comparators
* ------------------------------------------------------------------------------
xmdac3  vdda 0 r12p r12n vg3p vg3n vcm vcm vrefp vrefn vcm p1 p1b p2 p2b 0 vdda p2 p2b 0 vdda  mdac  {MILLER_SIZES}
xm3p    vg3p  p1e  vg3_s  0  {TOP_SWITCH}
xm3n    vg3n  p1e  vg3_s  0  {TOP_SWITCH}
cw3p    vg3p  0  5f
cw3n    vg3n  0  5f
xcmp3h  vdda 0 r12p r12n vcm vcm t10 t08 p1 0 st vbncmp pd c3hp c3hn  comparator
xcmp3l  vdda 0 r12p r12n vcm vcm t08 t10 p1 0 st vbncmp pd c3lp c3ln  comparator

* ------------------------------------------------------------------------------
* Stage 5 as the load of stage 4
* ------------------------------------------------------------------------------
xmdac5  vdda 0 r34p r34n vg5p vg5n vcm vcm vrefp vrefn vcm p1 p1b p2 p2b 0 vdda p2 p2b 0 vdda  mdac  {MILLER_SIZES}
xm5p    vg5p  p1e  x34.xamp.vcmin  0  {TOP_SWITCH}
xm5n    vg5n  p1e  x34.xamp.vcmin  0  {TOP_SWITCH}
cw5p    vg5p  0  5f
cw5n    vg5n  0  5f
xcmp5h  vdda 0 r34p r34n vcm vcm t10 t08 p1 0 st vbncmp pd c5hp c5hn  comparator
xcmp5l  vdda 0 r34p r34n vcm vcm t08 t10 p1 0 st vbncmp pd c5lp c5ln  comparator

* ------------------------------------------------------------------------------
* Flash as the load of stage 6, strobed at the end of p1
* ------------------------------------------------------------------------------
xfhi   vdda 0 r56p r56n r56p r56n t11 t07 p1 0 st1 vbncmp pd fhip fhin  comparator
xfmid  vdda 0 r56p r56n r56p r56n t09 t09 p1 0 st1 vbncmp pd fmip fmin  comparator
xflo   vdda 0 r56p r56n r56p r56n t07 t11 p1 0 st1 vbncmp pd flop flon  comparator

* ------------------------------------------------------------------------------
* Phase wire loads
* ------------------------------------------------------------------------------
cw1  p1    0  60f
cw2  p1b   0  60f
cw3  p2    0  60f
cw4  p2b   0  60f
cw5  p1e   0  30f
cw6  p1eb  0  30f
cw7  p2e   0  30f
cw8  p2eb  0  30f

* ------------------------------------------------------------------------------
* DC paths of the switched-capacitor nodes
* ------------------------------------------------------------------------------
{helpers()}
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
SAVED = ["vrefp", "vrefn", *(f"r{tag}{side}" for tag in PAIRS for side in "pn"),
         *(f"d{kind}{stage}" for _, stages, _ in PAIRS.values() for stage in stages for kind in "hl")]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def digit(time, wave_high, wave_low, when, vdd):
    bits = measure.logic(measure.at(time, wave_high, when), vdd) + measure.logic(measure.at(time, wave_low, when), vdd)
    if None in bits:
        raise SimulationError(f"a decision latch is at an unknown level at {when * 1e9:.1f} ns")
    return sum(bits)


def transient(session, corner, sign, step, max_step):
    """One run: the pair outputs at the end of the p1 before and of the measured p2, and the digits."""
    set_sign(session, sign)
    session.command("save " + " ".join(SAVED))
    session.command(f"tran {step:g} {STOP:g}" + (f" 0 {max_step:g}" if max_step else ""))
    time = session.vector("time")
    p1_middle = P1_FALLS[1] - HIGH / 2
    p2_middle = P2_FALLS[2] - HIGH / 2
    result = {"vref": float(session.vector("vrefp")[0] - session.vector("vrefn")[0]), "points": time.size}
    for tag, (_, (odd, even), _) in PAIRS.items():
        residue = session.vector(f"r{tag}p") - session.vector(f"r{tag}n")
        result[tag] = {
            "previous":   float(measure.at(time, residue, PREVIOUS)[0]),
            "residue":    float(measure.at(time, residue, MEASURED)[0]),
            "even_digit": digit(time, session.vector(f"dh{even}"), session.vector(f"dl{even}"), p1_middle, corner.vdd),
            "odd_digit":  digit(time, session.vector(f"dh{odd}"), session.vector(f"dl{odd}"), p2_middle, corner.vdd),
        }
    return result


def memory(plus, minus):
    """Change of the residue over the change of the previous output, from the two runs."""
    if plus["odd_digit"] != minus["odd_digit"]:
        raise measure.MeasureError(f"the odd stage took digits {plus['odd_digit']} and {minus['odd_digit']} "
                                   "for the same sample")
    swing = plus["previous"] - minus["previous"]
    if not abs(swing) >= LEAST_SWING:
        raise measure.MeasureError(f"the previous outputs differ by {swing:.3f} V, less than {LEAST_SWING:g} V")
    value = (plus["residue"] - minus["residue"]) / swing
    if not math.isfinite(value):
        raise measure.MeasureError("the memory is not a finite number")
    return value


def run(corner, reltol=RELTOL, step=STEP, max_step=MAX_STEP):
    """Every figure of this module at the corner, by name."""
    session = SteadySession()

    # trim on the bias block alone
    bias = corner.folder / "model_memory_trim.sp"
    bias.write_text(bias_deck(corner))
    session.load(bias)
    code, _ = trim_part(session, BIAS_SUPPLIES, TRIMS, "vmon", print_table=False)
    figures = {"trim_code": code}
    spent = {"trim": cpu_seconds()}

    # One deck serves both runs, because reading it takes most of the CPU time.
    deck = corner.folder / "model_memory.sp"
    deck.write_text(deck_text(corner))
    session.load(deck)
    spent["reading"] = cpu_seconds() - spent["trim"]
    if reltol != RELTOL:
        session.command(f"option reltol={reltol:g}")
    run_corner(session, corner, SUPPLIES, TRIMS, code)
    figures.update({name: session.value(path) * 1e12 for name, path in capacitor_paths().items()})
    runs = {sign: transient(session, corner, sign, step, max_step) for sign in (+1, -1)}
    figures["vref_v"] = runs[+1]["vref"]
    spent["runs"] = cpu_seconds() - spent["trim"] - spent["reading"]
    print(f"time points {runs[+1]['points']} and {runs[-1]['points']}; cpu s: "
          + ", ".join(f"{name} {value:.1f}" for name, value in spent.items()), flush=True)

    for tag in PAIRS:
        plus, minus = runs[+1][tag], runs[-1][tag]
        for name in ("previous", "residue"):
            figures[f"pair{tag}_{name}_plus_v"] = plus[name]
            figures[f"pair{tag}_{name}_minus_v"] = minus[name]
        try:
            figures[f"pair{tag}_memory"] = memory(plus, minus)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"pair {tag}: {error}") from None
    figures["cpu_s"] = cpu_seconds()
    return figures


# ------------------------------------------------------------------------------
# Module
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitors, vref and shared-amplifier memory at the corner")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="ngspice reltol of the transients")
    parser.add_argument("--step", type=float, default=STEP, help="tran TSTEP in seconds")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="tran TMAX in seconds, 0 for none")
    args = parser.parse_args(argv)

    corner = Corner.from_environment()
    try:
        figures = run(corner, args.reltol, args.step, args.max_step)
    except (SimulationError, trim.TrimError, measure.MeasureError) as error:
        fail(str(error))

    paths = capacitor_paths()
    for name, value in figures.items():
        unit = "pF, " + paths[name] if name in paths else ("V" if name.endswith("_v") else "s" if name == "cpu_s" else "")
        figure(name, value, unit)


if __name__ == "__main__":
    main()
