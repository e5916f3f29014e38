# ==============================================================================
# test_devices_schematic.py : net lookup on the schematic at tt
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.schematic
def test_lookup_by_nets_reads_as_by_name(tmp_path):
    """The trim bench at tt writes the corner's header and netlist; a second process reads both ways."""
    out = tmp_path / "trim"
    subprocess.run(["signoff", "sim", "signoff/drumlin.toml", "trim", "--corner", "tt", "--samples", "0",
                    "--at", "vdd=1.8", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    runs = sorted(out.glob("spec/trim/tt*"))
    assert runs, "the sign-off left no trim run"
    environment = dict(os.environ, SIGNOFF_HEADER=str(runs[0] / "header.spice"),
                       SIGNOFF_NETLIST=str(runs[0] / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, "-m", "tests.schematic_lookup"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "devices 41, largest relative difference" in result.stdout
