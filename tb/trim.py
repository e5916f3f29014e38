# ==============================================================================
# trim.py : production trim, then the delivered amplifier bias
# ==============================================================================
"""Trim bench: the trim procedure at 27 C and 1.8 V, then the bias currents at the run's corner."""

from model import trim
from model.bench import Corner, fail, figure, run_corner, trim_part
from model.spice import Session, SimulationError

SUPPLIES = ["vsupa", "vsupl"]
TRIMS = ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]
NOMINAL_CODE = 8
BUDGET_UA = 80
TEMPERATURES = (("cold", -40.0), ("room", 27.0), ("hot", 105.0))

# ------------------------------------------------------------------------------
# Measured sources
# ------------------------------------------------------------------------------
# Each row is a current that the bias block sets in an amplifier, read as an ngspice
# vector after the operating point, with its target at 27 C. The stand-in reference
# diodes take the place of the amplifiers' own tail and output-stage sources until
# those are placed here.
SOURCES = [
    # label              vector           target A
    ("front_amp ib",     "vlfa#branch",   10e-6),
    ("miller_amp 34 ib", "vlm34#branch",  10e-6),
    ("miller_amp 56 ib", "vlm56#branch",  10e-6),
]


def deck_text(corner):
    lines = [f"* drumlin-pipe trim bench at {corner.name}", corner.includes().rstrip(), "",
             "* supplies, pins and trim word",
             "vsupa   vdda_s   0        1.8",
             "rsupa   vdda_s   vdda     1",
             "vsupl   vddl_s   0        1.8",
             "rsupl   vddl_s   vddl     1",
             "iiref   vddl     iref     10u",
             "vmon    mon_s    0        0.9",
             "rmon    mon_s    mon      1k",
             "vpd     pd_s     0        0",
             "rpd     pd_s     pd       1k"]
    for bit in (3, 2, 1, 0):
        lines += [f"vtrim{bit}  trim{bit}_s  0  0", f"rtrim{bit}  trim{bit}_s  trim{bit}  1k"]
    lines += ["", "* bias block",
              "xbias   vdda 0 pd trim3 trim2 trim1 trim0 iref mon ibfa ibm34 ibm56 vbncmp  bias", "",
              "* amplifier reference diodes behind ammeters"]
    for ammeter, pin in (("vlfa", "ibfa"), ("vlm34", "ibm34"), ("vlm56", "ibm56")):
        lines += [f"{ammeter:<6}  vddl  {pin}_s  0",
                  f"xd{pin:<6} {pin}  {pin}  {pin}_s  {pin}_s  sky130_fd_pr__pfet_01v8_lvt  "
                  "w=10  l=1  nf=2  ad=1.45  as=2.9  pd=10.58  ps=21.16",
                  f"cw{pin:<6} {pin}  0  50f"]
    lines += ["", "* comparator tail mirror",
              "xmtail  tail  vbncmp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58",
              "vtail   vddl  tail  0", ".end"]
    return "\n".join(lines) + "\n"


def delivered(session):
    session.command("op")
    return [abs(session.value(vector)) for _, vector, _ in SOURCES]


def main():
    corner = Corner.from_environment()
    deck = corner.folder / "trim.spice"
    deck.write_text(deck_text(corner))
    session = Session()
    try:
        session.load(deck)

        code, readings = trim_part(session, SUPPLIES, TRIMS, "vmon")
        figure("trim_code", code)
        figure("untrimmed_ratio", readings[NOMINAL_CODE] / trim.TARGET_A)
        figure("step_pct", 100 * trim.largest_step(readings) / trim.TARGET_A, "%")

        run_corner(session, corner, SUPPLIES, TRIMS, code)
        currents = delivered(session)
        for (label, _, target), current in zip(SOURCES, currents):
            print(f"source {label}: {current * 1e6:.4f} uA against {target * 1e6:.4g} uA", flush=True)
        figure("bias_error_pct", 100 * trim.worst_error(currents, [target for _, _, target in SOURCES]), "%")
        figure("bias_ua", -session.value("vsupa#branch") * 1e6, f"uA, budget {BUDGET_UA} uA")

        for label, celsius in TEMPERATURES:
            session.set_temperature(celsius)
            figure(f"unit_{label}_ua", delivered(session)[0] * 1e6, "uA")
    except (SimulationError, trim.TrimError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
