# ==============================================================================
# record_cpu.py : CPU time of stretches of the converter record
# ==============================================================================
"""Runs the converter's record deck, logic included, and prints the CPU time, time points and
Newton iterations at marks along it, so that simulator settings can be compared on one stretch."""

import argparse
import re
import resource

import numpy as np

from model.bench import Corner, fail
from model.spice import Session, SimulationError
from tb import converter

# ------------------------------------------------------------------------------
# Marks
# ------------------------------------------------------------------------------
# Ten cycles after pd, the start of the sine, and ten cycles of the sine
MARKS = [converter.PD_HIGH + 10 * converter.PERIOD, converter.SINE_START,
         converter.SINE_START + 10 * converter.PERIOD]

COUNTS = {"points": "Accepted timepoints", "rejected": "Rejected timepoints", "iterations": "Transient iterations"}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime


def counts(session):
    printed = "\n".join(session.command("rusage all"))
    found = {}
    for name, label in COUNTS.items():
        match = re.search(rf"{label}\s*=\s*(\d+)", printed)
        found[name] = int(match.group(1)) if match else -1
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time along the converter record")
    parser.add_argument("--code", type=int, required=True, help="trim code, from a trim run at the corner")
    parser.add_argument("--step", type=float, default=converter.STEP, help="tran TSTEP in seconds")
    parser.add_argument("--reltol", type=float, default=converter.RELTOL)
    parser.add_argument("--options", help="replaces the deck's .option line, e.g. 'klu reltol=1e-3 trtol=14'")
    parser.add_argument("--marks", type=float, nargs="+", default=MARKS, help="times in s, the last ends the run")
    parser.add_argument("--edit", nargs=2, action="append", default=[], metavar=("OLD", "NEW"),
                        help="replace text in the deck, e.g. a bridge model's parameters")
    parser.add_argument("--times", help="keep the time points in this .npy file")
    args = parser.parse_args(argv)

    corner = Corner.from_environment()
    vvp = converter.compile_logic(corner.folder)
    deck = converter.deck_text(corner, vvp, args.code, args.reltol)
    if args.options:
        deck, replaced = re.subn(r"^\.option .*$", f".option {args.options}", deck, count=1, flags=re.M)
        if replaced != 1:
            fail("the deck has no .option line")
    for old, new in args.edit:
        if old not in deck:
            fail(f"the deck has no '{old}'")
        deck = deck.replace(old, new)
    path = corner.folder / "record_cpu.spice"
    path.write_text(deck)

    session = Session()
    start = cpu_seconds()
    try:
        session.load(path)
        read = cpu_seconds() - start
        print(f"read_cpu_s = {read:.1f}", flush=True)
        session.command("save " + " ".join(converter.RECORD_NODES))
        last = cpu_seconds()
        previous = {name: 0 for name in COUNTS}
        for index, mark in enumerate(sorted(args.marks)):
            session.command("delete all")
            session.command(f"stop when time > {mark:.6g}")
            session.command(f"tran {args.step:.6g} {converter.STOP:.6g}" if index == 0 else "resume")
            now, found = cpu_seconds(), counts(session)
            reached = session.vector("time")[-1]
            print(f"mark {mark * 1e6:.2f} us: reached {reached * 1e6:.3f} us  cpu {now - last:8.1f} s  "
                  + "  ".join(f"{name} {found[name] - previous[name]}" for name in COUNTS), flush=True)
            last, previous = now, found
        if args.times:
            np.save(args.times, session.vector("time"))
    except SimulationError as error:
        fail(str(error))
    print(f"total_cpu_s = {cpu_seconds():.1f}", flush=True)


if __name__ == "__main__":
    main()
