# ==============================================================================
# trim.py : production trim, then the amplifiers' own bias sources
# ==============================================================================
"""Trim bench: the trim procedure at 27 C and 1.8 V, then the amplifier sources at the run's corner."""

import re

from model import trim
from model.bench import TRIM_SOURCES, Corner, fail, figure, operating_point, run_corner, trim_part
from model.spice import Session, SimulationError

SUPPLIES = ["vsupa", "vsupl", "vamp"]
TRIMS = ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]
NOMINAL_CODE = 8
BUDGET_UA = 80
TEMPERATURES = (("cold", -40.0), ("room", 27.0), ("hot", 105.0))
UNIT_DEVICE = "xbias.xmoc2"          # output cascode of the ibfa unit
VCM = 0.9
LOOP_R = "1meg"                      # input and feedback resistors of an amplifying half
RAIL_MARGIN = 0.3                    # V, an output common mode this far from vcm is no operating point
DIFF_LIMIT = 0.1                     # V, largest output difference of a closed loop

# ------------------------------------------------------------------------------
# Measured sources
# ------------------------------------------------------------------------------
# Each row is a source that the bias block sets inside an amplifier. Its target is the
# 10 uA unit times the ratios of W/L along its mirror chain, read from the netlist that
# is simulated, so a resized device moves its target with it.
AMPLIFIERS = {"xfa": "front_amp", "xm34": "miller_amp", "xm56": "miller_amp"}
MILLER_LOADS_P = ("xmloadp1", "xmloadp2", "xmloadp3", "xmloadp4")
MILLER_LOADS_N = ("xmloadn1", "xmloadn2", "xmloadn3", "xmloadn4")
SOURCES = [
    # label                     instance  measured devices   chain of (sources, reference)
    ("front_amp tail a",        "xfa",    ("xmatail",),      [(("xmatail",), "xmref")]),
    ("front_amp tail b",        "xfa",    ("xmbtail",),      [(("xmbtail",), "xmref")]),
    ("front_amp output p",      "xfa",    ("xmonp",),        [(("xmrsrc",), "xmref"), (("xmonp",), "xmrep")]),
    ("front_amp output n",      "xfa",    ("xmonn",),        [(("xmrsrc",), "xmref"), (("xmonn",), "xmrep")]),
    ("miller_amp 34 tail",      "xm34",   ("xmtail",),       [(("xmtail",), "xmref")]),
    ("miller_amp 34 output p",  "xm34",   MILLER_LOADS_P,    [(MILLER_LOADS_P, "xmref")]),
    ("miller_amp 34 output n",  "xm34",   MILLER_LOADS_N,    [(MILLER_LOADS_N, "xmref")]),
    ("miller_amp 56 tail",      "xm56",   ("xmtail",),       [(("xmtail",), "xmref")]),
    ("miller_amp 56 output p",  "xm56",   MILLER_LOADS_P,    [(MILLER_LOADS_P, "xmref")]),
    ("miller_amp 56 output n",  "xm56",   MILLER_LOADS_N,    [(MILLER_LOADS_N, "xmref")]),
]


def device_sizes(netlist):
    """{cell: {instance: (model, w, l)}} for every transistor in the netlist."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    cells, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            cells[cell] = {}
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and words[0].lower().startswith("xm"):
            values = dict(re.findall(r"(\w+)=([-+.\deE]+)", line))
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model and "w" in values and "l" in values:
                cells[cell][words[0].lower()] = (model, float(values["w"]), float(values["l"]))
    return cells


def targets(netlist):
    """Target current of every row of SOURCES, in amperes."""
    cells = device_sizes(netlist)
    result = []
    for label, instance, _, chain in SOURCES:
        devices = cells.get(AMPLIFIERS[instance])
        if not devices:
            raise SimulationError(f"{AMPLIFIERS[instance]} is not in {netlist}")
        ratio = 1.0
        for sources, reference in chain:
            missing = [name for name in (*sources, reference) if name not in devices]
            if missing:
                raise SimulationError(f"{label}: {', '.join(missing)} not in {AMPLIFIERS[instance]}")
            model, width, length = devices[reference]
            if any(devices[name][0] != model or devices[name][2] != length for name in sources):
                raise SimulationError(f"{label}: mirror of unequal device type or length")
            ratio *= sum(devices[name][1] for name in sources) / width
        result.append(trim.TARGET_A * ratio)
    return result


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck_text(corner):
    lines = [f"* drumlin-pipe trim bench at {corner.name}", corner.includes().rstrip(), "",
             "* supplies, pins and trim word",
             "vsupa   vdda_s   0        1.8",
             "rsupa   vdda_s   vdda     1",
             "vamp    vamp_s   0        1.8",
             "ramp    vamp_s   vdda_amp 1",
             "vsupl   vddl_s   0        1.8",
             "rsupl   vddl_s   vddl     1",
             "iiref   vddl     iref     10u",
             "vmon    mon_s    0        0.9",
             "rmon    mon_s    mon      1k",
             "vpd     pd_s     0        0",
             "rpd     pd_s     pd       1k",
             f"vvcm    vcm_s    0        {VCM}",
             "rvcm    vcm_s    vcm      100"]
    lines += TRIM_SOURCES.splitlines()

    lines += ["", "* clocks held in p1: stage 1 samples, stage 2 amplifies"]
    for phase, high in (("p1", 1), ("p1b", 0), ("p1e", 1), ("p1eb", 0),
                        ("p2", 0), ("p2b", 1), ("p2e", 0), ("p2eb", 1)):
        lines.append(f"r{phase:<5} {phase:<5} {'vdda_amp' if high else '0'}  1k")

    lines += ["", "* bias block",
              "xbias   vdda 0 pd trim3 trim2 trim1 trim0 iref mon ibfa ibm34 ibm56 vbncmp  bias",
              "", "* comparator tail mirror",
              "xmtail  tail  vbncmp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58",
              "vtail   vddl  tail  0"]

    lines += ["", "* front amplifier: preamplifier A auto-zeroed, B amplifying through the output stage",
              "xfa  vdda_amp 0 fa_vgap fa_vgan fa_vgbp fa_vgbn fa_outp fa_outn vcm ibfa pd "
              "p1 p1b p1e p1eb p2 p2b p2e p2eb  front_amp"]
    lines += amplifying_half("fa", "fa_vgbp", "fa_vgbn", 0.8)
    lines += ["cfap  fa_vgap  0  1.2p", "cfan  fa_vgan  0  1.2p",
              "cfop  fa_outp  0  1.45p", "cfon  fa_outn  0  1.45p"]
    lines += cmfb_helper("fa", "xfa.load_gate", "xfa.load_reference")

    for name, pin in (("m34", "ibm34"), ("m56", "ibm56")):
        lines += ["", f"* Miller amplifier {name[1:]}: side A on its virtual ground, side B amplifying",
                  f"x{name}  vdda_amp 0 {name}_vgap {name}_vgan {name}_vgbp {name}_vgbn {name}_outp {name}_outn "
                  f"vcm {pin} pd p1 p1b p1e p1eb p2 p2b p2e p2eb  miller_amp"]
        lines += amplifying_half(name, f"{name}_vgbp", f"{name}_vgbn", 0.45)
        lines += [f"c{name}ap  {name}_vgap  0  0.5p", f"c{name}an  {name}_vgan  0  0.5p",
                  f"c{name}op  {name}_outp  0  0.6p", f"c{name}on  {name}_outn  0  0.6p"]
        lines += cmfb_helper(name, f"x{name}.cmfb", f"x{name}.nbias")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def amplifying_half(name, inp, inn, level):
    """DC stand-in of the MDAC around an amplifying half: feedback factor 0.5, source at level."""
    return [f"v{name}in  {name}_in_s  0  {level}",
            f"r{name}sp  {name}_in_s  {inp}  {LOOP_R}",
            f"r{name}sn  {name}_in_s  {inn}  {LOOP_R}",
            f"r{name}fp  {name}_outp  {inp}  {LOOP_R}",
            f"r{name}fn  {name}_outn  {inn}  {LOOP_R}"]


def cmfb_helper(name, gate, reference):
    # The switched-capacitor CMFB has no DC path in an operating point. The helper holds
    # its control node where the refreshed capacitors settle after many cycles.
    return [f"r{name}cm  {gate}  {name}_cm_s  1meg",
            f"b{name}cm  {name}_cm_s  0  v = v({reference}) + 0.5 * (v({name}_outp) + v({name}_outn)) - v(vcm)"]


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
def drain_current(session, path, model):
    session.command(f"let trim_reading = abs(@m.{path}.m{model}[id])")
    return session.value("trim_reading")


def settle_operating_point(session):
    """Operating point with each amplifying half's inputs at its own sampled common mode."""
    for _ in range(2):
        operating_point(session)
        levels = {"fa": 0.5 * (session.value("v(fa_vgap)") + session.value("v(fa_vgan)")),
                  "m34": session.value("v(xm34.vcmin)"),
                  "m56": session.value("v(xm56.vcmin)")}
        for name, level in levels.items():
            # Equal input and feedback resistors put the inputs midway between source and output.
            output = 0.5 * (session.value(f"v({name}_outp)") + session.value(f"v({name}_outn)"))
            session.alter(f"v{name}in", 2 * level - output)
    operating_point(session)

    # An output common mode away from vcm is printed, since it moves the sources it loads; one
    # near a rail, or a closed loop with a large output difference, is no operating point at all.
    for name in ("fa", "m34", "m56"):
        outp, outn = session.value(f"v({name}_outp)"), session.value(f"v({name}_outn)")
        print(f"outputs {name:<4} common mode {0.5 * (outp + outn):.4f} V, difference {1e3 * (outp - outn):.2f} mV",
              flush=True)
        if abs(0.5 * (outp + outn) - VCM) > RAIL_MARGIN or abs(outp - outn) > DIFF_LIMIT:
            raise SimulationError(f"{name} outputs at {outp:.3f} V and {outn:.3f} V: no valid operating point")


def patient_operating_point(session):
    """An operating point, retried once with more iterations; a transient one still fails."""
    try:
        operating_point(session)
    except trim.TrimError:
        # At -40 C the first Newton run of some mismatch samples stops at the default limit.
        session.command("option itl1=1000")
        operating_point(session)


def delivered(session, models):
    readings = []
    for _, instance, devices, _ in SOURCES:
        readings.append(sum(drain_current(session, f"{instance}.{device}", models[(instance, device)])
                            for device in devices))
    return readings


def main():
    corner = Corner.from_environment()
    deck = corner.folder / "trim.spice"
    deck.write_text(deck_text(corner))
    session = Session()
    try:
        wanted = targets(corner.netlist)
        cells = device_sizes(corner.netlist)
        models = {(instance, device): cells[AMPLIFIERS[instance]][device][0]
                  for _, instance, devices, _ in SOURCES for device in devices}
        session.load(deck)

        code, readings = trim_part(session, SUPPLIES, TRIMS, "vmon")
        figure("trim_code", code)
        figure("untrimmed_ratio", readings[NOMINAL_CODE] / trim.TARGET_A)
        figure("step_pct", 100 * trim.largest_step(readings) / trim.TARGET_A, "%")

        run_corner(session, corner, SUPPLIES, TRIMS, code)
        settle_operating_point(session)
        currents = delivered(session, models)
        for (label, _, _, _), value, target in zip(SOURCES, currents, wanted):
            print(f"source {label:<24} {value * 1e6:9.4f} uA against {target * 1e6:7.4g} uA", flush=True)
        figure("bias_error_pct", 100 * trim.worst_error(currents, wanted), "%")
        figure("bias_ua", -session.value("vsupa#branch") * 1e6, f"uA, budget {BUDGET_UA} uA")

        for label, celsius in TEMPERATURES:
            session.set_temperature(celsius)
            patient_operating_point(session)
            figure(f"unit_{label}_ua", drain_current(session, UNIT_DEVICE, "sky130_fd_pr__nfet_01v8") * 1e6, "uA")
    except (SimulationError, trim.TrimError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
