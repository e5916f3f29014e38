# ==============================================================================
# trimbench.py : production trim, then the amplifier bias currents
# ==============================================================================
"""Trim bench: the trim procedure at 27 C and 1.8 V, then the bias currents at the run's supply."""

from . import trim
from .bench import Corner, figure, fail, run_corner, trim_part
from .spice import Session, SimulationError

SUPPLIES = ["vsupa"]
TRIMS = ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]
OUTPUTS = ["vlfa", "vlm34", "vlm56"]
UNTRIMMED_CODE = 8


def deck_text(corner):
    lines = [f"* drumlin-pipe trim bench at {corner.name}", corner.includes().rstrip(),
             "vsupa  vdda  0  1.8",
             "viref  iref_s  0  1.8",
             "iiref  iref_s  iref  10u",
             "vmon   mon  0  0.9",
             "vpd    pd  0  0"]
    for bit in (3, 2, 1, 0):
        lines += [f"vtrim{bit} t{bit}s 0 0", f"rtrim{bit} t{bit}s trim{bit} 1k"]
    lines.append("xbias  vdda 0 pd trim3 trim2 trim1 trim0 iref mon ibfa ibm34 ibm56 vbncmp vgcm  bias")
    # amplifier inputs: a PMOS diode behind an ammeter, as in the amplifiers
    for name, pin in zip(OUTPUTS, ["ibfa", "ibm34", "ibm56"]):
        lines += [f"{name}  vdda  {pin}_d  0",
                  f"xm{pin}  {pin}  {pin}  {pin}_d  {pin}_d  sky130_fd_pr__pfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58"]
    lines.append("xmcmp  vbncmp  vbncmp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def currents(session):
    session.command("op")
    return [session.value(f"{name}#branch") for name in OUTPUTS]


def main():
    corner = Corner.from_environment()
    deck = corner.folder / "trim.spice"
    deck.write_text(deck_text(corner))
    session = Session()
    try:
        session.load(deck)
        session.set_temperature(27)
        for source, bit in zip(TRIMS, trim.bits(UNTRIMMED_CODE)):
            session.alter(source, 1.8 * bit)
        session.alter("vsupa", corner.vdd)
        session.command("op")
        figure("untrimmed_ratio", -session.value("vmon#branch") / trim.TARGET_A)

        code, readings = trim_part(session, SUPPLIES, TRIMS, "vmon")
        figure("trim_code", code)
        figure("step_pct", 100 * max(abs(b - a) for a, b in zip(readings, readings[1:])) / trim.TARGET_A)

        run_corner(session, corner, SUPPLIES, TRIMS, code)
        amps = currents(session)
        figure("bias_error_pct", 100 * max(abs(value / trim.TARGET_A - 1) for value in amps))

        for label, celsius in (("cold", -40), ("room", 27), ("hot", 105)):
            session.set_temperature(celsius)
            figure(f"unit_{label}_ua", currents(session)[0] * 1e6)
    except (SimulationError, trim.TrimError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
