# ==============================================================================
# overrange.py : recovery of the Miller amplifiers from saturation
# ==============================================================================
"""Stages 3 to 6 and the flash after samples beyond full scale, on the trimmed bias block."""

import argparse
import resource

import numpy as np

from model import measure, trim
from model.bench import REFERENCE_SOURCES, ROOT, TRIM_SOURCES, Corner, fail, figure, run_corner, trim_part
from model.spice import SimulationError
from tb.stability import SteadySession
from tb.startup import SUPPLIES as BIAS_SUPPLIES, deck_text as bias_deck

# ------------------------------------------------------------------------------
# Timing and levels
# ------------------------------------------------------------------------------
PERIOD     = 200e-9
EDGE       = 1e-9
CLOCK_UP   = PERIOD / 4        # clk rises here in each period, as in the converter bench
VREF       = 0.8
FULL       = 0.8               # V differential, residue at either end of full scale
SOURCE_OHM = 200.0             # front amplifier output in each leg, and its wire
SLEW       = 20e-9             # the stage-2 residue moves to its next level over this time
LAG        = 5e-9              # and starts once the phases have swapped
HOLD_OP    = 1e-4              # S, helper conductance on the top plates in the operating point
HOLD_TRAN  = 1e-11             # S, the same helper once the transient runs
MDAC_SIZES = "wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8"
TOP_SWITCH = "sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58"

# Converter inputs of the samples, one a period. After one in-range sample, +0.9 V then -0.9 V
# as in the converter record, and the mirror after a sample at zero, so that each direction
# starts from a stage 4 that the stage-3 residue before it drove to its own end.
SAMPLES    = [0.3, 0.9, -0.9, 0.0, -0.9, 0.9]
JUDGED     = {"fall": 2, "rise": 5}          # sample index, stage 3 going to the named end

SUPPLIES = ["vsupa", "vsupd"]
TRIMS    = ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]
AMP      = "x34.xamp"
INNER    = [f"{AMP}.{node}" for node in ("xp", "xn", "gp", "gn", "tail", "cmfb", "vcmin", "zp", "zn")]


# ------------------------------------------------------------------------------
# Ideal stages
# ------------------------------------------------------------------------------
def stage(volts):
    """Digit and ideal residue of a 1.5-bit stage with exact thresholds."""
    digit = 2 if volts > VREF / 4 else (0 if volts < -VREF / 4 else 1)
    return digit, 2 * volts - (digit - 1) * VREF


def front_residues(volts):
    """Stage-1 and stage-2 residues of a converter input."""
    _, first = stage(volts)
    _, second = stage(first)
    return first, second


def stop_time():
    """Just past the end of the last stage-3 amplify phase."""
    return len(SAMPLES) * PERIOD + CLOCK_UP + 10e-9


def input_points(samples):
    """Differential stage-3 input: the stage-2 residue in p1, the next stage-1 residue in p2."""
    points = [(0.0, front_residues(samples[0])[1])]
    for k, volts in enumerate(samples):
        second = front_residues(volts)[1]
        following = front_residues(samples[min(k + 1, len(samples) - 1)])[0]
        p1_start = k * PERIOD + CLOCK_UP + LAG
        p2_start = p1_start + PERIOD / 2
        points += [(p1_start, points[-1][1]), (p1_start + SLEW, second),
                   (p2_start, second), (p2_start + SLEW, following)]
    return points


def pwl(points, scale):
    return "pwl(" + " ".join(f"{time:.9g} {0.9 + value * scale:.6g}" for time, value in points) + ")"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def helpers():
    """DC paths for the nodes that only capacitors hold, strong in the operating point alone.

    Each top plate is held at the virtual-ground level plus half its own side's output swing,
    so the amplifier has negative feedback in the operating point and sits in its linear range.
    """
    plates = [(f"x34.{plate}{side}", "x34.xamp.vcmin", f"r34{side}") for plate in ("vgodd", "vgeven") for side in "pn"]
    plates += [("vg5p", "x34.xamp.vcmin", None), ("vg5n", "x34.xamp.vcmin", None)]
    lines = []
    for node, level, output in plates:
        target = f"v({level})" + (f" + 0.5 * (v({output}) - v(vcm))" if output else "")
        lines.append(f"bh{node.replace('.', '')}  {node}  0  i = (v({node}) - ({target}))"
                     f" * (time > 0 ? {HOLD_TRAN:g} : {HOLD_OP:g})")

    # The CMFB node is held where it puts the output common mode at vcm.
    lines.append(f"bhx34cmfb  {AMP}.cmfb  0  i = (v({AMP}.cmfb) - v({AMP}.nbias)"
                 f" - 0.5 * (v(r34p) + v(r34n)) + v(vcm)) * (time > 0 ? {HOLD_TRAN:g} : {HOLD_OP:g})")
    return "\n".join(lines)


def stages():
    """Pair 3-4 loaded by stage 5 and its comparators."""
    pair34 = """* ------------------------------------------------------------------------------
* Stages 3 and 4 around their shared amplifier
* ------------------------------------------------------------------------------
x34  vdda 0 vddd 0 inp inn r34p r34n vrefp vrefn vcm t08 t10 ibm34 vbncmp pd
+    p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st dh3 dl3 dh4 dl4  pair_miller
"""
    return pair34 + f"""
* ------------------------------------------------------------------------------
* Stage 5 as the load of stage 4, sampling in p1 with its comparators
* ------------------------------------------------------------------------------
* Its top plates are reset to the level the pair-5-6 amplifier would hold, and its DAC
* stays at midscale, so it loads stage 4 as the real stage does in p1.
xmdac5  vdda 0 r34p r34n vg5p vg5n vcm vcm vrefp vrefn vcm p1 p1b p2 p2b 0 vdda p2 p2b 0 vdda  mdac  {MDAC_SIZES}
xm5p    vg5p  p1e  x34.xamp.vcmin  0  {TOP_SWITCH}
xm5n    vg5n  p1e  x34.xamp.vcmin  0  {TOP_SWITCH}
cw5p    vg5p  0  5f
cw5n    vg5n  0  5f
xcmp5h  vdda 0 r34p r34n vcm vcm t10 t08 p1 0 st vbncmp pd c5hp c5hn  comparator
xcmp5l  vdda 0 r34p r34n vcm vcm t08 t10 p1 0 st vbncmp pd c5lp c5ln  comparator
"""


def deck_text(corner):
    vdd = corner.vdd
    points = input_points(SAMPLES)
    return f"""* over-range recovery of stages 3 to 6 at {corner.name}
{corner.includes()}.include "{ROOT}/design/pair_miller.spice"
.option klu
* Plain Newton iterations from the initial guess wander off with the comparators in the deck,
* so every operating point starts with gmin stepping.
.option noopiter

* ------------------------------------------------------------------------------
* Supplies, references and bias pins
* ------------------------------------------------------------------------------
vsupa   vdda_s  0  {vdd}
rsupa   vdda_s  vdda  0.2
vsupd   vddd_s  0  {vdd}
rsupd   vddd_s  vddd  0.2
{REFERENCE_SOURCES}
iiref   vdda    iref  10u
vmon    mon_s   0  0.9
rmon    mon_s   mon   1k
vpd     pd_s    0  0
rpd     pd_s    pd    1k
{TRIM_SOURCES}

* ------------------------------------------------------------------------------
* Clock and the stage-2 residue, each through its source impedance
* ------------------------------------------------------------------------------
vclk    clk_s   0  pulse(0 {vdd} {CLOCK_UP:.6g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
rclk    clk_s   clk  50
vinp    inp_s   0  {pwl(points, 0.5)}
vinn    inn_s   0  {pwl(points, -0.5)}
rinp    inp_s   inp  {SOURCE_OHM:g}
rinn    inn_s   inn  {SOURCE_OHM:g}
cinp    inp     0  40f
cinn    inn     0  40f

* ------------------------------------------------------------------------------
* Clocks, bias and thresholds
* ------------------------------------------------------------------------------
xclk     vddd 0 clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st  clockgen
xbias    vdda 0 pd trim3 trim2 trim1 trim0 iref mon ibfa ibm34 ibm56 vbncmp  bias
xladder  vrefp vrefn 0 t06 t07 t08 t09 t10 t11 t12  ref_ladder
xdfa     ibfa  ibfa  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=10  l=1  nf=2  ad=1.45  as=2.9  pd=10.58  ps=21.16

{stages()}
cw1  p1    0  60f
cw2  p1b   0  60f
cw3  p2    0  60f
cw4  p2b   0  60f
cw5  p1e   0  30f
cw6  p1eb  0  30f
cw7  p2e   0  30f
cw8  p2eb  0  30f

* ------------------------------------------------------------------------------
* DC paths of the top plates
* ------------------------------------------------------------------------------
{helpers()}
.end
"""


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def edges(time, wave, vdd, rising):
    return measure.crossings(time, wave, vdd / 2, rising)


def first_after(times, start):
    later = times[times > start]
    if later.size == 0:
        raise SimulationError(f"no clock edge after {start * 1e9:.1f} ns")
    return float(later[0])


def digit(data, stage_number, when, vdd):
    bits = [measure.logic(measure.at(data["time"], data[f"d{kind}{stage_number}"], when), vdd)[0] for kind in "hl"]
    if None in bits:
        raise SimulationError(f"the stage-{stage_number} digit is unknown at {when * 1e9:.1f} ns")
    return sum(bits)


def amplify(data, vdd, sample):
    """Sampled input, digit, ideal residue and residue at the end of stage 3's amplify phase."""
    time = data["time"]
    p1e_fall = first_after(edges(time, data["p1e"], vdd, False), sample * PERIOD + CLOCK_UP)
    p2e_fall = first_after(edges(time, data["p2e"], vdd, False), p1e_fall)
    sampled = float(measure.at(time, data["inp"] - data["inn"], p1e_fall)[0])
    applied = digit(data, 3, (p1e_fall + p2e_fall) / 2, vdd)
    ideal = 2 * sampled - (applied - 1) * VREF
    end = float(measure.at(time, data["r34p"] - data["r34n"], p2e_fall - 0.2e-9)[0])
    return sampled, applied, ideal, end


def reach(ideal, end):
    """How far the residue lies beyond full scale on the ideal's side; negative where it falls short."""
    return end * np.sign(ideal) - FULL


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
SAVED = ["time", "inp", "inn", "r34p", "r34n", "p1e", "p2e", "dh3", "dl3", "dh4", "dl4", *INNER,
         "x34.vgoddp", "x34.vgoddn", "x34.vgevenp", "x34.vgevenn"]


def run(session, corner, code, step):
    run_corner(session, corner, SUPPLIES, TRIMS, code)
    session.command("save " + " ".join(name for name in SAVED if name != "time"))
    session.command(f"tran {step:.6g} {stop_time():.6g}")
    return {name: session.vector(name) for name in SAVED}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="over-range recovery bench, run by the sign-off tool")
    parser.add_argument("--step", type=float, default=0.5e-9, help="tran TSTEP in seconds")
    parser.add_argument("--reltol", type=float, help="ngspice reltol of the transient")
    parser.add_argument("--keep", help="write the saved waveforms to this .npz file")
    args = parser.parse_args(argv)

    corner = Corner.from_environment()
    deck = corner.folder / "overrange.sp"
    deck.write_text(deck_text(corner))
    bias = corner.folder / "overrange_trim.sp"
    bias.write_text(bias_deck(corner))
    session = SteadySession()
    try:
        # The trim reads mon on the bias block alone, as the startup bench does. Sixteen operating
        # points of the whole deck with its comparators take many minutes and some stall.
        session.load(bias)
        code, _ = trim_part(session, BIAS_SUPPLIES, TRIMS, "vmon")
        print(f"trim cpu {cpu_seconds():.1f} s", flush=True)
        session.load(deck)
        if args.reltol:
            session.command(f"option reltol={args.reltol:g}")
        data = run(session, corner, code, args.step)
        if args.keep:
            np.savez(args.keep, **{name.replace("#", "_"): value for name, value in data.items()})
        vdd = corner.vdd
        judged = {name: amplify(data, vdd, sample) for name, sample in JUDGED.items()}
    except (SimulationError, trim.TrimError, measure.MeasureError) as error:
        fail(str(error))

    figure("trim_code", code)
    for name, (sampled, applied, ideal, end) in judged.items():
        print(f"stage 3 {name}: input {sampled:+.3f} V, digit {applied}, ideal {ideal:+.3f} V, "
              f"end of phase {end:+.3f} V")
    reached = {name: reach(*judged[name][2:]) for name in JUDGED}
    for name, value in reached.items():
        figure(f"recovery_reach_{name}_mv", value * 1e3, "mV")
    figure("recovery_reach_mv", min(reached.values()) * 1e3, "mV")
    figure("cpu_s", cpu_seconds(), "s")


if __name__ == "__main__":
    main()
