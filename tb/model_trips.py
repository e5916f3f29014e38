# ==============================================================================
# model_trips.py : comparator trip points of every stage and the flash
# ==============================================================================
"""Trip points as differential stage-input voltages, from the comparator bench's trip search."""

import re
import resource
import subprocess

import numpy as np

from model.bench import ROOT, Corner, fail, figure
from model.spice import SimulationError

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
DECK      = ROOT / "tb" / "comparator.spice"
NOMINAL   = {"high": 200.0, "low": -200.0, "fhigh": 400.0, "fmiddle": 0.0, "flow": -400.0}    # mV
STAGE_MV  = re.compile(r"^stage trips in mV, high a b, low a b:((?:\s+\S+){4})\s*$", re.M)
FLASH_MV  = re.compile(r"^flash trips in mV, high middle low:((?:\s+\S+){3})\s*$", re.M)
STEP_MV   = re.compile(r"^largest fine step in mV: (\S+)\s*$", re.M)
LOADS     = re.compile(r"^(xmdac[ab]|rvg[ab]|rout[ab])\s", re.I)

# lines of ngspice's output that void a batch run
FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find a valid modelname|"
                   r"is not a valid .* line|^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed", re.I | re.M)


# ------------------------------------------------------------------------------
# Plain decks under the sign-off's header and netlist
# ------------------------------------------------------------------------------
def command_deck(corner, text, title):
    """A plain deck with its .lib and design includes replaced by the corner's header and netlist.

    The deck's own vdd is set to the corner's, because its line comes after the header's.
    """
    body = text.split("\n", 1)[1]
    body, count = re.subn(r"(?im)^\.lib\s.*\n", "", body)
    body, included = re.subn(r"(?im)^\.include\s+\S*design/\S+\s*\n", "", body)
    body, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd = {corner.vdd:g}", body)
    if count != 1 or included == 0 or supplies != 1:
        raise SimulationError("the deck's .lib, design includes or vdd parameter are not where expected")
    return f"{title}\n{corner.includes()}{body}"


def run_batch(corner, text, name):
    """Run a deck in `ngspice -b` in a child process; its printed lines, or SimulationError."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    corner.folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.folder, capture_output=True, text=True)
    printed = done.stdout + done.stderr
    log.write_text(printed)
    fatal = [match.group(0) for match in FATAL.finditer(printed)]
    if done.returncode != 0 or fatal:
        detail = "; ".join(line.strip() for line in printed.splitlines() if FATAL.search(line))
        raise SimulationError(f"{deck.name} exited {done.returncode}: {detail[:400] or 'see ' + str(log)}")
    return printed


def cpu_seconds():
    """CPU time of this process and its finished children."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


# ------------------------------------------------------------------------------
# Trip search
# ------------------------------------------------------------------------------
def trip_deck(corner):
    """The comparator bench without its decision-time run and the MDACs that load it for that run.

    The MDACs hang on the decision latches' DAC drivers only, so the trips stay the bench's.
    """
    lines = command_deck(corner, DECK.read_text(), f"trip points of the comparators at {corner.name}").split("\n")
    titles = [index for index, line in enumerate(lines) if line.startswith("* Decision time")]
    if len(titles) != 1 or not lines[titles[0] - 1].startswith("* ----") or ".endc" not in lines:
        raise SimulationError("the comparator deck's decision-time section is not where expected")
    start, end = titles[0] - 1, lines.index(".endc")
    kept, dropping = [], False
    for line in lines[:start] + lines[end:]:
        dropping = bool(LOADS.match(line)) or (dropping and line.startswith("+"))
        if not dropping:
            kept.append(line)
    if len(kept) != start + len(lines) - end - 8:
        raise SimulationError("the comparator deck's MDAC loads are not where expected")
    return "\n".join(kept)


def run(corner):
    printed = run_batch(corner, trip_deck(corner), "model_trips")
    stage, flash, step = STAGE_MV.search(printed), FLASH_MV.search(printed), STEP_MV.search(printed)
    if not stage or not flash or not step:
        raise SimulationError("the comparator deck printed no trip points")

    # A trip near a breakpoint of the coarse ramp leaves a wide fine step, and the trip is then
    # known only to half that step, so the step is shown with the figures.
    print(f"largest fine step {float(step.group(1)):.2f} mV", flush=True)
    high_a, high_b, low_a, low_b = (float(word) for word in stage.group(1).split())
    flash_high, flash_middle, flash_low = (float(word) for word in flash.group(1).split())

    # Each printed trip is the error against its nominal threshold in the differential
    # input of its drive, b's included (the deck negates the b ramp and its center alike).
    results = {}
    for stage_number in range(1, 7):
        odd = stage_number % 2 == 1
        results[f"stage{stage_number}_trip_high_mv"] = NOMINAL["high"] + (high_a if odd else high_b)
        results[f"stage{stage_number}_trip_low_mv"] = NOMINAL["low"] + (low_a if odd else low_b)
    results["flash_trip_high_mv"] = NOMINAL["fhigh"] + flash_high
    results["flash_trip_middle_mv"] = NOMINAL["fmiddle"] + flash_middle
    results["flash_trip_low_mv"] = NOMINAL["flow"] + flash_low
    return results


def main():
    corner = Corner.from_environment()
    try:
        results = run(corner)
    except (SimulationError, ValueError) as error:
        fail(str(error))
    for name, value in results.items():
        figure(name, value, "mV")
    print(f"cpu {cpu_seconds():.1f} s", flush=True)
    missing = [name for name, value in results.items() if not np.isfinite(value)]
    if len(results) != 15 or missing:
        fail("no value for " + (", ".join(missing) or "every trip point"))


if __name__ == "__main__":
    main()
