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
MDAC_SIZES = "wc=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8"
TOP_SWITCH = "sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58"

# Converter inputs of the samples, one a period. After one in-range sample, +0.9 V then -0.9 V
# as in the converter record, and the mirror after a sample at zero, so that each direction
# starts from a stage 4 that the stage-3 residue before it drove to its own end. The chain run
# adds two periods, in which stages 4 to 6 and the flash finish the last sample.
SAMPLES    = [0.3, 0.9, -0.9, 0.0, -0.9, 0.9]
CHAINED    = SAMPLES + [0.0, 0.0]
JUDGED     = {"fall": 2, "rise": 5}          # sample index, stage 3 going to the named end
OVERRANGE  = [1, 2, 4, 5]                    # samples beyond full scale

SUPPLIES = ["vsupa", "vsupd"]
TRIMS    = ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]
DIGITS   = [f"d{kind}{stage}" for stage in range(3, 7) for kind in "hl"]
FLASH    = ["fhi", "fmid", "flo"]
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


def stop_time(chain):
    """End of the last stage-3 amplify phase, or just past the flash strobe of that sample."""
    last = len(SAMPLES) - 1
    return (last + 2) * PERIOD + CLOCK_UP + PERIOD / 2 + 25e-9 if chain else (last + 1) * PERIOD + CLOCK_UP + 10e-9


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
def helpers(chain):
    """DC paths for the nodes that only capacitors hold, strong in the operating point alone.

    Each top plate is held at the virtual-ground level plus half its own side's output swing,
    so the amplifier has negative feedback in the operating point and sits in its linear range.
    """
    pairs = ("x34", "x56") if chain else ("x34",)
    plates = []
    for pair in pairs:
        output = f"r{pair[1:]}"
        plates += [(f"{pair}.{plate}{side}", f"{pair}.xamp.vcmin", f"{output}{side}")
                   for plate in ("vgodd", "vgeven") for side in "pn"]
    if not chain:
        plates += [("vg5p", "x34.xamp.vcmin", None), ("vg5n", "x34.xamp.vcmin", None)]
    lines = []
    for node, level, output in plates:
        target = f"v({level})" + (f" + 0.5 * (v({output}) - v(vcm))" if output else "")
        lines.append(f"bh{node.replace('.', '')}  {node}  0  i = (v({node}) - ({target}))"
                     f" * (time > 0 ? {HOLD_TRAN:g} : {HOLD_OP:g})")

    # The CMFB node is held where it puts the output common mode at vcm.
    for pair in pairs:
        amp, output = f"{pair}.xamp", f"r{pair[1:]}"
        lines.append(f"bh{pair}cmfb  {amp}.cmfb  0  i = (v({amp}.cmfb) - v({amp}.nbias)"
                     f" - 0.5 * (v({output}p) + v({output}n)) + v(vcm)) * (time > 0 ? {HOLD_TRAN:g} : {HOLD_OP:g})")
    return "\n".join(lines)


def stages(chain):
    """Pair 3-4 loaded by stage 5 and its comparators, or with chain the real pair 5-6 and the flash."""
    pair34 = """* ------------------------------------------------------------------------------
* Stages 3 and 4 around their shared amplifier
* ------------------------------------------------------------------------------
x34  vdda 0 vddd 0 inp inn r34p r34n vrefp vrefn vcm t08 t10 ibm34 vbncmp pd
+    p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st dh3 dl3 dh4 dl4  pair_miller
"""
    if chain:
        return pair34 + """
* ------------------------------------------------------------------------------
* Stages 5 and 6 and the flash, as in the converter core
* ------------------------------------------------------------------------------
x56  vdda 0 vddd 0 r34p r34n r56p r56n vrefp vrefn vcm t08 t10 ibm56 vbncmp pd
+    p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 st dh5 dl5 dh6 dl6  pair_miller
xfhi   vdda 0 r56p r56n r56p r56n t11 t07 p1 0 st1 vbncmp pd fhip fhin  comparator
xfmid  vdda 0 r56p r56n r56p r56n t09 t09 p1 0 st1 vbncmp pd fmip fmin  comparator
xflo   vdda 0 r56p r56n r56p r56n t07 t11 p1 0 st1 vbncmp pd flop flon  comparator
xfl1   vddd 0 fhip fhin flop flon st1 0 pd fhi flo fsp1 fspb1 fsz1 fszb1 fsn1 fsnb1  decision
xfl2   vddd 0 fmip fmin 0 0 st1 0 pd fmid fnc fsp2 fspb2 fsz2 fszb2 fsn2 fsnb2  decision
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


def deck_text(corner, chain=False):
    vdd = corner.vdd
    points = input_points(CHAINED if chain else SAMPLES)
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

{stages(chain)}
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
{helpers(chain)}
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


def amplify(data, vdd, sample, stage_number):
    """Sampled input, digit, ideal residue and residue at the end of an odd stage's amplify phase.

    Stage 3 samples the sample in p1 of its own period, stage 5 one period later.
    """
    time = data["time"]
    period = sample + (stage_number - 3) // 2
    p1e_fall = first_after(edges(time, data["p1e"], vdd, False), period * PERIOD + CLOCK_UP)
    p2e_fall = first_after(edges(time, data["p2e"], vdd, False), p1e_fall)
    source = ("inp", "inn") if stage_number == 3 else ("r34p", "r34n")
    residue = ("r34p", "r34n") if stage_number == 3 else ("r56p", "r56n")
    sampled = float(measure.at(time, data[source[0]] - data[source[1]], p1e_fall)[0])
    applied = digit(data, stage_number, (p1e_fall + p2e_fall) / 2, vdd)
    ideal = 2 * sampled - (applied - 1) * VREF
    end = float(measure.at(time, data[residue[0]] - data[residue[1]], p2e_fall - 0.2e-9)[0])
    return sampled, applied, ideal, end


def reach(ideal, end):
    """How far the residue lies beyond full scale on the ideal's side; negative where it falls short."""
    return end * np.sign(ideal) - FULL


def chain_code(data, vdd, sample):
    """Output code of a sample from the digits of stages 3 to 6 and the flash, stages 1 and 2 ideal."""
    time = data["time"]
    volts = CHAINED[sample]
    first = stage(volts)
    second = stage(first[1])
    start = sample * PERIOD + CLOCK_UP
    p1e_fall = edges(time, data["p1e"], vdd, False)
    p2e_fall = edges(time, data["p2e"], vdd, False)
    digits = [first[0], second[0]]
    # stage 3 in p2 of the sample's period, stage 4 in the next p1, and so on
    when = first_after(p1e_fall, start)
    for stage_number in (3, 4, 5, 6):
        amplify_end = first_after(p2e_fall if stage_number % 2 else p1e_fall, when)
        digits.append(digit(data, stage_number, (when + amplify_end) / 2, vdd))
        when = amplify_end
    # the flash is strobed at the end of stage 6's amplify phase and holds through p2
    flash_read = when + 20e-9
    bits = [measure.logic(measure.at(time, data[name], flash_read), vdd)[0] for name in FLASH]
    if None in bits:
        raise SimulationError(f"a flash bit is unknown at {flash_read * 1e9:.1f} ns")
    code = 126 + sum(2 ** (6 - k) * (d - 1) for k, d in enumerate(digits)) + sum(bits)
    return int(np.clip(code, 0, 255)), digits, sum(bits)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
SAVED = ["time", "inp", "inn", "r34p", "r34n", "p1e", "p2e", "dh3", "dl3", "dh4", "dl4", *INNER,
         "x34.vgoddp", "x34.vgoddn", "x34.vgevenp", "x34.vgevenn"]
SAVED_CHAIN = ["r56p", "r56n", "dh5", "dl5", "dh6", "dl6", *FLASH]


def run(session, corner, code, step, chain):
    run_corner(session, corner, SUPPLIES, TRIMS, code)
    saved = SAVED + (SAVED_CHAIN if chain else [])
    session.command("save " + " ".join(name for name in saved if name != "time"))
    session.command(f"tran {step:.6g} {stop_time(chain):.6g}")
    return {name: session.vector(name) for name in saved}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="over-range recovery bench, run by the sign-off tool")
    parser.add_argument("--step", type=float, default=0.5e-9, help="tran TSTEP in seconds")
    parser.add_argument("--reltol", type=float, help="ngspice reltol of the transient")
    parser.add_argument("--chain", action="store_true", help="hold pair 5-6 and the flash, and print their codes")
    parser.add_argument("--keep", help="write the saved waveforms to this .npz file")
    args = parser.parse_args(argv)

    corner = Corner.from_environment()
    deck = corner.folder / "overrange.sp"
    deck.write_text(deck_text(corner, args.chain))
    bias = corner.folder / "overrange_trim.sp"
    bias.write_text(bias_deck(corner))
    session = SteadySession()
    stages_judged = (3, 5) if args.chain else (3,)
    try:
        # The trim reads mon on the bias block alone, as the startup bench does. Sixteen operating
        # points of the whole deck with its comparators take many minutes and some stall.
        session.load(bias)
        code, _ = trim_part(session, BIAS_SUPPLIES, TRIMS, "vmon")
        print(f"trim cpu {cpu_seconds():.1f} s", flush=True)
        session.load(deck)
        if args.reltol:
            session.command(f"option reltol={args.reltol:g}")
        data = run(session, corner, code, args.step, args.chain)
        if args.keep:
            np.savez(args.keep, **{name.replace("#", "_"): value for name, value in data.items()})
        vdd = corner.vdd
        judged = {(name, stage_number): amplify(data, vdd, sample, stage_number)
                  for name, sample in JUDGED.items() for stage_number in stages_judged}
        chain = {sample: chain_code(data, vdd, sample) for sample in OVERRANGE} if args.chain else {}
    except (SimulationError, trim.TrimError, measure.MeasureError) as error:
        fail(str(error))

    figure("trim_code", code)
    for (name, stage_number), (sampled, applied, ideal, end) in judged.items():
        print(f"stage {stage_number} {name}: input {sampled:+.3f} V, digit {applied}, ideal {ideal:+.3f} V, "
              f"end of phase {end:+.3f} V")
    for stage_number in stages_judged:
        reached = {name: reach(*judged[(name, stage_number)][2:]) for name in JUDGED}
        suffix = "" if stage_number == 3 else "_stage5"
        for name, value in reached.items():
            figure(f"recovery_reach_{name}{suffix}_mv", value * 1e3, "mV")
        figure(f"recovery_reach{suffix}_mv", min(reached.values()) * 1e3, "mV")
    if chain:
        for sample, (value, digits, flash) in chain.items():
            print(f"sample {CHAINED[sample]:+.1f} V: digits {' '.join(map(str, digits))}, flash {flash}, code {value}")
        figure("chain_low_code", max(value for sample, (value, _, _) in chain.items() if CHAINED[sample] < 0))
        figure("chain_high_code", min(value for sample, (value, _, _) in chain.items() if CHAINED[sample] > 0))
    figure("cpu_s", cpu_seconds(), "s")


if __name__ == "__main__":
    main()
