# ==============================================================================
# startup.py : bias start-up after supply ramp and power-down release
# ==============================================================================
"""Startup bench: trim with pd low, then ramp the supplies with pd high and release pd."""

import numpy as np

from model import measure, trim
from model.bench import TRIM_SOURCES, Corner, fail, figure, run_corner, trim_part
from model.spice import Session, SimulationError

SUPPLIES = ["vsupa", "vsupl"]
TRIMS = ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]
AMMETERS = ["vlfa", "vlm34", "vlm56"]

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
RAMP = 10e-6           # supplies from 0 to the corner's value, pd high
RELEASE = 12e-6        # pd falls
STOP = 22e-6
STEP = 5e-9
EDGE = 1e-9
BAND = 0.05            # of the final current
IDLE = (10.5e-6, 11.9e-6)
RUNNING = (STOP - 1e-6, STOP)
BUDGET_UA = 80


def deck_text(corner):
    vdd = corner.vdd
    ramp = f"pwl(0 0 {RAMP:g} {vdd:g})"
    lines = [f"* drumlin-pipe startup bench at {corner.name}", corner.includes().rstrip(), "",
             "* supplies ramp with pd high, then pd falls",
             f"vsupa   vdda_s   0        dc 1.8  {ramp}",
             "rsupa   vdda_s   vdda     1",
             f"vsupl   vddl_s   0        dc 1.8  {ramp}",
             "rsupl   vddl_s   vddl     1",
             "iiref   vddl     iref     10u",
             "vmon    mon_s    0        0.9",
             "rmon    mon_s    mon      1k",
             f"vpd     pd_s     0        dc 0  pwl(0 0 {RAMP:g} {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + EDGE:g} 0)",
             "rpd     pd_s     pd       1k"]
    lines += TRIM_SOURCES.splitlines()
    lines += ["", "* bias block",
              "xbias   vdda 0 pd trim3 trim2 trim1 trim0 iref mon ibfa ibm34 ibm56 vbncmp  bias", "",
              "* amplifier reference diodes behind ammeters"]
    for ammeter, pin in zip(AMMETERS, ("ibfa", "ibm34", "ibm56")):
        lines += [f"{ammeter:<6}  vddl  {pin}_s  0",
                  f"xd{pin:<6} {pin}  {pin}  {pin}_s  {pin}_s  sky130_fd_pr__pfet_01v8_lvt  "
                  "w=10  l=1  nf=2  ad=1.45  as=2.9  pd=10.58  ps=21.16",
                  f"cw{pin:<6} {pin}  0  50f"]
    lines += ["", "* comparator tail mirror",
              "xmtail  tail  vbncmp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58",
              "vtail   vddl  tail  0", ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner = Corner.from_environment()
    deck = corner.folder / "startup.spice"
    deck.write_text(deck_text(corner))
    session = Session()
    try:
        session.load(deck)

        code, _ = trim_part(session, SUPPLIES, TRIMS, "vmon")
        figure("trim_code", code)

        # Final currents from the operating point at the corner, with the supplies' dc values.
        run_corner(session, corner, SUPPLIES, TRIMS, code)
        session.command("op")
        finals = [abs(session.value(f"{ammeter}#branch")) for ammeter in AMMETERS]

        session.command("save time " + " ".join(f"{name}#branch" for name in SUPPLIES + AMMETERS + ["vmon"]))
        session.command(f"tran {STEP:g} {STOP:g}")
        time = session.vector("time")
        settle = max(measure.settling_time(time, np.abs(session.vector(f"{ammeter}#branch")), final,
                                           BAND * final, RELEASE, STOP)
                     for ammeter, final in zip(AMMETERS, finals))
        figure("settle_us", settle * 1e6, "us")

        # Unit volts turn the mean power into the mean current of the supply and the monitor pin.
        unit = np.ones(time.size)
        pins = [(unit, -session.vector("vsupa#branch")), (unit, -session.vector("vmon#branch"))]
        idle = measure.average_power(time, pins, *IDLE)
        figure("pd_current_ua", idle * 1e6, "uA")
        running = measure.average_power(time, pins[:1], *RUNNING)
        figure("bias_ua", running * 1e6, f"uA, budget {BUDGET_UA} uA")
    except (SimulationError, trim.TrimError, measure.MeasureError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
