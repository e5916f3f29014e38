# ==============================================================================
# logic_after.py : converter logic in Icarus after a record without bridges
# ==============================================================================
"""The converter record with the logic run after the analog transient instead of in d_cosim."""

import argparse
import re
import resource
import subprocess
import sys

import numpy as np

from model import measure
from model.bench import ROOT, Corner, fail, figure
from tb import converter

BRIDGE_DELAY = 1e-9                      # XSPICE default of adc_bridge, d_cosim and dac_bridge
EDGE         = 1e-9                      # dac_bridge default rise and fall time


# ------------------------------------------------------------------------------
# Record without bridges
# ------------------------------------------------------------------------------
def record_without_logic(corner, code, options):
    deck = converter.deck_text(corner, corner.folder / "unused.vvp", code, options=options)
    deck = deck.split("abridge [", 1)[0] + ".end\n"
    path = corner.folder / "record_without_logic.spice"
    path.write_text(deck)
    out = corner.folder / "record_without_logic.npz"
    outputs = re.compile(r"v\((code\d|valid)\)")
    nodes = [name for name in converter.RECORD_NODES if not outputs.match(name)]
    done = subprocess.run([sys.executable, "-m", "model.spice", str(path), str(out),
                           f"tran {converter.STEP:.6g} {converter.STOP:.6g}", *nodes],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"record run: {done.stderr.strip()[-400:]}")
    return out


# ------------------------------------------------------------------------------
# Logic on the digits
# ------------------------------------------------------------------------------
def port(name):
    """The align port bit that a bridged node drives."""
    digit = re.match(r"(dh|dl)(\d)$", name)
    if digit:
        return f"{digit.group(1)}[{int(digit.group(2)) - 1}]"
    return {"clk": "clk", "pd": "pd", "fhi": "flash[0]", "fmid": "flash[1]", "flo": "flash[2]"}[name]


def stimulus(data, vdd):
    """A test bench that replays every input as adc_bridge posts it: the level at each accepted
    point against vdd/2, changed one bridge delay later."""
    time = data["time"]
    first, events = [], []
    for name in converter.LOGIC_INPUTS:
        state = (data[f"v({name})"] >= vdd / 2).astype(int)
        first.append(f"  {port(name)} = {state[0]};")
        for index in np.nonzero(state[1:] != state[:-1])[0] + 1:
            events.append((int(round((time[index] + BRIDGE_DELAY) * 1e12)), port(name), state[index]))
    lines = ["`timescale 1ns / 1ps", "module replay;",
             "  logic clk, pd;", "  logic [5:0] dh, dl;", "  logic [2:0] flash;",
             "  wire [7:0] code;", "  wire valid;", "",
             "  align dut (.clk(clk), .pd(pd), .dh(dh), .dl(dl), .flash(flash), .code(code), .valid(valid));", "",
             '  initial begin $timeformat(-12, 0, "", 0); $monitor("%t %b %b", $realtime, code, valid); end', "",
             "  initial begin", *first]
    now = 0
    for when, target, level in sorted(events):
        if when > now:
            lines.append(f"    #{(when - now) / 1000:.3f};")
            now = when
        lines.append(f"  {target} = {level};")
    lines += ["  #10 $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def logic_outputs(folder, data, vdd):
    """Code and valid as dac_bridge would drive them from the logic's changes."""
    bench = folder / "replay.sv"
    bench.write_text(stimulus(data, vdd))
    vvp = folder / "replay.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(bench), str(ROOT / "rtl/align.sv")],
                           capture_output=True, text=True)
    if built.returncode != 0:
        fail(f"iverilog: {built.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    changes = [line.split() for line in done.stdout.splitlines() if re.match(r"\s*\d+ [01xz]{8} [01xz]$", line)]
    if done.returncode != 0 or not changes:
        fail("the replayed logic printed no output")

    time = data["time"]
    waves = {}
    for bit, name in enumerate(converter.LOGIC_OUTPUTS):
        level, times, volts = 0.0, [time[0]], [0.0]
        for when, code, valid in changes:
            value = (code + valid)[bit]
            new = vdd if value == "1" else 0.0 if value == "0" else vdd / 2
            if new != level:
                start = int(when) * 1e-12 + BRIDGE_DELAY
                times += [start, start + EDGE]
                volts += [level, new]
                level = new
        times.append(time[-1] + EDGE)
        volts.append(level)
        waves[f"v({name})"] = np.interp(time, times, volts)
    return waves


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="converter record with the logic run afterwards")
    parser.add_argument("--code", type=int, help="trim code; the record runs without bridges at this code")
    parser.add_argument("--record", help="an .npz record of the bench instead, to check the replay")
    parser.add_argument("--options", default=converter.OPTIONS, help="ngspice options other than reltol")
    args = parser.parse_args(argv)
    if (args.code is None) == (args.record is None):
        fail("give either --code or --record")

    corner = Corner.from_environment()
    path = args.record or record_without_logic(corner, args.code, args.options)
    with np.load(path) as saved:
        data = {name: saved[name] for name in saved.files}
    own = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("record_cpu_s", own.ru_utime + own.ru_stime, "s")
    data.update(logic_outputs(corner.folder, data, corner.vdd))

    delay, spread = converter.aperture(data, corner.vdd)
    figure("aperture_ns", delay * 1e9, "ns")
    figure("aperture_spread_ns", spread * 1e9, "ns")
    codes, instants, failures, rise_cycles, extra = converter.read_record(data, corner.vdd, delay)
    print("codes: " + " ".join(map(str, codes)), flush=True)
    if failures:
        fail("; ".join(failures))
    volts = converter.AMPLITUDE * np.sin(2 * np.pi * converter.F_IN * (instants - converter.SINE_START))
    converter.print_codes(instants, volts, codes)
    figure("valid_rise_cycles", rise_cycles)
    for name, value in extra.items():
        figure(name, value)
    figure("code_error_lsb", measure.code_error(codes, volts), "LSB")
    figure("power_mw", converter.power(data, instants[0], instants[-1]) * 1e3, "mW")


if __name__ == "__main__":
    main()
