# ==============================================================================
# settling.py : stage-1 residue settling after a full-scale step
# ==============================================================================
"""Settling of the front amplifier from the opposite extreme, on the trimmed bias block."""

import resource

import numpy as np

from model import devices, trim
from model.bench import REFERENCE_SOURCES, TRIM_SOURCES, Corner, fail, figure, run_corner, trim_part
from model.spice import SimulationError
from tb.stability import SteadySession

# ------------------------------------------------------------------------------
# Timing and levels
# ------------------------------------------------------------------------------
PERIOD     = 200e-9
EDGE       = 1e-9
P1_RISE    = 1e-9      # start of the rising edge of p1 in each period
P2_RISE    = 101e-9
HIGH       = 97e-9     # flat top of p1 and p2
EARLY      = 1e-9      # p1e and p2e fall this much before p1 and p2
STROBE     = 10e-9     # st1 and st2 from the fall of p1e and p2e
INPUT_FROM = 101e-9    # input ramps from the start of one p2 into the next p1 at about the
INPUT_TO   = 31e-9     # slope of a full-scale input at Nyquist, and then holds until sampling
VREF       = 0.8
FULL       = 0.8       # V differential, input and residue extremes
BAND       = 1.6e-3    # 0.1% of the 1.6 V full scale
BUDGET_UA  = 450.0
STEPS      = {"rise": 2, "fall": 1}   # periods whose stage-1 residue is judged
PERIODS    = 3
STOP       = PERIODS * PERIOD
HOLD_OP    = 1e-4      # S, helper conductance in the operating point
HOLD_TRAN  = 1e-11     # S, the same helper once the transient runs

SUPPLIES = ["vamp", "vsupa", "vsupd"]
TRIMS    = ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]
PHASES   = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")

SATURATION_MARGIN = 0.05   # V, least vds - vdsat of a device that carries the signal or its bias

# ------------------------------------------------------------------------------
# Devices that must stay saturated
# ------------------------------------------------------------------------------
# Devices are found by type and nets (drain, gate, source, body), since an extracted netlist
# renumbers its instances. The selection and auto-zero switches carry no DC current and are left out.
PMOS = "sky130_fd_pr__pfet_01v8_lvt"
NMOS = "sky130_fd_pr__nfet_01v8_lvt"
INPUTS = {"a": ("vgap", "vgan"), "b": ("vgbp", "vgbn")}


def preamp_devices(x):
    inp, inn = INPUTS[x]
    return [
        (f"{x} tail",         PMOS, f"tail_{x}",    "ib",         "vdda",         "vdda"),
        (f"{x} input 1",      PMOS, f"fold_{x}1",   inp,          f"source_{x}1", f"tail_{x}"),
        (f"{x} input 2",      PMOS, f"fold_{x}2",   inn,          f"source_{x}2", f"tail_{x}"),
        (f"{x} fold sink 1",  NMOS, f"fold_{x}1",   f"control_{x}", "vssa",       "vssa"),
        (f"{x} fold sink 2",  NMOS, f"fold_{x}2",   f"control_{x}", "vssa",       "vssa"),
        (f"{x} cascode n1",   NMOS, f"out_{x}n",    "cascode_n",  f"fold_{x}1",   "vssa"),
        (f"{x} cascode n2",   NMOS, f"out_{x}p",    "cascode_n",  f"fold_{x}2",   "vssa"),
        (f"{x} cascode p1",   PMOS, f"out_{x}n",    "replica",    f"load_{x}1",   f"load_{x}1"),
        (f"{x} cascode p2",   PMOS, f"out_{x}p",    "replica",    f"load_{x}2",   f"load_{x}2"),
        (f"{x} load 1",       PMOS, f"load_{x}1",   "ib",         "vdda",         "vdda"),
        (f"{x} load 2",       PMOS, f"load_{x}2",   "ib",         "vdda",         "vdda"),
        (f"{x} cm source 1",  PMOS, f"common_{x}1", "ib",         "vdda",         "vdda"),
        (f"{x} cm source 2",  PMOS, f"common_{x}2", "ib",         "vdda",         "vdda"),
    ]


OUTPUT_DEVICES = [
    ("output p",      NMOS, "outp", "gate_p",    "vssa", "vssa"),
    ("output n",      NMOS, "outn", "gate_n",    "vssa", "vssa"),
    ("output load p", PMOS, "outp", "load_gate", "vdda", "vdda"),
    ("output load n", PMOS, "outn", "load_gate", "vdda", "vdda"),
]


# ------------------------------------------------------------------------------
# Sources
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


def strobe_sources(vdd):
    """st1 and st2 start where p1e and p2e start to fall; st is either of them."""
    falls = {"st1": P1_RISE + EDGE + HIGH - EARLY, "st2": P2_RISE + EDGE + HIGH - EARLY}
    pulses = {name: [(k * PERIOD + fall, k * PERIOD + fall + STROBE) for k in range(PERIODS)]
              for name, fall in falls.items()}
    pulses["st"] = sorted(pulses["st1"] + pulses["st2"])
    lines = []
    for name, intervals in pulses.items():
        lines.append(f"v{name:5s} {name}_s  0  {wave(vdd, intervals)}")
        lines.append(f"r{name:5s} {name}_s  {name}  100")
    return "\n".join(lines)


def input_wave(sign):
    """+0.8 V sampled in even periods and -0.8 V in odd ones, each leg ramping at about 6 V/us."""
    level = lambda k: 0.9 + sign * (FULL / 2 if k % 2 == 0 else -FULL / 2)
    points = [(0.0, level(0))]
    for k in range(PERIODS - 1):
        points += [(k * PERIOD + INPUT_FROM, level(k)), ((k + 1) * PERIOD + INPUT_TO, level(k + 1))]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck_text(corner):
    vdd = corner.vdd
    trims = TRIM_SOURCES
    return f"""* settling of the stage-1 residue at {corner.name}
{corner.includes()}
* Cold operating points of the whole deck need more Newton steps than the default 100.
.option itl1=400

* ------------------------------------------------------------------------------
* Supplies, references and bias pins
* ------------------------------------------------------------------------------
vamp    vdda_amp  0  {vdd}
vsupa   vdda      0  {vdd}
vsupd   vddd      0  {vdd}
{REFERENCE_SOURCES}
vgcm    vg3_s     0  0.9
iiref   vdda      iref  10u
vmon    mon_s     0  0.9
rmon    mon_s     mon    1k
vpd     pd_s      0  0
rpd     pd_s      pd     1k
{trims}

* ------------------------------------------------------------------------------
* Phases, strobes and input
* ------------------------------------------------------------------------------
{phase_sources(vdd)}
{strobe_sources(vdd)}
vinp  inp_s  0  {input_wave(+1)}
vinn  inn_s  0  {input_wave(-1)}
rinp  inp_s  inp  50
rinn  inn_s  inn  50

* ------------------------------------------------------------------------------
* Bias block and threshold ladder
* ------------------------------------------------------------------------------
xbias    vdda 0 pd trim3 trim2 trim1 trim0 iref mon ibfa ibm34 ibm56 vbncmp  bias
xladder  vrefp vrefn 0 t06 t07 t08 t09 t10 t11 t12  ref_ladder

* the Miller amplifiers' reference diodes
xd34  ibm34  ibm34  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=10  l=1  nf=2  ad=1.45  as=2.9  pd=10.58  ps=21.16
xd56  ibm56  ibm56  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=10  l=1  nf=2  ad=1.45  as=2.9  pd=10.58  ps=21.16

* ------------------------------------------------------------------------------
* Stages 1 and 2 with the front amplifier, as in the stage pair
* ------------------------------------------------------------------------------
* The amplifier has a supply of its own, so that its current can be read.
xmdac1  vdda 0 inp  inn  vg1p vg1n outp outn vrefp vrefn vcm p1 p1b p2 p2b
+       sp1 spb1 sz1 szb1 sn1 snb1  mdac  wcs=15.7  wcf=15.7
xmdac2  vdda 0 outp outn vg2p vg2n outp outn vrefp vrefn vcm p2 p2b p1 p1b
+       sp2 spb2 sz2 szb2 sn2 snb2  mdac  wcs=15.7  wcf=15.7
xamp    vdda_amp 0 vg1p vg1n vg2p vg2n outp outn vcm ibfa pd p1 p1b p1e p1eb p2 p2b p2e p2eb  front_amp
xcmphi  vdda 0 inp inn outp outn t10 t08 p1 p2 st vbncmp pd hip hin  comparator
xcmplo  vdda 0 inp inn outp outn t08 t10 p1 p2 st vbncmp pd lop lon  comparator
xdec1   vddd 0 hip hin lop lon st1 p2 pd dh1 dl1 sp1 spb1 sz1 szb1 sn1 snb1  decision
xdec2   vddd 0 hip hin lop lon st2 p1 pd dh2 dl2 sp2 spb2 sz2 szb2 sn2 snb2  decision
cw1  vg1p  0  10f
cw2  vg1n  0  10f
cw3  vg2p  0  10f
cw4  vg2n  0  10f
cw5  outp  0  40f
cw6  outn  0  40f

* stage 3 samples in p1, its top plates held as the Miller amplifier holds them
xmdac3  vdda 0 outp outn vg3p vg3n vcm vcm vrefp vrefn vcm p1 p1b p2 p2b 0 vdda p2 p2b 0 vdda  mdac  wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8
xm3p    vg3p  p1e  vg3_s  0  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm3n    vg3n  p1e  vg3_s  0  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* DC paths of the switched-capacitor nodes
* ------------------------------------------------------------------------------
* Helper conductances give the operating point a value where only capacitors hold a node, and
* fall to 1e-11 S once the transient starts. A fixed large resistor would not do, because at
* 105 C the junction leakage on these nodes moves its operating point by hundreds of millivolts.
blg   xamp.load_gate  0  i = (v(xamp.load_gate) - v(xamp.load_reference) - 0.5 * (v(outp) + v(outn)) + v(vcm))
+     * (time > 0 ? {HOLD_TRAN:g} : {HOLD_OP:g})
bh2p  vg2p  0  i = (v(vg2p) - v(xamp.out_bn)) * (time > 0 ? {HOLD_TRAN:g} : {HOLD_OP:g})
bh2n  vg2n  0  i = (v(vg2n) - v(xamp.out_bp)) * (time > 0 ? {HOLD_TRAN:g} : {HOLD_OP:g})
.end
"""


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def margin_devices(netlist):
    """Each preamplifier's devices under a and b and the output stage's under out, as (label, Device) lists."""
    found = {}
    for owner, table in (("a", preamp_devices("a")), ("b", preamp_devices("b")), ("out", OUTPUT_DEVICES)):
        found[owner] = [(label, netlist.find("front_amp", kind, drain, gate, source, body))
                        for label, kind, drain, gate, source, body in table]
    return found


def settle(time, residue, start, stop, ideal):
    """Time from start until the error last leaves the band, and the error at stop."""
    window = (time >= start) & (time <= stop)
    t, error = time[window], np.abs(residue[window] - ideal)
    if t.size < 2:
        raise SimulationError("no time points in the amplify phase")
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


def digit(time, session, when, vdd):
    """The digit that the stage-1 decision latch drives during amplify, dh + dl."""
    return sum(int(at(time, session.vector(name), when) > vdd / 2) for name in ("dh1", "dl1"))


def run(session, corner, code, found):
    """One transient at the corner with the given trim code."""
    run_corner(session, corner, SUPPLIES, TRIMS, code)
    session.command("save outp outn inp inn dh1 dl1 vamp#branch")
    for owner in found.values():
        for _, device in owner:
            session.command("save " + " ".join(device.vectors("xamp", "vds") + device.vectors("xamp", "vdsat")))
    session.command(f"tran 0.1n {STOP:.6g} 0 0.2n")

    time = session.vector("time")
    residue = session.vector("outp") - session.vector("outn")
    sampled = session.vector("inp") - session.vector("inn")
    results, traces = {}, {}
    for name, k in STEPS.items():
        begin = k * PERIOD
        v_s = at(time, sampled, begin + P1_RISE + EDGE + HIGH - EARLY + EDGE / 2)
        expected = 2 if v_s > VREF / 4 else (0 if v_s < -VREF / 4 else 1)
        applied = digit(time, session, begin + P2_RISE + EDGE + HIGH / 2, corner.vdd)
        if applied != expected:
            raise SimulationError(f"step {name}: decision latch gave digit {applied} for {v_s:+.3f} V")
        ideal = 2 * v_s - (applied - 1) * VREF
        start = begin + P2_RISE + EDGE / 2
        stop = begin + P2_RISE + EDGE + HIGH - EARLY
        results[name] = settle(time, residue, start, stop, ideal)
        window = (time >= start) & (time <= stop)
        traces[name] = (time[window] - start, residue[window] - ideal)

    # margins: A amplifies at the end of p2, B at the end of p1
    amplify, autozero = [], []
    for when, active, idle in ((STEPS["rise"] * PERIOD + P2_RISE + HIGH - EARLY - 1e-9, "a", "b"),
                               (STEPS["rise"] * PERIOD + P1_RISE + HIGH - EARLY - 1e-9, "b", "a")):
        for owner, margins, state in (("out", amplify, f"{active} amplifying"), (active, amplify, "amplify"),
                                      (idle, autozero, "auto-zero")):
            for label, device in found[owner]:
                values = [(at(time, session.vector(vds), when), at(time, session.vector(vdsat), when))
                          for vds, vdsat in zip(device.vectors("xamp", "vds"), device.vectors("xamp", "vdsat"))]
                margins.append((devices.saturation_margin(values), f"{label} ({state})"))

    window = (time >= STEPS["fall"] * PERIOD) & (time <= (STEPS["fall"] + 1) * PERIOD)
    supply = -np.trapezoid(session.vector("vamp#branch")[window], time[window]) / PERIOD
    for mode, margins in (("amplify", amplify), ("auto-zero", autozero)):
        print(f"lowest saturation margins, {mode}: "
              + ", ".join(f"{name} {value * 1e3:.0f} mV" for value, name in sorted(margins)[:3]))
    return results, min(amplify), min(autozero), supply, traces


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    corner = Corner.from_environment()
    deck = corner.folder / "settling.sp"
    deck.write_text(deck_text(corner))
    session = SteadySession()
    try:
        found = margin_devices(devices.Netlist.from_file(corner.netlist))
        session.load(deck)
        code, _ = trim_part(session, SUPPLIES, TRIMS, "vmon")
        picked, margin_amplify, margin_autozero, supply, traces = run(session, corner, code, found)
        below = run(session, corner, max(code - 1, 0), found)[0]
    except (SimulationError, trim.TrimError, devices.DeviceError) as error:
        fail(str(error))

    # residue error of each step for the datasheet's plot (doc/plots.py)
    with open(corner.folder / "settling_error.txt", "w") as out:
        out.write("# step time_ns error_mv, stage-1 residue less its ideal value from the p2 edge\n")
        for name, (elapsed, error) in traces.items():
            for t, e in zip(elapsed, error):
                out.write(f"{name} {t * 1e9:.4f} {e * 1e3:.5f}\n")

    for name, (settle_time, end_error) in picked.items():
        print(f"step {name}: settle {settle_time * 1e9:.2f} ns, end error {end_error * 1e3:.3f} mV")
    figure("trim_code", code)
    figure("settle_ns", max(t for t, _ in picked.values()) * 1e9, "ns, row at most 80")
    figure("static_error_mv", max(e for _, e in picked.values()) * 1e3, "mV")
    figure("settle_ns_code_below", max(t for t, _ in below.values()) * 1e9, "ns")
    lowest = min(margin_amplify, margin_autozero)
    print(f"lowest saturation margin: {lowest[1]}, {lowest[0] * 1e3:.1f} mV")
    figure("sat_margin_mv", lowest[0] * 1e3, f"mV, at least {SATURATION_MARGIN * 1e3:.0f}")
    figure("sat_margin_amplify_mv", margin_amplify[0] * 1e3, "mV")
    figure("sat_margin_autozero_mv", margin_autozero[0] * 1e3, "mV")
    figure("front_amp_ua", supply * 1e6, f"uA, budget {BUDGET_UA:.0f}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
