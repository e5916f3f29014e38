# ==============================================================================
# bench.py : shared set-up of the command benches
# ==============================================================================
"""Corner settings from the sign-off tool, and the trim of a part in its own session."""

import dataclasses
import os
import sys
from pathlib import Path

from . import trim
from .spice import Session

ROOT = Path(__file__).resolve().parent.parent
TRIM_SUPPLY = 1.8    # V, production test supply
TRIM_TEMP = 27.0     # C

# references and common mode from the bench, each through 5 ohm
REFERENCE_SOURCES = """vrefps  vrefp_s  0  1.3
rrefp   vrefp_s  vrefp  5
vrefns  vrefn_s  0  0.5
rrefn   vrefn_s  vrefn  5
vcms    vcm_s    0  0.9
rcm     vcm_s    vcm  5"""

# trim word as a tester drives it, each bit through 1 kohm
TRIM_SOURCES = "\n".join(f"vtrim{bit}  trim{bit}_s  0  0\nrtrim{bit}  trim{bit}_s  trim{bit}  1k"
                         for bit in (3, 2, 1, 0))
POWER_DOWN = "vpd"   # every bench drives pd through this source
FALLBACK = "transient op started"


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    seed: str
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"not run by the sign-off tool: {', '.join(missing)} unset "
                             "(use: signoff sim signoff/drumlin.toml BENCH --corner tt)")
        return cls(os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_SEED", ""),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]))

    def includes(self):
        return f'.include "{self.header}"\n.include "{self.netlist}"\n'


def figure(name, value, unit=""):
    """Print a figure the way the sign-off tool reads it."""
    print(f"{name} = {value:.6g}" + (f"   $ {unit}" if unit else ""), flush=True)


def trim_part(session, supplies, trims, monitor, print_table=True):
    """Run the production trim at 27 C and 1.8 V: read the monitor at every code and set the picked code.

    supplies: names of the supply sources; trims: names of trim3..trim0 sources; monitor: the source
    that holds the mon pin (the macro sinks its current). The bench's power-down source must be
    named POWER_DOWN; it is set low here and left low. Returns (code, readings).
    """
    session.alter(POWER_DOWN, 0.0)
    session.set_temperature(TRIM_TEMP)
    for source in supplies:
        session.alter(source, TRIM_SUPPLY)
    readings = []
    for code in range(trim.CODES):
        for source, bit in zip(trims, trim.bits(code)):
            session.alter(source, TRIM_SUPPLY * bit)
        operating_point(session)
        readings.append(-session.value(f"{monitor}#branch"))
    if print_table:
        print("trim readings uA: " + " ".join(f"{value * 1e6:.3f}" for value in readings), flush=True)
    code = trim.pick_code(readings)
    for source, bit in zip(trims, trim.bits(code)):
        session.alter(source, TRIM_SUPPLY * bit)
    return code, readings


def operating_point(session):
    """An operating point, or TrimError where ngspice fell back to a transient one."""
    printed = session.command("op")
    if any(FALLBACK in line.lower() for line in printed):
        raise trim.TrimError("the operating point did not converge (transient op)")


def run_corner(session, corner, supplies, trims, trim_code):
    """Move a trimmed part to the corner's supply and temperature, keeping its code."""
    session.set_temperature(corner.temp)
    for source in supplies:
        session.alter(source, corner.vdd)
    for source, bit in zip(trims, trim.bits(trim_code)):
        session.alter(source, corner.vdd * bit)


def fail(message):
    print(f"error: {message}", file=sys.stderr, flush=True)
    raise SystemExit(1)
