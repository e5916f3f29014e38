# ==============================================================================
# converter.py : whole-converter bench, trim, aperture ramps and sine record
# ==============================================================================
"""Converter bench: trims the part, then converts aperture ramps and a coherent sine in one record."""

import argparse
import math
import resource
import subprocess
import sys

import numpy as np

from model import measure, pipeline, trim
from model.bench import REFERENCE_SOURCES, ROOT, TRIM_SUPPLY, TRIM_TEMP, Corner, figure, fail
from model.spice import Session, SimulationError
from tb.model import block_parameters

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
PERIOD      = 200e-9
SAMPLES     = 64
CYCLES      = 13
F_IN        = CYCLES / SAMPLES / PERIOD          # 1.015625 MHz
AMPLITUDE   = 0.8 * 10 ** (-0.5 / 20)            # V peak differential, -0.5 dBFS
PD_HIGH     = 0.4e-6
WAKE_CYCLES = 32
LATENCY     = 4                                  # rising edges from a sample's p1 to its code
SYNC_DEPTH  = 2                                  # pd release synchroniser of align.sv, rising edges
SOURCE_OHMS = 50.0
STEP        = 1e-9                               # tran TSTEP, which also caps the time step

# The sine starts 4.75 cycles ahead of the stage-1 edge of the first valid code's sample, at
# PD_HIGH + 33.75 periods, and runs 14 whole periods, past the edge of the 64th, ending at 0 V.
SINE_START   = PD_HIGH + 29 * PERIOD
SINE_PERIODS = 14
SINE_END     = SINE_START + SINE_PERIODS / F_IN

# After the sine, with the converter past its start at every corner: two samples beyond full
# scale, one cycle apart; only there does the flash see its outer codes, because redundancy keeps
# an in-range residue within its middle thresholds.
OVERRANGE       = [(0.9, 3, 255), (-0.9, 0, 0)]  # level V, flash code and output code of an ideal part
# Then, after a sample at 0 V, the aperture ramps, one at each of six stage-1 sampling edges;
# (level V, slope V/s) differential.
APERTURE_POINTS = [(0.0, 1e6), (0.0, 5e6), (-0.5, 1e6), (-0.5, 5e6), (0.5, 1e6), (0.5, 5e6)]
RAMP_BEFORE     = 30e-9
RAMP_AFTER      = 20e-9
HOLD_FROM       = PERIOD / 2 - 20e-9             # a level is held from this long before its edge

# Flash output held from 5 ns after its strobe to 3 ns after the capture edge of the logic
FLASH_AFTER_STROBE = 5e-9
FLASH_AFTER_CAPTURE = 3e-9

# KLU and ngspice's default reltol cut the record's CPU time by about five against the project's
# reltol of 1e-4 (runs/converter_cpu.md, with the comparison at half the step). Device bypass cut
# the record by a further fifth and moved two codes next to a threshold by 1 LSB at tt. The trtol
# of 14 changed nothing while the bridges set the step (runs/converter_cpu.md, sections 5 and 6).
RELTOL  = 1e-3
OPTIONS = "klu bypass=1 trtol=14"

# Trim: the tester powers the part up with pd high, releases pd with the clock stopped, and
# writes each code in turn, reading mon once it has settled. Starting from pd high gives every
# mismatch draw an operating point; a start with pd low lost it in one draw.
TRIM_PD_FALL = 0.2e-6
TRIM_START   = 6e-6                              # start-up at code 0 before its own dwell
DWELL        = 1e-6
READ_SPAN    = 0.1e-6                            # time average over the last part of each dwell
SETTLED      = 0.003                             # largest change over the last 0.3 of a dwell
TRIM_STEP    = 10e-9

DIGITS   = ["dh1", "dl1", "dh2", "dl2", "dh3", "dl3", "dh4", "dl4", "dh5", "dl5", "dh6", "dl6"]
FLASH    = ["fhi", "fmid", "flo"]
CODE     = [f"code{bit}" for bit in range(7, -1, -1)]


def overrange_edges():
    """Stage-1 sampling edges (falling clock) of the samples beyond full scale: the first edge
    whose level can be held from after the sine's end, and the next one."""
    first = math.ceil((SINE_END + HOLD_FROM) / PERIOD - 0.75)
    return [(first + k + 0.75) * PERIOD for k in range(len(OVERRANGE))]


def sampling_edges():
    """Stage-1 sampling edges of the aperture ramps, after the samples beyond full scale and one at 0 V."""
    first = overrange_edges()[-1] + 2 * PERIOD
    return [first + k * PERIOD for k in range(len(APERTURE_POINTS))]


# The last ramp's stage-1 residue is read at the end of its p2, which falls before the next edge.
STOP = sampling_edges()[-1] + PERIOD


def ramp_points():
    """Differential input added to the sine: zero while it runs, then the samples beyond full
    scale, back to 0 V, and the ramps, each flat before its edge and sloped through it."""
    points = [(0.0, 0.0), (SINE_END, 0.0)]
    for (level, _, _), edge in zip(OVERRANGE, overrange_edges()):
        points += [(edge - HOLD_FROM, level), (edge + RAMP_AFTER, level)]
    points.append((overrange_edges()[-1] + PERIOD / 2, 0.0))
    for (level, slope), edge in zip(APERTURE_POINTS, sampling_edges()):
        start = level - slope * RAMP_BEFORE
        points += [(edge - HOLD_FROM, start), (edge - RAMP_BEFORE, start),
                   (edge + RAMP_AFTER, level + slope * RAMP_AFTER)]
    return points


def pwl(points, scale):
    return "pwl(" + " ".join(f"{time:.9g} {value * scale:.6g}" for time, value in points) + ")"


def source_volts(time):
    """The differential input at the source, ramps and sine."""
    time = np.asarray(time, dtype=float)
    ramp = np.interp(time, *zip(*ramp_points()))
    running = (time > SINE_START) & (time < SINE_END)
    sine = np.where(running, AMPLITUDE * np.sin(2 * np.pi * F_IN * (time - SINE_START)), 0.0)
    return ramp + sine


def source_slope(time, delta=0.1e-9):
    return (source_volts(np.asarray(time) + delta) - source_volts(np.asarray(time) - delta)) / (2 * delta)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def trim_end(code):
    """End of the dwell of one code in the trim transient."""
    return TRIM_START + (code + 1) * DWELL


def trim_words(vdd):
    """PWL sources that step the trim word through every code, one code a dwell."""
    lines = []
    for bit in (3, 2, 1, 0):
        points = []
        for code in range(trim.CODES):
            level = vdd * trim.bits(code)[3 - bit]
            points += [(TRIM_START + code * DWELL + 2e-9 if code else 0.0, level), (trim_end(code), level)]
        lines.append(f"vtrim{bit} t{bit}s 0 {pwl(points, 1.0)}\nrtrim{bit} t{bit}s trim{bit} 1k")
    return "\n".join(lines)


def deck_text(corner, vvp=None, code=None, reltol=RELTOL, options=OPTIONS):
    """The trim deck (code None: every code in turn, clock stopped, 1.8 V) or with vvp the record
    deck: trimmed, pd pulse, ramps, sine and the logic at the corner's supply."""
    vdd = TRIM_SUPPLY if code is None else corner.vdd
    amplitude = AMPLITUDE / 2 if vvp else 0.0
    ramps = ramp_points() if vvp else [(0.0, 0.0), (1.0, 0.0)]
    if vvp:
        pd_source = f"pulse({vdd:.4g} 0 {PD_HIGH:.6g} 1n 1n 1 2)"
    else:
        pd_source = f"pwl(0 {vdd:.4g} {TRIM_PD_FALL:.6g} {vdd:.4g} {TRIM_PD_FALL + 1e-9:.6g} 0)"
    clock = f"pulse(0 {vdd} {PERIOD / 4:.6g} 1n 1n {PERIOD / 2 - 1e-9:.6g} {PERIOD:.6g})" if vvp else "0"
    if code is None:
        trims = trim_words(vdd)
    else:
        trims = "\n".join(f"vtrim{bit} t{bit}s 0 {vdd * level:.4g}\nrtrim{bit} t{bit}s trim{bit} 1k"
                          for bit, level in zip((3, 2, 1, 0), trim.bits(code)))
    return f"""* drumlin-pipe converter bench at {corner.name}
{corner.includes()}.include "{ROOT}/design/adc_core.spice"
.option {options} reltol={reltol:g}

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
{trims}

* ------------------------------------------------------------------------------
* Clock, power-down and input, each through its source impedance
* ------------------------------------------------------------------------------
vclk  clk_s  0  {clock}
rclk  clk_s  clk  50
vpd   pd_s  0  {pd_source}
rpd   pd_s  pd  1k
* The sine source after SINE_END cancels the first, whose phase it repeats whole periods later.
vsinp inp_a  0      sin(0.9 {amplitude:.6g} {F_IN:.8g} {SINE_START:.6g} 0 0)
vendp inp_b  inp_a  sin(0 {-amplitude:.6g} {F_IN:.8g} {SINE_END:.9g} 0 0)
vrmpp inp_s  inp_b  {pwl(ramps, 0.5)}
rinp  inp_s  inp  {SOURCE_OHMS}
vsinn inn_a  0      sin(0.9 {-amplitude:.6g} {F_IN:.8g} {SINE_START:.6g} 0 0)
vendn inn_b  inn_a  sin(0 {amplitude:.6g} {F_IN:.8g} {SINE_END:.9g} 0 0)
vrmpn inn_s  inn_b  {pwl(ramps, -0.5)}
rinn  inn_s  inn  {SOURCE_OHMS}

* ------------------------------------------------------------------------------
* Converter core and its logic
* ------------------------------------------------------------------------------
xcore vdda 0 vddd 0 inp inn vrefp vrefn vcm iref clk pd trim3 trim2 trim1 trim0 mon
+     {" ".join(DIGITS)} fhi fmid flo  adc_core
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
def trim_run(corner, reltol, options):
    """The production trim at 27 C and 1.8 V, in this process and without the logic: every code in
    turn with pd low and the clock stopped, mon read at the end of each dwell."""
    deck = corner.folder / "trim.spice"
    deck.write_text(deck_text(corner, reltol=reltol, options=options))
    session = Session()
    try:
        session.load(deck)
        session.set_temperature(TRIM_TEMP)
        session.command("save time vmon#branch")
        session.command(f"tran {TRIM_STEP:.6g} {trim_end(trim.CODES - 1):.6g}")
        time, current = session.vector("time"), -session.vector("vmon#branch")
    except SimulationError as error:
        fail(str(error))
    # The held pin's current rings from point to point under trapezoidal integration, so every
    # reading is a time average rather than one point.
    readings = []
    for code in range(trim.CODES):
        end = trim_end(code)
        reading = measure.time_average(time, current, end - READ_SPAN, end)
        earlier = measure.time_average(time, current, end - 0.3 * DWELL - READ_SPAN, end - 0.3 * DWELL)
        if abs(reading / earlier - 1) > SETTLED:
            fail(f"mon has not settled at code {code}: {earlier * 1e6:.4f} then {reading * 1e6:.4f} uA")
        readings.append(reading)
    print("trim readings uA: " + " ".join(f"{value * 1e6:.3f}" for value in readings), flush=True)
    try:
        return trim.pick_code(readings), readings
    except trim.TrimError as error:
        fail(str(error))


def trim_child(reltol, options):
    """The trim in a process of its own, so that this one holds no circuit while the record runs."""
    done = subprocess.run([sys.executable, "-m", "tb.converter", "--trim-only", "--reltol", repr(reltol),
                           "--options", options],
                          cwd=ROOT, capture_output=True, text=True)
    lines = done.stdout.splitlines()
    print("\n".join(line for line in lines if not line.startswith("trim result: ")), flush=True)
    result = [line for line in lines if line.startswith("trim result: ")]
    if done.returncode != 0 or len(result) != 1:
        fail(f"trim run: {done.stderr.strip()[-400:]}")
    values = result[0].split()[2:]
    return int(values[0]), [float(value) for value in values[1:]]


# Residues, digits and strobes are kept so that a code error can be traced on the waveforms.
RECORD_NODES = ["time", "v(clk)", "v(pd)", "v(vdda)", "v(vddd)", "v(vrefp)", "v(vrefn)", "v(vcm)", "v(iref)",
                "v(mon)", "v(inp)", "v(inn)", "v(xcore.p1e)", "v(xcore.p2)", "v(xcore.st1)", "v(xcore.st2)",
                *(f"v(xcore.r{pair}{side})" for pair in ("12", "34", "56") for side in "pn"),
                *(f"v({name})" for name in DIGITS), "v(valid)", *(f"v({name})" for name in CODE + FLASH),
                "vsupa#branch", "vsupd#branch", "vrefps#branch", "vrefns#branch", "vcms#branch", "vmon#branch"]


def record_run(corner, vvp, code, stop, step, reltol, options):
    """The record, in a process of its own: Icarus under d_cosim runs for the first analysis only."""
    deck = corner.folder / "record.spice"
    deck.write_text(deck_text(corner, vvp, code, reltol, options))
    out = corner.folder / "record.npz"
    done = subprocess.run([sys.executable, "-m", "model.spice", str(deck), str(out), f"tran {step:.6g} {stop:.6g}",
                           *RECORD_NODES], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"record run: {done.stderr.strip()[-400:]}")
    with np.load(out) as data:
        return {name: data[name] for name in RECORD_NODES}


# ------------------------------------------------------------------------------
# Aperture, from the ramps after the sine
# ------------------------------------------------------------------------------
def aperture(data, vdd):
    """Delay from the sampling edge to the instant the input was taken: (mean s, spread over levels s)."""
    time = data["time"]
    p1e_fall = measure.crossings(time, data["v(xcore.p1e)"], vdd / 2, False)
    p2_fall = measure.crossings(time, data["v(xcore.p2)"], vdd / 2, False)
    residue = data["v(xcore.r12p)"] - data["v(xcore.r12n)"]
    vref = data["v(vrefp)"] - data["v(vrefn)"]
    levels, source, slopes, held = [], [], [], []
    for (level, _), edge in zip(APERTURE_POINTS, sampling_edges()):
        near = p1e_fall[np.abs(p1e_fall - edge) < 20e-9]
        if near.size != 1:
            fail(f"no single p1e edge near {edge * 1e9:.1f} ns")
        sample = near[0]
        end = p2_fall[p2_fall > sample][0] - 1e-9
        dh = measure.logic(measure.at(time, data["v(dh1)"], end), vdd)[0]
        dl = measure.logic(measure.at(time, data["v(dl1)"], end), vdd)[0]
        if dh is None or dl is None:
            fail("the stage-1 digit is unknown at an aperture ramp")
        residue_end = float(measure.at(time, residue, end)[0])
        vref_end = float(measure.at(time, vref, end)[0])
        levels.append(level)
        source.append(float(source_volts(sample)))
        slopes.append(float(source_slope(sample)))
        held.append((residue_end + (dh + dl - 1) * vref_end) / 2)

    delays = []
    for level in sorted(set(levels)):
        chosen = [k for k, value in enumerate(levels) if value == level]
        delay, _ = measure.aperture_delay([source[k] for k in chosen], [slopes[k] for k in chosen],
                                          [held[k] for k in chosen])
        delays.append(delay)
    return float(np.mean(delays)), float(max(delays) - min(delays))


# ------------------------------------------------------------------------------
# Record checks and figures
# ------------------------------------------------------------------------------
def unknown_spans(time, wave, vdd):
    """Whether the wave sits in the middle band for 2 ns or more anywhere."""
    grid = np.arange(time[0], time[-1], 1e-9)
    middle = np.abs(np.interp(grid, time, wave) - vdd / 2) < vdd / 4
    return bool(np.any(middle[1:] & middle[:-1]))


def flash_moves(data, vdd, strobes, captures):
    """Cycles in which a flash bit leaves its level between strobe + 5 ns and capture + 3 ns."""
    time = data["time"]
    moved = 0
    for strobe in strobes:
        later = captures[captures > strobe]
        if later.size == 0:
            break
        window = (time >= strobe + FLASH_AFTER_STROBE) & (time <= later[0] + FLASH_AFTER_CAPTURE)
        for name in FLASH:
            wave = data[f"v({name})"][window]
            if wave.size and not (np.all(wave > vdd / 2 + vdd / 4) or np.all(wave < vdd / 4)):
                moved += 1
                break
    return moved


def read_record(data, vdd, aperture_delay):
    """Codes, their sampling instants, failures, valid's rise in cycles and the flash codes."""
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
    failures = measure.check_record(valid, known, None if rise_cycles is None else math.floor(rise_cycles),
                                    WAKE_CYCLES, SAMPLES)
    if ever_unknown:
        failures.append("code or valid sits at an unknown level")

    def code_of(sample_edge):
        """The output code of the sample taken at this p1e edge, read LATENCY edges later."""
        index = np.searchsorted(rising, sample_edge) - 1 + LATENCY
        if index >= captures.size or any(bit[index] is None for bit in bits):
            return None
        return sum(bit[index] << (7 - k) for k, bit in enumerate(bits))

    codes, instants = [], []
    for index, level in enumerate(valid):
        if level != 1 or len(codes) == SAMPLES:
            continue
        sample_cycle = rising[index - LATENCY] if index >= LATENCY else None
        edges = p1e_fall[(p1e_fall > sample_cycle) & (p1e_fall < sample_cycle + PERIOD)] if sample_cycle is not None else []
        if len(edges) != 1:
            failures.append(f"no single p1e edge for the code read after {rising[index] * 1e9:.0f} ns")
            break
        codes.append(code_of(edges[0]))
        instants.append(edges[0] - aperture_delay)

    # Flash codes and their hold, from the start of the sine on, and the samples beyond full
    # scale: figures for rows of their own, not failures of the record
    settled = SINE_START
    flash = [measure.logic(measure.at(time, data[f"v({name})"], rising), vdd) for name in FLASH]
    flash_codes = [sum(bit[k] for bit in flash) for k in range(rising.size)
                   if rising[k] > settled and all(bit[k] is not None for bit in flash)]
    if not flash_codes:
        failures.append("no flash code is known after start-up")
    strobes = measure.crossings(time, data["v(xcore.st1)"], vdd / 2, True)
    extra = {"flash_moves": flash_moves(data, vdd, strobes[strobes > settled], rising),
             "flash_min": min(flash_codes, default=None), "flash_max": max(flash_codes, default=None)}
    for (level, _, _), edge, name in zip(OVERRANGE, overrange_edges(), ("overrange_high_code", "overrange_low_code")):
        near = p1e_fall[np.abs(p1e_fall - edge) < 20e-9]
        extra[name] = code_of(near[0]) if near.size == 1 else None
        if extra[name] is None:
            failures.append(f"the sample at {level:+.1f} V has no known code")
    return codes, np.array(instants), failures, rise_cycles, extra


def power(data, start, stop):
    pins = [(data["v(vdda)"], -data["vsupa#branch"]), (data["v(vddd)"], -data["vsupd#branch"]),
            (data["v(vrefp)"], -data["vrefps#branch"]), (data["v(vrefn)"], -data["vrefns#branch"]),
            (data["v(vcm)"], -data["vcms#branch"]), (data["v(mon)"], -data["vmon#branch"]),
            (data["v(iref)"], np.full_like(data["time"], 10e-6))]
    return measure.average_power(data["time"], pins, start, stop)


def print_codes(instants, volts, codes, model=None):
    """The record's codes beside the ideal quantizer's and the model's, one sample a line."""
    model = [None] * len(codes) if model is None else list(model)
    print(f"{'sample':>6}  {'instant_us':>10}  {'input_mv':>8}  {'ideal':>5}  {'code':>5}  {'error':>5}  {'model':>5}",
          flush=True)
    for index, (instant, volt, code, ideal, modelled) in enumerate(zip(instants, volts, codes,
                                                                      measure.ideal_code(volts), model)):
        shown = "-" if modelled is None else str(modelled)
        print(f"{index:>6}  {instant * 1e6:>10.4f}  {volt * 1e3:>8.1f}  {ideal:>5}  {code:>5}  {code - ideal:>+5}"
              f"  {shown:>5}", flush=True)


# ------------------------------------------------------------------------------
# Model at the record's sampling instants
# ------------------------------------------------------------------------------
# The record has no noise, so the model runs with its noise off and needs no noise parameters.
MODEL_PARTS = ("memory", "gain", "trips")

# Each group set ideal in turn shows which parameter moves the agreement.
IDEAL_GROUPS = {
    "capacitors": lambda name: (name.replace("_cf_", "_cs_"), None) if "_cf_" in name else None,
    "gain":       lambda name: (name, 200.0) if name.endswith("gain_db") else None,
    "memory":     lambda name: (name, 0.0) if name.endswith("_memory") else None,
    "trips":      lambda name: (name, None) if "trip" in name else None,
}
NOMINAL_TRIPS = {"high": 200.0, "low": -200.0, "middle": 0.0}
FLASH_TRIPS   = {"high": 400.0, "low": -400.0, "middle": 0.0}


def ideal_group(figures, group):
    """A copy of the figures with one group of parameters at its ideal value."""
    changed = dict(figures)
    for name in figures:
        rule = IDEAL_GROUPS[group](name)
        if rule is None:
            continue
        source, value = rule
        if group == "capacitors":
            changed[name] = figures[source]
        elif group == "trips":
            level = name.split("_trip_")[1].removesuffix("_mv")
            changed[name] = (FLASH_TRIPS if name.startswith("flash") else NOMINAL_TRIPS)[level]
        else:
            changed[name] = value
    return changed


def model_run(figures, instants):
    """Model codes, noise off, at the stage-1 instants of the sine from its first sample on."""
    earlier = instants[0] - PERIOD * np.arange(1, SAMPLES + 1)[::-1]
    times = np.concatenate([earlier[earlier > SINE_START], instants])
    volts = AMPLITUDE * np.sin(2 * np.pi * F_IN * (times - SINE_START))
    parameters = pipeline.Parameters.from_figures(figures)
    return pipeline.convert(volts, parameters, noise=False)[-len(instants):]


def model_agreement(corner, instants, codes):
    """Model codes and their rms difference from the record's, in LSB; None in a mismatch sample."""
    figures = block_parameters(corner, MODEL_PARTS)
    for stage in range(1, 7):
        figures[f"stage{stage}_noise_uv"] = 0.0
    codes = np.asarray(codes)
    try:
        model = model_run(figures, instants)
        for group in IDEAL_GROUPS:
            other = model_run(ideal_group(figures, group), instants)
            print(f"model with ideal {group}: rms {np.sqrt(np.mean((other - codes) ** 2)):.4f} LSB", flush=True)
    except pipeline.ParameterError as error:
        fail(str(error))
    return model, float(np.sqrt(np.mean((model - codes) ** 2)))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="converter bench, run by the sign-off tool")
    parser.add_argument("--cycles", type=int, help="time a record of this many cycles after pd and stop")
    parser.add_argument("--step", type=float, default=STEP, help="tran TSTEP in seconds")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="ngspice reltol")
    parser.add_argument("--options", default=OPTIONS, help="ngspice options other than reltol")
    parser.add_argument("--trim-only", action="store_true", help="trim, print the code and readings, and stop")
    args = parser.parse_args(argv)

    corner = Corner.from_environment()
    if args.trim_only:
        code, readings = trim_run(corner, args.reltol, args.options)
        print("trim result: " + " ".join(repr(value) for value in [code, *readings]), flush=True)
        return

    vvp = compile_logic(corner.folder)
    code, readings = trim_child(args.reltol, args.options)
    figure("trim_code", code)
    trim_cpu = cpu_seconds()
    figure("trim_cpu_s", trim_cpu, "s")

    if args.cycles:
        record_run(corner, vvp, code, PD_HIGH + args.cycles * PERIOD, args.step, args.reltol, args.options)
        figure("record_cpu_s", cpu_seconds() - trim_cpu, f"s for {args.cycles} cycles")
        return

    data = record_run(corner, vvp, code, STOP, args.step, args.reltol, args.options)
    figure("record_cpu_s", cpu_seconds() - trim_cpu, "s")
    # At the trim's own supply and temperature the record must read mon as the trim did: both
    # processes hold the same part, mismatch draws included.
    if corner.temp == TRIM_TEMP and corner.vdd == TRIM_SUPPLY:
        settled = (data["time"] > PD_HIGH + 5e-6) & (data["time"] < SINE_START)
        figure("trim_hold_pct", 100 * abs(np.mean(-data["vmon#branch"][settled]) / readings[code] - 1), "%")

    delay, spread = aperture(data, corner.vdd)
    figure("aperture_ns", delay * 1e9, "ns")
    figure("aperture_spread_ns", spread * 1e9, "ns")

    codes, instants, failures, rise_cycles, extra = read_record(data, corner.vdd, delay)
    print("codes: " + " ".join(map(str, codes)), flush=True)
    if failures:
        fail("; ".join(failures))
    volts = AMPLITUDE * np.sin(2 * np.pi * F_IN * (instants - SINE_START))
    # The model's parameters come from runs at this corner, about three CPU-minutes. The model_agreement
    # row has no mismatch samples, so a sample skips them and prints no model_rms_lsb.
    model, model_rms = None, None
    if corner.seed:
        print(f"mismatch sample {corner.seed}: model parameters not run, no model_rms_lsb", flush=True)
    else:
        model, model_rms = model_agreement(corner, instants, codes)
    print_codes(instants, volts, codes, model)
    figure("valid_rise_cycles", rise_cycles)
    for name, value in extra.items():
        figure(name, value)
    figure("code_error_lsb", measure.code_error(codes, volts), "LSB")
    if model_rms is not None:
        figure("model_rms_lsb", model_rms, "LSB, model with noise off against the transistors")
    figure("power_mw", power(data, instants[0], instants[-1]) * 1e3, "mW")
    figure("cpu_s", cpu_seconds(), "s")


if __name__ == "__main__":
    main()
