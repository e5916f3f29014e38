# ==============================================================================
# trim.py : production trim, then the amplifiers' own bias sources
# ==============================================================================
"""Trim bench: the trim procedure at 27 C and 1.8 V, then the amplifier sources at the run's corner."""

from model import devices, trim
from model.bench import TRIM_SOURCES, Corner, fail, figure, operating_point, run_corner, trim_part
from model.spice import Session, SimulationError

SUPPLIES = ["vsupa", "vsupl", "vamp"]
TRIMS = ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]
NOMINAL_CODE = 8
BUDGET_UA = 80
TEMPERATURES = (("cold", -40.0), ("room", 27.0), ("hot", 105.0))
UNIT_DEVICE = ("sky130_fd_pr__nfet_01v8", "ibfa", "vbno", "osrc2", "vssa")   # output cascode of the ibfa unit
VCM = 0.9
LOOP_R = "1meg"                      # input and feedback resistors of an amplifying half
RAIL_MARGIN = 0.3                    # V, an output common mode this far from vcm is no operating point
DIFF_LIMIT = 0.1                     # V, largest output difference of a closed loop

# ------------------------------------------------------------------------------
# Measured sources
# ------------------------------------------------------------------------------
# Each row is a source that the bias block sets inside an amplifier. Its target is the
# 10 uA unit times the ratios of W/L along its mirror chain, read from the netlist that
# is simulated, so a resized device moves its target with it. Devices are found by type
# and nets (drain, gate, source, body), since an extracted netlist renumbers instances.
AMPLIFIERS = {"xfa": "front_amp", "xm34": "miller_amp", "xm56": "miller_amp"}
PMOS = "sky130_fd_pr__pfet_01v8_lvt"
NMOS = "sky130_fd_pr__nfet_01v8_lvt"

FRONT_REFERENCE = (PMOS, "reference",     "ib",      "vdda", "vdda")
FRONT_REPLICA   = (PMOS, "replica_top",   "ib",      "vdda", "vdda")
REPLICA         = (NMOS, "replica_drain", "replica", "vssa", "vssa")
FRONT_TAIL_A    = (PMOS, "tail_a",        "ib",      "vdda", "vdda")
FRONT_TAIL_B    = (PMOS, "tail_b",        "ib",      "vdda", "vdda")
FRONT_OUTPUT_P  = (NMOS, "outp",          "gate_p",  "vssa", "vssa")
FRONT_OUTPUT_N  = (NMOS, "outn",          "gate_n",  "vssa", "vssa")
MILLER_REFERENCE = (PMOS, "ib",   "ib", "vdda", "vdda")
MILLER_TAIL      = (PMOS, "tail", "ib", "vdda", "vdda")
MILLER_LOAD_P    = (PMOS, "outp", "ib", "vdda", "vdda")
MILLER_LOAD_N    = (PMOS, "outn", "ib", "vdda", "vdda")

SOURCES = [
    # label                     instance  measured          chain of (source, reference)
    ("front_amp tail a",        "xfa",    FRONT_TAIL_A,     [(FRONT_TAIL_A, FRONT_REFERENCE)]),
    ("front_amp tail b",        "xfa",    FRONT_TAIL_B,     [(FRONT_TAIL_B, FRONT_REFERENCE)]),
    ("front_amp output p",      "xfa",    FRONT_OUTPUT_P,   [(FRONT_REPLICA, FRONT_REFERENCE), (FRONT_OUTPUT_P, REPLICA)]),
    ("front_amp output n",      "xfa",    FRONT_OUTPUT_N,   [(FRONT_REPLICA, FRONT_REFERENCE), (FRONT_OUTPUT_N, REPLICA)]),
    ("miller_amp 34 tail",      "xm34",   MILLER_TAIL,      [(MILLER_TAIL, MILLER_REFERENCE)]),
    ("miller_amp 34 output p",  "xm34",   MILLER_LOAD_P,    [(MILLER_LOAD_P, MILLER_REFERENCE)]),
    ("miller_amp 34 output n",  "xm34",   MILLER_LOAD_N,    [(MILLER_LOAD_N, MILLER_REFERENCE)]),
    ("miller_amp 56 tail",      "xm56",   MILLER_TAIL,      [(MILLER_TAIL, MILLER_REFERENCE)]),
    ("miller_amp 56 output p",  "xm56",   MILLER_LOAD_P,    [(MILLER_LOAD_P, MILLER_REFERENCE)]),
    ("miller_amp 56 output n",  "xm56",   MILLER_LOAD_N,    [(MILLER_LOAD_N, MILLER_REFERENCE)]),
]


def measured_devices(netlist):
    """The Device of each row of SOURCES."""
    return [netlist.find(AMPLIFIERS[instance], *nets) for _, instance, nets, _ in SOURCES]


def targets(netlist):
    """Target current of every row of SOURCES, in amperes."""
    result = []
    for label, instance, _, chain in SOURCES:
        ratio = 1.0
        for source_nets, reference_nets in chain:
            source = netlist.find(AMPLIFIERS[instance], *source_nets)
            reference = netlist.find(AMPLIFIERS[instance], *reference_nets)
            if source.kind != reference.kind or source.length != reference.length:
                raise SimulationError(f"{label}: mirror of unequal device type or length")
            ratio *= source.width / reference.width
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


def delivered(session, measured):
    return [abs(devices.current(session, instance, device)) for (_, instance, _, _), device in zip(SOURCES, measured)]


def main():
    corner = Corner.from_environment()
    deck = corner.folder / "trim.spice"
    deck.write_text(deck_text(corner))
    session = Session()
    try:
        netlist = devices.Netlist.from_file(corner.netlist)
        wanted = targets(netlist)
        measured = measured_devices(netlist)
        unit = netlist.find("bias", *UNIT_DEVICE)
        session.load(deck)

        code, readings = trim_part(session, SUPPLIES, TRIMS, "vmon")
        figure("trim_code", code)
        figure("untrimmed_ratio", readings[NOMINAL_CODE] / trim.TARGET_A)
        figure("step_pct", 100 * trim.largest_step(readings) / trim.TARGET_A, "%")

        run_corner(session, corner, SUPPLIES, TRIMS, code)
        settle_operating_point(session)
        currents = delivered(session, measured)
        # one line a source, which the mismatch table reads
        for (label, _, _, _), value, target in zip(SOURCES, currents, wanted):
            print(f"source {label:<24} {value * 1e6:9.4f} uA against {target * 1e6:7.4g} uA, "
                  f"error {100 * (value / target - 1):+.3f} %", flush=True)
        figure("bias_error_pct", 100 * trim.worst_error(currents, wanted), "%")
        figure("bias_ua", -session.value("vsupa#branch") * 1e6, f"uA, budget {BUDGET_UA} uA")

        for label, celsius in TEMPERATURES:
            session.set_temperature(celsius)
            patient_operating_point(session)
            figure(f"unit_{label}_ua", abs(devices.current(session, "xbias", unit)) * 1e6, "uA")
    except (SimulationError, trim.TrimError, devices.DeviceError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
