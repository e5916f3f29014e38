# ==============================================================================
# stability.py : loop gains of the shared amplifiers in every configuration
# ==============================================================================
"""Phase margins, crossovers and open-loop gains of the front and Miller amplifiers."""

import resource

import numpy as np

from model import trim
from model.bench import FALLBACK, REFERENCE_SOURCES, TRIM_SOURCES, Corner, fail, figure, run_corner, trim_part
from model.loop import blackman, lowest, margin, open_loop_gain, tian
from model.spice import Session, SimulationError
from tb import stability_miller

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
HELPER_R  = 1e8        # ohm, DC path across each bootstrap capacitor
BOOST     = 0.85       # gate drive of a tracking bootstrapped switch, fraction of vdda

TRIMS    = ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]
BIAS_OUTPUTS = ("ibfa", "ibm34", "ibm56")


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------
class SteadySession(Session):
    """A session whose operating points retry with other Newton settings before they give up.

    From a cold start every op of these decks needs gmin stepping (the bias core alone does), and at
    some trim codes the stepping stalls and ends in a transient op that the 1e12 H helpers break. A changed gmin or
    iteration limit takes another path to the same solution, so the op is tried again with each.
    A transient op is never accepted.
    """

    RETRIES = (("gmin", "1e-11", "1e-12"), ("gmin", "1e-13", "1e-12"), ("itl1", "1000", "100"))

    def command(self, text):
        if text.strip() != "op":
            return super().command(text)
        error = None
        for option, trial, normal in ((None, None, None),) + self.RETRIES:
            if option:
                super().command(f"option {option}={trial}")
            try:
                printed = super().command("op")
                if not any(FALLBACK in line.lower() for line in printed):
                    return printed
                error = SimulationError("the operating point fell back to a transient op")
            except SimulationError as failure:
                error = failure
            finally:
                if option:
                    super().command(f"option {option}={normal}")
        raise error


# ------------------------------------------------------------------------------
# Deck of the front amplifier
# ------------------------------------------------------------------------------
def front_netlist(vdd):
    return f"""* ------------------------------------------------------------------------------
* Front amplifier with stages 1 and 2, stage 3 sampling
* ------------------------------------------------------------------------------
vamp    vdda_amp  0  {vdd}
vinp    inp_s     0  0.9
vinn    inn_s     0  0.9
rinp    inp_s     inp  50
rinn    inn_s     inn  50
vgcm    vg3_s     0  0.9

vp1     p1    0  0
vp1b    p1b   0  {vdd}
vp1e    p1e   0  0
vp1eb   p1eb  0  {vdd}
vp2     p2    0  {vdd}
vp2b    p2b   0  0
vp2e    p2e   0  {vdd}
vp2eb   p2eb  0  0
vcopya  copy_a    0  0
vcopyab copy_ab   0  {vdd}
vcopyb  copy_b    0  0
vcopybb copy_bb   0  {vdd}

xamp    vdda_amp 0 vg1p vg1n vg2p vg2n outp outn vcm ibfa pd p1 p1b p1e p1eb p2 p2b p2e p2eb  front_amp
xmdac1  vdda 0 inp  inn  vg1p vg1n fb1p fb1n vrefp vrefn vcm p1 p1b p2 p2b 0 vdda p2 p2b 0 vdda  mdac  wcs=15.7  wcf=15.7
xmdac2  vdda 0 outp outn vg2p vg2n fb2p fb2n vrefp vrefn vcm p2 p2b p1 p1b 0 vdda p1 p1b 0 vdda  mdac  wcs=15.7  wcf=15.7
xmdac3  vdda 0 outp outn vg3p vg3n vcm  vcm  vrefp vrefn vcm p1 p1b p2 p2b 0 vdda p2 p2b 0 vdda  mdac  wcs=9.9  wcf=9.9  wn=3  wp=6  wr=4  wb=8  wbc=8
xm3p    vg3p  p1e  vg3_s  0  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xm3n    vg3n  p1e  vg3_s  0  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
rh3p    vg3p  vg3_s  1e9
rh3n    vg3n  vg3_s  1e9
cwp     outp  0  40f
cwn     outn  0  40f
cwvg1p  vg1p  0  10f
cwvg1n  vg1n  0  10f
cwvg2p  vg2p  0  10f
cwvg2n  vg2n  0  10f

* shared comparators, stage 1 on their a inputs and the residue on b, strobe held low
vt10    t10   0  1.0
vt08    t08   0  0.8
xcmphi  vdda 0 inp inn outp outn t10 t08 p1 p2 0 vbncmp pd hip hin  comparator
xcmplo  vdda 0 inp inn outp outn t08 t10 p1 p2 0 vbncmp pd lop lon  comparator

* residue loop breaks, series voltage and shunt current
vi1p  fb1p  outp  dc 0  ac 0
vi1n  fb1n  outn  dc 0  ac 0
ii1p  0     fb1p  dc 0  ac 0
ii1n  0     fb1n  dc 0  ac 0
vi2p  fb2p  outp  dc 0  ac 0
vi2n  fb2n  outn  dc 0  ac 0
ii2p  0     fb2p  dc 0  ac 0
ii2n  0     fb2n  dc 0  ac 0

* Auto-zero loops run through outside copies of the auto-zero switches, held on while the
* block's own switches are held open, because the loop has no wire outside the block.
xzan1  vg1p  copy_a    zero_an  0     sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xzap1  vg1p  copy_ab   zero_an  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
xzan2  vg1n  copy_a    zero_ap  0     sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xzap2  vg1n  copy_ab   zero_ap  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
xzbn1  vg2p  copy_b    zero_bn  0     sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xzbp1  vg2p  copy_bb   zero_bn  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
xzbn2  vg2n  copy_b    zero_bp  0     sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xzbp2  vg2n  copy_bb   zero_bp  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
vzan  zero_an  xamp.out_an  dc 0  ac 0
vzap  zero_ap  xamp.out_ap  dc 0  ac 0
vzbn  zero_bn  xamp.out_bn  dc 0  ac 0
vzbp  zero_bp  xamp.out_bp  dc 0  ac 0
izan  0  zero_an  dc 0  ac 0
izap  0  zero_ap  dc 0  ac 0
izbn  0  zero_bn  dc 0  ac 0
izbp  0  zero_bp  dc 0  ac 0

* common-mode injection, and the capacitors that freeze each loop's controlling node
icop  0  outp         dc 0  ac 0
icon  0  outn         dc 0  ac 0
icap  0  xamp.out_ap  dc 0  ac 0
ican  0  xamp.out_an  dc 0  ac 0
icbp  0  xamp.out_bp  dc 0  ac 0
icbn  0  xamp.out_bn  dc 0  ac 0
cklg  xamp.load_gate  0  1e-18
ckla  xamp.control_a  0  1e-18
cklb  xamp.control_b  0  1e-18

* DC paths where the switched loops hold a node (open above a few hertz)
lh1p  vg1p  xamp.out_an  1e12
lh1n  vg1n  xamp.out_ap  1e12
lh2p  vg2p  xamp.out_bn  1e12
lh2n  vg2n  xamp.out_bp  1e12
llg   xamp.load_gate  hold_lg  1e12
blg   hold_lg  0  v = v(xamp.load_reference) + 0.5 * (v(outp) + v(outn)) - v(vcm)

* A bootstrap capacitor holds vdda whether its switch is open or closed, but an operating
* point can leave it empty and the switch open, so each capacitor gets a DC path to vdda and
* each gate a DC path to the level that it reaches in a transient while its clock is high.
{bootstrap_helpers(vdd)}
"""


def bootstrap_helpers(vdd):
    lines = []
    for stage, inputs, clock in ((1, ("inp", "inn"), "p1"), (2, ("outp", "outn"), "p2"), (3, ("outp", "outn"), "p1")):
        for switch, net in (("bsp", inputs[0]), ("bfp", inputs[0]), ("bsn", inputs[1]), ("bfn", inputs[1])):
            cell = f"xmdac{stage}.x{switch}"
            name = f"{stage}{switch}"
            lines.append(f"rbt{name}  {cell}.top  boot_{name}  {HELPER_R:g}")
            lines.append(f"bbt{name}  boot_{name}  0  v = v({cell}.bottom) + {vdd:g}")
            lines.append(f"lbg{name}  {cell}.gate  gate_{name}  1e12")
            lines.append(f"bbg{name}  gate_{name}  0  v = v({clock}) * ({BOOST:g} + v({net}) / {vdd:g})")
    return "\n".join(lines)


def phases(session, vdd, amplifying):
    """Stage 1 amplifies in p2, stage 2 in p1; the idle preamplifier auto-zeroes."""
    high = {"p1": amplifying == 2, "p2": amplifying == 1}
    for name, on in high.items():
        for suffix in ("", "e"):
            session.command(f"alter v{name}{suffix} dc = {vdd if on else 0:g}")
            session.command(f"alter v{name}{suffix}b dc = {0 if on else vdd:g}")


def front_measure(session, corner):
    vdd = corner.vdd
    results, cm = {}, []
    session.command("op")
    results["front_amp_ua"] = -session.value("i(vamp)") * 1e6

    for stage, (own, idle) in ((1, ("a", "b")), (2, ("b", "a"))):
        phases(session, vdd, stage)
        session.command("op")
        v, i = f"vi{stage}", f"ii{stage}"
        frequency, loop = tian(session, ((f"{v}p", 0), (f"{v}n", 180)), ((f"{i}p", 0), (f"{i}n", 180)),
                               ("outp", "outn"), (f"fb{stage}p", f"fb{stage}n"))
        results[f"pm_stage{stage}_deg"], crossover = margin(frequency, loop)
        results[f"ugf_stage{stage}_mhz"] = crossover / 1e6
        results[f"gain_stage{stage}_db"] = open_loop_gain(session, ((f"{v}p", 0), (f"{v}n", 180)),
                                                          ("outp", "outn"), (f"vg{stage}p", f"vg{stage}n"))

        for name, injection, nodes, kill in (
                (f"output_stage{stage}", (("icop", 0), ("icon", 0)), ("outp", "outn"), "cklg"),
                (f"preamp_{own}_amplify", ((f"ic{own}p", 0), (f"ic{own}n", 0)),
                 (f"xamp.out_{own}p", f"xamp.out_{own}n"), f"ckl{own}"),
                (f"preamp_{idle}_autozero", ((f"ic{idle}p", 0), (f"ic{idle}n", 0)),
                 (f"xamp.out_{idle}p", f"xamp.out_{idle}n"), f"ckl{idle}")):
            frequency, loop = blackman(session, injection, nodes, kill)
            pm, crossover = margin(frequency, loop)
            print(f"common mode {name}: {pm:.1f} deg at {crossover / 1e6:.2f} MHz")
            cm.append(pm)

    # auto-zero loops: the idle preamplifier's own switches open, the outside copies closed
    autozero = []
    for preamp, stage in (("a", 2), ("b", 1)):
        phases(session, vdd, stage)
        session.command(f"alter vp{3 - stage}e dc = 0")
        session.command(f"alter vp{3 - stage}eb dc = {vdd:g}")
        session.command(f"alter vcopy{preamp} dc = {vdd:g}")
        session.command(f"alter vcopy{preamp}b dc = 0")
        session.command("op")
        frequency, loop = tian(session, ((f"vz{preamp}n", 0), (f"vz{preamp}p", 180)),
                               ((f"iz{preamp}n", 0), (f"iz{preamp}p", 180)),
                               (f"xamp.out_{preamp}n", f"xamp.out_{preamp}p"),
                               (f"zero_{preamp}n", f"zero_{preamp}p"))
        pm, crossover = margin(frequency, loop)
        print(f"auto-zero {preamp}: {pm:.1f} deg at {crossover / 1e6:.2f} MHz")
        session.command(f"alter vcopy{preamp} dc = 0")
        session.command(f"alter vcopy{preamp}b dc = {vdd:g}")
        autozero.append((pm, crossover))
    results["pm_autozero_deg"], crossover = lowest(autozero)
    results["ugf_autozero_mhz"] = crossover / 1e6
    results["pm_cm_front_deg"] = lowest([(pm, 0.0) for pm in cm])[0]
    results["gain_db"] = min(results["gain_stage1_db"], results["gain_stage2_db"])
    return results


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
UNITS   = {"deg": "deg", "mhz": "MHz", "db": "dB", "ua": "uA", "code": ""}
BUDGETS = {"front_amp_ua": 450.0, "miller_ua": 150.0, "miller56_ua": 150.0}


def parts():
    """(name, netlist, measure, bias outputs, supplies) of each amplifier family.

    The Miller part imports its loop tools from this module, so it is loaded here, not at the top.
    """
    return (("front", front_netlist, front_measure, ("ibfa",), ("vsup", "vamp")),
            ("miller", stability_miller.netlist, stability_miller.measure, ("ibm34", "ibm56"), ("vsup",)))


def deck_text(corner, part):
    name, netlist, _, used, _ = part
    vdd = corner.vdd
    diodes = "\n".join(f"xd{net:6s} {net}  {net}  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=10  l=1  nf=2  "
                        "ad=1.45  as=2.9  pd=10.58  ps=21.16" for net in BIAS_OUTPUTS if net not in used)
    trims = TRIM_SOURCES
    text = netlist(vdd)
    parts_text = text if isinstance(text, str) else "\n".join(text)
    return f"""* loop gains of the {name} amplifiers at {corner.name}
{corner.includes()}
* A plain Newton start never converges in these decks, so the op goes straight to gmin stepping.
.option noopiter

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vsup    vdda     0  {vdd}
{REFERENCE_SOURCES}
vpd     pd       0  0
iiref   vdda     iref  10u
vmon    mon_s    0  0.9
rmon    mon_s    mon  1k
{trims}

xbias   vdda 0 pd trim3 trim2 trim1 trim0 iref mon ibfa ibm34 ibm56 vbncmp  bias
{diodes}

{parts_text}
.end
"""


def node_voltages(session):
    """Every node voltage of the last operating point, as deck-level names."""
    voltages = {}
    for line in session.command("print all"):
        name, _, value = line.partition(" = ")
        name = name.strip()
        if value and "#" not in name and not name.startswith("@"):
            try:
                voltages[name] = float(value)
            except ValueError:
                pass
    return voltages


def load_seeded(session, corner, part):
    """Load a part's deck with .nodeset lines from a first operating point of the same deck.

    Without a starting point every op (and the op inside every ac) needs gmin or source stepping,
    up to 20 s each in the Miller deck. The first op runs at the deck's own levels and is dropped
    with its circuit, so the part is trimmed and measured in the seeded copy.
    """
    name = part[0]
    text = deck_text(corner, part)
    first = corner.folder / f"stability_{name}_start.sp"
    first.write_text(text)
    session.load(first)
    session.command("op")
    start = node_voltages(session)
    session.command("destroy all")
    session.command("remcirc")
    nodeset = "\n".join(f"+ v({node})={value:.5f}" for node, value in start.items())
    deck = corner.folder / f"stability_{name}.sp"
    deck.write_text(text.replace("\n.end\n", f"\n.nodeset\n{nodeset}\n.end\n"))
    session.load(deck)


def main():
    corner = Corner.from_environment()
    session = SteadySession()
    results = {}
    # Each family runs in a deck of its own with its own bias block, trimmed first, because the
    # operating point of both families in one deck stalls in gmin stepping at some trim codes.
    try:
        for part in parts():
            name, _, measure, _, supplies = part
            load_seeded(session, corner, part)
            code, _ = trim_part(session, list(supplies), TRIMS, "vmon")
            results["trim_code" if name == "front" else f"trim_code_{name}"] = code
            run_corner(session, corner, list(supplies), TRIMS, code)
            results.update(measure(session, corner))
            session.command("destroy all")
            session.command("remcirc")
    except (SimulationError, trim.TrimError) as error:
        fail(str(error))

    common = [(value, 0.0) for name, value in results.items() if name.startswith("pm_cm")]
    results["pm_cm_deg"] = lowest(common)[0] if common else float("nan")
    missing = [name for name, value in results.items() if not np.isfinite(value)]
    for name, value in results.items():
        unit = UNITS.get(name.rsplit("_", 1)[-1], "")
        if name in BUDGETS:
            unit += f", budget {BUDGETS[name]:.0f}"
        figure(name, value, unit)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu {usage.ru_utime + usage.ru_stime:.1f} s")
    if missing:
        fail("no value for " + ", ".join(missing))


if __name__ == "__main__":
    main()
