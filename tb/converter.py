# ==============================================================================
# converter.py : whole-converter bench, trim, aperture run and sine record
# ==============================================================================
"""Converter bench: trims the part, measures the aperture delay, converts a coherent sine."""

import math
import resource
import subprocess
import sys

import numpy as np

from model import measure, trim
from model.bench import REFERENCE_SOURCES, ROOT, Corner, figure, fail, run_corner, trim_part
from model.spice import Session, SimulationError

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
PERIOD = 200e-9
SAMPLES = 64
CYCLES = 13
F_IN = CYCLES / SAMPLES / PERIOD          # 1.015625 MHz
AMPLITUDE = 0.8 * 10 ** (-0.5 / 20)       # V peak differential, -0.5 dBFS
PD_HIGH = 0.4e-6
WAKE_CYCLES = 32
LATENCY = 4                               # rising edges from a sample's p1 to its code
STOP = PD_HIGH + (WAKE_CYCLES + LATENCY + SAMPLES + 1) * PERIOD
SOURCE_OHMS = 50.0

# Aperture run: (level V, slope V/s) at successive stage-1 sampling edges
APERTURE_CYCLES = 3
APERTURE_POINTS = [(0.0, 1e6), (0.0, 5e6), (-0.5, 1e6), (-0.5, 5e6), (0.5, 1e6), (0.5, 5e6)]
RAMP_BEFORE, RAMP_AFTER = 30e-9, 20e-9

SUPPLIES = ["vsupa", "vsupd"]
TRIMS = ["vtrim3", "vtrim2", "vtrim1", "vtrim0"]
DIGITS = ["dh1", "dl1", "dh2", "dl2", "dh3", "dl3", "dh4", "dl4", "dh5", "dl5", "dh6", "dl6"]
FLASH = ["fhi", "fmid", "flo"]
CODE = [f"code{bit}" for bit in range(7, -1, -1)]


def deck_text(corner, vvp=None, code=0):
    """The bench deck. With vvp it is the record run: trimmed, pd pulse, sine and the logic."""
    vdd = corner.vdd
    trim_bits = dict(zip((3, 2, 1, 0), trim.bits(code)))
    amplitude = AMPLITUDE / 2 if vvp else 0.0
    pd_source = f"pulse({vdd:.4g} 0 {PD_HIGH:.6g} 1n 1n 1 2)" if vvp else "0"
    digits_in = " ".join(DIGITS)
    return f"""* drumlin-pipe converter bench at {corner.name}
{corner.includes()}.include "{ROOT}/design/adc_core.spice"

* ------------------------------------------------------------------------------
* Supplies, references and bias pins
* ------------------------------------------------------------------------------
vsupa  vdda_s  0  {vdd}
rsupa  vdda_s  vdda  0.2
vsupd  vddd_s  0  {vdd}
rsupd  vddd_s  vddd  0.2
{REFERENCE_SOURCES}
viref  iref_s  0  {vdd}
iiref  iref_s  iref  10u
vmon   mon  0  0.9
vtrim3 t3s 0 {vdd * trim_bits[3]:.4g}
rtrim3 t3s trim3 1k
vtrim2 t2s 0 {vdd * trim_bits[2]:.4g}
rtrim2 t2s trim2 1k
vtrim1 t1s 0 {vdd * trim_bits[1]:.4g}
rtrim1 t1s trim1 1k
vtrim0 t0s 0 {vdd * trim_bits[0]:.4g}
rtrim0 t0s trim0 1k

* ------------------------------------------------------------------------------
* Clock, power-down and input, each through its source impedance
* ------------------------------------------------------------------------------
vclk  clk_s  0  pulse(0 {vdd} {PERIOD / 4:.6g} 1n 1n {PERIOD / 2 - 1e-9:.6g} {PERIOD:.6g})
rclk  clk_s  clk  50
vpd   pd_s  0  {pd_source}
rpd   pd_s  pd  1k
vsinp inp_a  0      sin(0.9 {amplitude:.6g} {F_IN:.8g} 0 0 0)
vrmpp inp_s  inp_a  pwl(0 0 1 0)
rinp  inp_s  inp  {SOURCE_OHMS}
vsinn inn_a  0      sin(0.9 {-amplitude:.6g} {F_IN:.8g} 0 0 0)
vrmpn inn_s  inn_a  pwl(0 0 1 0)
rinn  inn_s  inn  {SOURCE_OHMS}

* ------------------------------------------------------------------------------
* Converter core and its logic
* ------------------------------------------------------------------------------
xcore vdda 0 vddd 0 inp inn vrefp vrefn vcm iref clk pd trim3 trim2 trim1 trim0 mon
+     {digits_in} fhi fmid flo  adc_core
{logic_text(vdd, vvp) if vvp else ""}.end
"""


# Inputs of rtl/align.sv in port order. d_cosim under Icarus takes each vector port most
# significant bit first: the first node given to dh[5:0] goes to dh[5], which is stage 6.
LOGIC_INPUTS = ["clk", "pd", *(f"dh{stage}" for stage in range(6, 0, -1)),
                *(f"dl{stage}" for stage in range(6, 0, -1)), "flo", "fmid", "fhi"]
LOGIC_OUTPUTS = CODE + ["valid"]          # code[7] first, then valid


def logic_text(vdd, vvp):
    """Bridges and the alignment logic, last in the deck so that the analog devices keep their draws."""
    digital = " ".join(f"b_{name}" for name in LOGIC_INPUTS)
    outputs = " ".join(f"b_{name}" for name in LOGIC_OUTPUTS)
    return f"""abridge [{" ".join(LOGIC_INPUTS)}] [{digital}] tologic
.model tologic adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g})
alogic [{digital}] [{outputs}] align
.model align d_cosim simulation="ivlng" sim_args=["{vvp}"]
aout [{outputs}] [{" ".join(LOGIC_OUTPUTS)}] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g})
"""


def compile_logic(folder):
    vvp = folder / "align.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/align.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"iverilog: {done.stderr.strip()}")
    return vvp


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def clock_edges(session, rising=True):
    vdd = session.value("v(vdda)")
    return measure.crossings(session.vector("time"), session.vector("v(clk)"), vdd / 2, rising)


def edges_of(session, node, rising, vdd):
    return measure.crossings(session.vector("time"), session.vector(f"v({node})"), vdd / 2, rising)


def pwl(points):
    return "[ " + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + " ]"


def aperture_run(session, vdd):
    """Two slopes at three levels; returns (delay s, spread s)."""
    cycles = APERTURE_CYCLES + len(APERTURE_POINTS) + 1
    nominal = [(APERTURE_CYCLES + k) * PERIOD + PERIOD / 4 + PERIOD / 2 for k in range(len(APERTURE_POINTS))]
    points = [(0.0, 0.0)]
    for (level, slope), edge in zip(APERTURE_POINTS, nominal):
        points += [(edge - PERIOD / 2 + 20e-9, level - slope * RAMP_BEFORE), (edge - RAMP_BEFORE, level - slope * RAMP_BEFORE),
                   (edge + RAMP_AFTER, level + slope * RAMP_AFTER)]
    points.append((cycles * PERIOD, 0.0))
    session.command(f"alter @vrmpp[pwl] = {pwl([(t, v / 2) for t, v in points])}")
    session.command(f"alter @vrmpn[pwl] = {pwl([(t, -v / 2) for t, v in points])}")
    session.command("save time v(clk) v(vdda) v(xcore.p1e) v(xcore.p2) v(xcore.r12p) v(xcore.r12n) v(dh1) v(dl1) v(vrefp) v(vrefn)")
    session.command(f"tran 0.1n {cycles * PERIOD:.6g}")

    time = session.vector("time")
    p1e_fall = edges_of(session, "xcore.p1e", False, vdd)
    p2_fall = edges_of(session, "xcore.p2", False, vdd)
    source, slopes, held, levels = [], [], [], []
    for (level, slope), edge in zip(APERTURE_POINTS, nominal):
        sample = p1e_fall[np.argmin(np.abs(p1e_fall - edge))]
        if abs(sample - edge) > 20e-9:
            fail(f"no p1e edge near {edge * 1e9:.1f} ns")
        end = p2_fall[p2_fall > sample][0] - 1e-9
        residue = float(measure.at(time, session.vector("v(xcore.r12p)") - session.vector("v(xcore.r12n)"), end)[0])
        dh = measure.logic(measure.at(time, session.vector("v(dh1)"), end), vdd)[0]
        dl = measure.logic(measure.at(time, session.vector("v(dl1)"), end), vdd)[0]
        if dh is None or dl is None:
            fail("the stage-1 digit is unknown in the aperture run")
        vref = float(measure.at(time, session.vector("v(vrefp)") - session.vector("v(vrefn)"), end)[0])
        source.append(level + slope * (sample - edge))
        slopes.append(slope)
        held.append((residue + (dh + dl - 1) * vref) / 2)
        levels.append(level)

    delays = []
    for level in sorted(set(levels)):
        chosen = [k for k, value in enumerate(levels) if value == level]
        delay, _ = measure.aperture_delay([source[k] for k in chosen], [slopes[k] for k in chosen], [held[k] for k in chosen])
        delays.append(delay)
    session.command(f"alter @vrmpp[pwl] = {pwl([(0, 0), (1, 0)])}")
    session.command(f"alter @vrmpn[pwl] = {pwl([(0, 0), (1, 0)])}")
    return float(np.mean(delays)), float(max(delays) - min(delays))


RECORD_NODES = ["time", "v(clk)", "v(pd)", "v(vdda)", "v(vddd)", "v(vrefp)", "v(vrefn)", "v(vcm)", "v(iref)", "v(mon)",
                "v(xcore.p1e)", "v(xcore.st1)", "v(valid)", *(f"v({name})" for name in CODE + FLASH),
                "vsupa#branch", "vsupd#branch", "vrefps#branch", "vrefns#branch", "vcms#branch", "vmon#branch"]


def sine_run(corner, vvp, code):
    """The record, in a process of its own: Icarus under d_cosim runs once per process."""
    deck = corner.folder / "record.spice"
    deck.write_text(deck_text(corner, vvp, code))
    out = corner.folder / "record.npz"
    done = subprocess.run([sys.executable, "-m", "model.spice", str(deck), str(out), f"tran 0.1n {STOP:.6g}", *RECORD_NODES],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"record run: {done.stderr.strip()[-400:]}")
    with np.load(out) as data:
        return {name: data[name] for name in RECORD_NODES}


# ------------------------------------------------------------------------------
# Record checks and figures
# ------------------------------------------------------------------------------
def unknown_spans(time, wave, vdd):
    """Whether the wave sits in the middle band for 2 ns or more anywhere."""
    grid = np.arange(time[0], time[-1], 1e-9)
    middle = np.abs(np.interp(grid, time, wave) - vdd / 2) < vdd / 4
    return bool(np.any(middle[1:] & middle[:-1]))


def read_record(data, vdd, aperture):
    time = data["time"]
    rising = measure.crossings(time, data["v(clk)"], vdd / 2, True)
    pd_fall = measure.crossings(time, data["v(pd)"], vdd / 2, False)
    if pd_fall.size != 1:
        fail("pd does not fall once")
    p1e_fall = measure.crossings(time, data["v(xcore.p1e)"], vdd / 2, False)

    captures = rising[:-1] + PERIOD / 2
    valid = measure.logic(measure.at(time, data["v(valid)"], captures), vdd)
    bits = [measure.logic(measure.at(time, data[f"v({name})"], captures), vdd) for name in CODE]
    known = [all(bit[k] is not None for bit in bits) for k in range(captures.size)]
    ever_unknown = any(unknown_spans(time, data[f"v({name})"], vdd) for name in CODE + ["valid"])

    valid_rise = measure.crossings(time, data["v(valid)"], vdd / 2, True)
    rise_cycles = None if valid_rise.size == 0 else (valid_rise[0] - pd_fall[0]) / PERIOD
    failures = measure.check_record(valid, known, None if rise_cycles is None else math.floor(rise_cycles), WAKE_CYCLES, SAMPLES)
    if ever_unknown:
        failures.append("code or valid sits at an unknown level")

    codes, instants = [], []
    for index, level in enumerate(valid):
        if level != 1 or len(codes) == SAMPLES:
            continue
        edge = rising[index]
        sample_cycle = rising[index - LATENCY] if index >= LATENCY else None
        edges = p1e_fall[(p1e_fall > sample_cycle) & (p1e_fall < sample_cycle + PERIOD)] if sample_cycle is not None else []
        if len(edges) != 1:
            failures.append(f"no single p1e edge for the code read after {edge * 1e9:.0f} ns")
            break
        codes.append(sum(bit[index] << (7 - k) for k, bit in enumerate(bits)))
        instants.append(edges[0] - aperture)

    flash = [measure.logic(measure.at(time, data[f"v({name})"], rising[1:] + 5e-9), vdd) for name in FLASH]
    flash_codes = [sum(bit[k] for bit in flash) for k in range(rising.size - 1) if all(bit[k] is not None for bit in flash)]
    return codes, np.array(instants), failures, rise_cycles, flash_codes


def power(data, start, stop):
    pins = [(data["v(vdda)"], -data["vsupa#branch"]), (data["v(vddd)"], -data["vsupd#branch"]),
            (data["v(vrefp)"], -data["vrefps#branch"]), (data["v(vrefn)"], -data["vrefns#branch"]),
            (data["v(vcm)"], -data["vcms#branch"]), (data["v(mon)"], -data["vmon#branch"]),
            (data["v(iref)"], np.full_like(data["time"], 10e-6))]
    return measure.average_power(data["time"], pins, start, stop)


def main():
    corner = Corner.from_environment()
    vvp = compile_logic(corner.folder)
    deck = corner.folder / "trim_aperture.spice"
    deck.write_text(deck_text(corner))

    session = Session()
    try:
        session.load(deck)
        code, readings = trim_part(session, SUPPLIES, TRIMS, "vmon")
        figure("trim_code", code)
        run_corner(session, corner, SUPPLIES, TRIMS, code)

        aperture, spread = aperture_run(session, corner.vdd)
        figure("aperture_ns", aperture * 1e9)
        figure("aperture_spread_ns", spread * 1e9)

        session.set_temperature(corner.temp)
        session.command("op")
        monitor = -session.value("vmon#branch")
    except SimulationError as error:
        fail(str(error))

    data = sine_run(corner, vvp, code)
    figure("record_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)

    # The record runs in its own process on the same netlist and seed; its monitor current, once
    # the bias has settled, shows that it holds the part that was trimmed.
    settled = data["time"] > PD_HIGH + 6e-6
    figure("trim_hold_pct", 100 * abs(np.mean(-data["vmon#branch"][settled]) / monitor - 1))

    codes, instants, failures, rise_cycles, flash_codes = read_record(data, corner.vdd, aperture)
    if failures:
        fail("; ".join(failures))
    ideal = measure.ideal_code(AMPLITUDE * np.sin(2 * np.pi * F_IN * instants))
    print("codes: " + " ".join(map(str, codes)), flush=True)
    print("ideal: " + " ".join(map(str, ideal)), flush=True)
    figure("valid_rise_cycles", rise_cycles)
    figure("flash_min", min(flash_codes))
    figure("flash_max", max(flash_codes))
    figure("code_error_lsb", measure.code_error(codes, AMPLITUDE * np.sin(2 * np.pi * F_IN * instants)))
    figure("power_mw", power(data, instants[0], instants[-1]) * 1e3)


if __name__ == "__main__":
    main()
