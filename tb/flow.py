# ==============================================================================
# flow.py : align through the stock flow, timed per corner
# ==============================================================================
"""Runs align through the kit's stock OpenROAD flow in a fresh folder, then times the routed
block at the slow and at the fast Liberty corner, each in an OpenROAD session of its own."""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from model.bench import ROOT, fail, figure

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB_DIR = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
TIMING = ROOT / "flow/timing.tcl"
STAGES = "logs/sky130hd/align/base"
RESULTS = "results/sky130hd/align/base"
REPORTS = "reports/sky130hd/align/base"
THREADS = 1
FLOW_MINUTES = 20
TIMING_MINUTES = 5

# the flow's SLOW_LIB_FILES and FAST_LIB_FILES
CORNERS = {"slow": LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib",
           "fast": LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def run_folder():
    given = os.environ.get("SIGNOFF_DIR")
    folder = Path(given) if given else ROOT / "build/flow"
    folder.mkdir(parents=True, exist_ok=True)
    for part in ("orfs", "timing", "flow.log"):
        path = folder / part
        if path.is_dir():
            shutil.rmtree(path)
        elif path.exists():
            path.unlink()
    return folder.resolve()


# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
def run_flow(work):
    log = work.parent / "flow.log"
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={FLOW_HOME}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    with log.open("w") as handle:
        try:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            fail(f"the flow ran past {FLOW_MINUTES} minutes (log: {log})")
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        fail(f"the flow failed with exit code {done.returncode} (log: {log})\n" + "\n".join(tail))
    for name in ("6_final.odb", "6_final.spef"):
        if not (work / RESULTS / name).is_file():
            fail(f"the flow left no {name}")


def route_violations(work):
    """Violations of the final detailed route, from the router's metrics and its report."""
    metrics = work / STAGES / "5_2_route.json"
    report = work / REPORTS / "5_route_drc.rpt"
    if not metrics.is_file() or not report.is_file():
        fail(f"detailed route left no {'metrics' if not metrics.is_file() else 'violation report'}")
    count = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        fail("the route metrics hold no detailedroute__route__drc_errors")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    if listed != count:
        fail(f"the route metrics give {count} violations and the report lists {listed}")
    return count


# ------------------------------------------------------------------------------
# Timing, one corner a session
# ------------------------------------------------------------------------------
def time_corner(work, folder, corner):
    reports = folder / "timing" / corner
    reports.mkdir(parents=True)
    environment = dict(os.environ, ALIGN_LIB=str(CORNERS[corner]), ALIGN_ODB=str(work / RESULTS / "6_final.odb"),
                       ALIGN_SPEF=str(work / RESULTS / "6_final.spef"), ALIGN_SDC=str(SDC),
                       ALIGN_REPORTS=str(reports))
    log = reports / "openroad.log"
    try:
        done = subprocess.run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(TIMING)],
                              env=environment, capture_output=True, text=True, timeout=TIMING_MINUTES * 60)
    except subprocess.TimeoutExpired:
        fail(f"timing at {corner} ran past {TIMING_MINUTES} minutes")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"timing at {corner} failed with exit code {done.returncode} (log: {log})")

    found = {}
    for name, value in re.findall(r"^figure (\w+) (\S+)$", done.stdout, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            fail(f"timing at {corner}: {name} reads '{value}'")
    needed = ["check_setup_clean", "recovery_checks_enabled", "setup_slack", "hold_slack",
              "recovery_slack", "removal_slack", "cells", "area_um2", "die_area_um2"]
    missing = [name for name in needed if name not in found]
    if missing:
        fail(f"timing at {corner} gave no {', '.join(missing)} (log: {log})")
    if found["check_setup_clean"] != 1:
        fail(f"check_setup at {corner} found unconstrained parts ({reports / 'check_setup.rpt'})")
    if found["recovery_checks_enabled"] != 1:
        fail(f"recovery and removal checks are off at {corner}")
    for name in ("setup_slack", "hold_slack", "recovery_slack", "removal_slack"):
        if not math.isfinite(found[name]) or abs(found[name]) >= 1e29:
            fail(f"timing at {corner}: {name} is {found[name]}, so no path was timed")
    return found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    for path in (FLOW_HOME / "Makefile", CONFIG, SDC, TIMING, *CORNERS.values()):
        if not path.is_file():
            fail(f"missing {path}")
    folder = run_folder()
    work = folder / "orfs"
    run_flow(work)
    violations = route_violations(work)
    timed = {corner: time_corner(work, folder, corner) for corner in CORNERS}

    figure("route_violations", violations, "count")
    for corner, found in timed.items():
        figure(f"setup_slack_{corner}_ns", min(found["setup_slack"], found["recovery_slack"]), "ns")
        figure(f"hold_slack_{corner}_ns", min(found["hold_slack"], found["removal_slack"]), "ns")
    layout = timed["slow"]
    figure("area_um2", layout["area_um2"], "um2")
    figure("die_area_um2", layout["die_area_um2"], "um2")
    figure("cells", layout["cells"], "count")


if __name__ == "__main__":
    main()
