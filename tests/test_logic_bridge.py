# ==============================================================================
# test_logic_bridge.py : the converter bench's bridged logic gives known codes in ngspice
# ==============================================================================
"""Known-answer run of rtl/align.sv through the converter bench's own bridges in ngspice.

Every digit and flash input is a voltage source; three patterns follow one another, and the code
read after each is held against the correction sum written out here. A bridge in the wrong bit
order (stage 1 wired to the weight of stage 6) gives another code for each pattern.
"""
import shutil
import subprocess

import numpy as np
from tb import converter

VDD = 1.8
PERIOD = 100e-9          # the logic is ideal here, so a faster clock than the converter's is kept short
PD_HIGH = 150e-9
STOP = 6.3e-6
# (stage digits as (dh, dl) for stages 1 to 6, flash inputs (fhi, fmid, flo)), change time, read time
PATTERNS = [
    ([(1, 1), (0, 0), (1, 0), (1, 1), (0, 0), (0, 1)], (1, 1, 1), 0.0, 4.1e-6),
    ([(0, 1), (1, 1), (0, 0), (0, 1), (1, 1), (1, 1)], (0, 0, 1), 4.225e-6, 5.1e-6),
    ([(1, 1), (0, 1), (0, 1), (0, 1), (0, 1), (0, 1)], (0, 1, 1), 5.225e-6, 6.1e-6),
]
WEIGHTS = [64, 32, 16, 8, 4, 2]


def expected(digits, flash):
    """Output code of the alignment and correction: 126 + sum of w (d - 1) + flash code, clipped."""
    total = 126 + sum(w * (dh + dl - 1) for w, (dh, dl) in zip(WEIGHTS, digits)) + sum(flash)
    return min(max(total, 0), 255)


def pwl_of(levels):
    """A source that takes each pattern's level from its change time on."""
    points = []
    for (level, start) in levels:
        if points:
            points += [f"{start - 1e-9:.6g} {points[-1].split()[1]}"]
        points += [f"{start:.6g} {VDD * level:.4g}"]
    return "pwl(" + " ".join(points) + ")"


def deck(vvp, out):
    lines = ["* known-answer run of the bridged alignment logic",
             f"vclk clk 0 pulse(0 {VDD} {PERIOD / 2:.6g} 1n 1n {PERIOD / 2 - 1e-9:.6g} {PERIOD:.6g})",
             f"vpd pd 0 pulse({VDD} 0 {PD_HIGH:.6g} 1n 1n 1 2)"]
    for stage in range(1, 7):
        for side, index in (("dh", 0), ("dl", 1)):
            levels = [(digits[stage - 1][index], start) for digits, _, start, _ in PATTERNS]
            lines.append(f"v{side}{stage} {side}{stage} 0 {pwl_of(levels)}")
    for position, name in enumerate(converter.FLASH):
        levels = [(flash[position], start) for _, flash, start, _ in PATTERNS]
        lines.append(f"v{name} {name} 0 {pwl_of(levels)}")
    lines.append(converter.logic_text(VDD, vvp))
    nodes = " ".join(f"v({name})" for name in converter.LOGIC_OUTPUTS)
    lines += [".control", "set num_threads=1", f"tran 1n {STOP:.6g}", "set wr_singlescale",
              f"wrdata {out} {nodes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_bridged_logic_gives_known_codes(tmp_path):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is missing"
    vvp = converter.compile_logic(tmp_path)
    out = tmp_path / "codes.txt"
    (tmp_path / "bridge.spice").write_text(deck(vvp, out))
    done = subprocess.run(["ngspice", "-b", "bridge.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "can not be reused" not in done.stdout + done.stderr
    table = np.loadtxt(out)
    time, columns = table[:, 0], table[:, 1:]
    for digits, flash, _, read in PATTERNS:
        row = np.searchsorted(time, read)
        bits = [int(round(level / VDD)) for level in columns[row]]
        code = sum(bit << (7 - position) for position, bit in enumerate(bits[:8]))
        assert bits[8] == 1, f"valid is low at {read * 1e6:.2f} us"
        assert code == expected(digits, flash), f"at {read * 1e6:.2f} us: code {code}, expected {expected(digits, flash)}"


def test_known_answers_tell_stage_order_apart():
    """Each pattern's code changes when the stages are taken in reverse, so the test sees a flipped bridge."""
    for digits, flash, _, _ in PATTERNS:
        assert expected(digits[::-1], flash) != expected(digits, flash)
