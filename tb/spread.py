# ==============================================================================
# spread.py : untrimmed bias spread and trim weight check
# ==============================================================================
"""Untrimmed monitor current over the process and resistor crossings, and the trim range."""

import argparse
import math
import os
import re
import statistics
import tempfile
import time
from pathlib import Path

from model import trim
from model.bench import ROOT, TRIM_SOURCES, TRIM_SUPPLY, TRIM_TEMP
from model.spice import Session, SimulationError
from tb.trim import TRIMS

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined"
BIAS = ROOT / "design/bias.spice"
REPORT = ROOT / "runs/bias_spread.md"

# ------------------------------------------------------------------------------
# Cases at 27 C and 1.8 V
# ------------------------------------------------------------------------------
CASES = [
    # name         transistors  resistors
    ("tt",         "tt",        "nom"),
    ("ss_low_r",   "ss",        "low"),
    ("ff_high_r",  "ff",        "high"),
    ("ss_high_r",  "ss",        "high"),
    ("ff_low_r",   "ff",        "low"),
    ("tt_low_r",   "tt",        "low"),
    ("tt_high_r",  "tt",        "high"),
]
CROSSINGS = ["tt", "ss_low_r", "ff_high_r", "ss_high_r", "ff_low_r"]

ROUNDING_LIMIT = 0.015
STEP_LIMIT = 0.03


class Case:
    """Model files for one transistor and resistor case, as the kit's own corner sections hold them."""

    def __init__(self, name, fet, res, seed=0):
        self.name, self.fet, self.res, self.seed = name, fet, res, seed

    def includes(self):
        corner_files = {"nom": "typical", "low": "low", "high": "high"}[self.res]
        lines = [f".param MC_MM_SWITCH={1 if self.seed else 0}", ".param MC_PR_SWITCH=0",
                 ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
                 f".include {KIT}/continuous/parameters_fet_{self.fet}.spice",
                 f".include {KIT}/continuous/parameters_res_{self.res}.spice",
                 f".include {KIT}/continuous/parameters_cap_{self.res}.spice"]
        lines += [f".include {KIT}/continuous/models_{part}.spice"
                  for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        lines += [f".include {KIT}/corners/{self.fet}.spice",
                  f".include {KIT}/corners/{self.fet}/specialized_cells.spice",
                  f".include {KIT}/rescap/res_{corner_files}__cap_{corner_files}.spice",
                  f".include {KIT}/rescap/res_{corner_files}__cap_{corner_files}__lin.spice",
                  f".option seed={max(self.seed, 1)}",
                  f'.include "{BIAS}"']
        return "\n".join(lines) + "\n"


def trim_weights(netlist=BIAS):
    """Cells of the trim mirror's base and of bits 3..0, counted in the bias netlist."""
    names = re.findall(r"^(xmt\d?)_\d+\s", netlist.read_text(), re.M)
    base = names.count("xmt")
    bits = tuple(names.count(f"xmt{bit}") for bit in (3, 2, 1, 0))
    if not base or bits != tuple(bits[-1] << bit for bit in (3, 2, 1, 0)):
        raise SystemExit(f"error: trim mirror of {base} + {bits} cells is not binary")
    return base / bits[-1], tuple(count / bits[-1] for count in bits)


def deck_text(case):
    """The bias block alone, its unit outputs on stand-in reference diodes."""
    lines = [f"* drumlin-pipe bias spread at {case.name}", case.includes().rstrip(), "",
             "vsupa   vdda_s   0        1.8",
             "rsupa   vdda_s   vdda     1",
             "vsupl   vddl_s   0        1.8",
             "rsupl   vddl_s   vddl     1",
             "iiref   vddl     iref     10u",
             "vmon    mon_s    0        0.9",
             "rmon    mon_s    mon      1k",
             "vpd     pd_s     0        0",
             "rpd     pd_s     pd       1k"]
    lines += TRIM_SOURCES.splitlines()
    lines += ["xbias   vdda 0 pd trim3 trim2 trim1 trim0 iref mon ibfa ibm34 ibm56 vbncmp  bias"]
    for pin in ("ibfa", "ibm34", "ibm56"):
        lines += [f"xd{pin:<6} {pin}  {pin}  vddl  vddl  sky130_fd_pr__pfet_01v8_lvt  "
                  "w=10  l=1  nf=2  ad=1.45  as=2.9  pd=10.58  ps=21.16"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def readings(session, folder, case):
    """Monitor current at every code, and the core resistor's value, at 27 C and 1.8 V."""
    deck = Path(folder) / f"spread_{case.name}_{case.seed}.spice"
    deck.write_text(deck_text(case))
    session.command(f"setseed {max(case.seed, 1)}")
    session.load(deck)
    session.set_temperature(TRIM_TEMP)
    table = []
    for code in range(trim.CODES):
        for source, bit in zip(TRIMS, trim.bits(code)):
            session.alter(source, TRIM_SUPPLY * bit)
        session.command("op")
        table.append(-session.value("vmon#branch"))
    core = session.value("v(xbias.rsrc)")
    return table, core


def weights_cover(table, low, high):
    """Code 0 on the highest untrimmed part and code 15 on the lowest, scaled from one measured table."""
    top_at_code0 = high * table[0] / table[8]
    bottom_at_code15 = low * table[-1] / table[8]
    return top_at_code0 <= trim.TARGET_A <= bottom_at_code15, top_at_code0, bottom_at_code15


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples at tt")
    parser.add_argument("--out", type=Path, default=REPORT)
    args = parser.parse_args()

    started = time.process_time()
    session = Session()
    with tempfile.TemporaryDirectory() as folder:
        try:
            process = {}
            for name, fet, res in CASES:
                process[name] = readings(session, folder, Case(name, fet, res))
            samples = [readings(session, folder, Case("tt", "tt", "nom", seed))[0][8]
                       for seed in range(1, args.samples + 1)]
        except (SimulationError, trim.TrimError) as error:
            raise SystemExit(f"error: {error}")

    # ------------------------------------------------------------------------------
    # Spread and coverage
    # ------------------------------------------------------------------------------
    nominal = {name: table[8] for name, (table, _) in process.items()}
    sigma = statistics.stdev(samples) / statistics.mean(samples)
    low = min(nominal[name] for name in CROSSINGS) * (1 - 3 * sigma)
    high = max(nominal[name] for name in CROSSINGS) * (1 + 3 * sigma)
    spread = high / low
    base_limit = (trim.CODES - 1) / (spread - 1)
    base_units, bit_units = trim_weights()
    covered, top_at_code0, bottom_at_code15 = weights_cover(process["tt"][0], low, high)
    step = max(trim.largest_step(table) / table[0] for table, _ in process.values())
    core_low, core_high = process["tt_low_r"], process["tt_high_r"]
    exponent = (math.log(core_high[0][8] / core_low[0][8])
                / math.log((core_high[1] / core_high[0][8]) / (core_low[1] / core_low[0][8])))

    lines = ["# Untrimmed bias spread", "",
             "Generated by tb/spread.py (`python3 -m tb.spread`) from design/bias.spice with ngspice; "
             "do not edit by hand.", "",
             "## 1 Monitor current before trim", "",
             f"The table below gives the monitor current at 27 C and 1.8 V for codes 0, 8 and 15, "
             f"with the ratio of code 8 to the {trim.TARGET_A * 1e6:.0f} uA target.", "",
             "| Case | Code 0 uA | Code 8 uA | Code 15 uA | Code 8 / target |", "|---|---|---|---|---|"]
    for name, _, _ in CASES:
        table = process[name][0]
        lines.append(f"| {name} | {table[0] * 1e6:.3f} | {table[8] * 1e6:.3f} | {table[15] * 1e6:.3f} | "
                     f"{table[8] / trim.TARGET_A:.4f} |")
    lines += ["", "## 2 Trim range", "",
              f"Mismatch was drawn in {args.samples} samples at tt. The range below adds three sigma of "
              "mismatch at both ends of the five crossings (tt and slow or fast transistors with low or high "
              "resistors); tt_low_r and tt_high_r give the resistor exponent only.", "",
              "| Quantity | Value |", "|---|---|",
              f"| Mismatch sigma of the monitor at code 8 | {100 * sigma:.3f} % |",
              f"| Lowest untrimmed current, less three sigma | {low * 1e6:.3f} uA |",
              f"| Highest untrimmed current, plus three sigma | {high * 1e6:.3f} uA |",
              f"| Whole spread | {spread:.4f} |",
              f"| Current against resistor, exponent | {exponent:.3f} |",
              f"| Largest base for the spread | {base_limit:.1f} units |",
              f"| Weights in design/bias.spice | {base_units:g} + {', '.join(f'{bit:g}' for bit in bit_units)} units |",
              f"| Code 0 on the highest part | {top_at_code0 * 1e6:.3f} uA |",
              f"| Code 15 on the lowest part | {bottom_at_code15 * 1e6:.3f} uA |",
              f"| Largest step, relative to code 0 | {100 * step:.2f} % |",
              f"| Largest rounding | {50 * step:.2f} % |", "",
              ("The end codes reach the target from both ends of the spread." if covered else
               "The end codes do not reach the target from both ends of the spread."),
              "", f"The run took {time.process_time() - started:.0f} s of CPU.", ""]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines))
    print("\n".join(lines))
    if not covered or step > STEP_LIMIT or step / 2 > ROUNDING_LIMIT or base_units > base_limit:
        raise SystemExit("error: the trim weights do not cover the measured spread")


if __name__ == "__main__":
    main()
