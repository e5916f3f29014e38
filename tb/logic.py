# ==============================================================================
# logic.py : logic bench and reset test under Icarus
# ==============================================================================
"""Runs tb/align_check.sv on the model's vectors and tb/align_reset.sv, and prints their counts."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "align.sv"
VECTORS = ROOT / "tests" / "cases" / "align_vectors.txt"
TIMEOUT = 300    # s, each compile or simulation

BENCHES = {
    "check": (ROOT / "tb" / "align_check.sv", [f"+vectors={VECTORS}"],
              ["rows", "checked", "invalid_codes", "failures"]),
    "reset": (ROOT / "tb" / "align_reset.sv", [],
              ["releases", "reset_errors", "wake_errors", "unknown_outputs"]),
}
NUMBER = re.compile(r"^([a-z_]+) = (-?\d+)$")


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        sys.exit(f"{command[0]} timed out after {TIMEOUT} s")
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.exit(f"{' '.join(map(str, command))} exited with {result.returncode}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, (bench, plusargs, expected) in BENCHES.items():
        image = folder / f"{name}.vvp"
        run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(bench)], folder)
        found = {}
        for line in run(["vvp", "-n", str(image), *plusargs], folder).splitlines():
            match = NUMBER.match(line.strip())
            if match:
                found[match.group(1)] = int(match.group(2))
            else:
                print(line)
        missing = [key for key in expected if key not in found]
        if missing:
            sys.exit(f"{bench.name} printed no {', '.join(missing)}")
        figures.update(found)

    print()
    for key, value in figures.items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    main()
