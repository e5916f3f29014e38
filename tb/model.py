# ==============================================================================
# model.py : model bench, block parameters then a coherent spectrum
# ==============================================================================
"""Model bench: simulates the blocks at the corner, then runs the pipeline model on a 4096-point sine."""

import os
import re
import resource
import subprocess
import sys
import time

from model import pipeline, spectrum
from model.bench import ROOT, Corner, fail, figure

# ------------------------------------------------------------------------------
# Parameter benches
# ------------------------------------------------------------------------------
# Each runs in a process of its own, in a folder of its own, and prints its figures.
PARTS = {
    "memory": "tb.model_memory",    # capacitors as held, memory of each shared amplifier, vref
    "gain":   "tb.model_gain",      # open-loop gain and loop gain of every stage
    "trips":  "tb.model_trips",     # comparator trip points
    "noise":  "tb.model_noise",     # noise sampled at each stage's input, at the corner's temperature
}
# Largest resident size of each part run alone at ss_cold, GB, rounded up; the next part starts only
# while this much and a reserve for the growth of the other benches on the machine is free.
PEAK_GB    = {"memory": 2.0, "gain": 1.4, "trips": 0.6, "noise": 1.3}
RESERVE_GB = 3.0
LOAD_S     = 20     # s, for a started part to read its deck before the memory is read again
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eEinfa]+)(\s|$)")

SEED    = 1         # noise of the spectrum record
SAMPLES = 4096
RATE    = 5e6
NEAR    = 1e6       # Hz
LEVEL   = -1.0      # dBFS


def available_gb():
    """Memory that the kernel can still hand out, from /proc/meminfo."""
    for line in open("/proc/meminfo"):
        if line.startswith("MemAvailable:"):
            return int(line.split()[1]) / 2**20
    fail("/proc/meminfo gives no MemAvailable")


def block_parameters(corner, parts):
    """Run the named parameter benches at this corner, each on one thread, side by side while the
    machine has memory for the next one; every figure they print, by name. They share nothing, so
    their figures do not depend on which of them ran together."""
    started, waiting = {}, list(parts)
    while waiting:
        running = [process for process in started.values() if process.poll() is None]
        name = waiting[0]
        if running and available_gb() < PEAK_GB[name] + RESERVE_GB:
            time.sleep(2)
            continue
        folder = corner.folder / f"model_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        with open(folder / "part.out", "w") as out, open(folder / "part.err", "w") as err:
            started[name] = subprocess.Popen([sys.executable, "-m", PARTS[name]], cwd=ROOT, env=environment,
                                             stdout=out, stderr=err)
        waiting.pop(0)
        time.sleep(LOAD_S)
    returncodes = {name: process.wait() for name, process in started.items()}
    figures = {}
    for name in parts:
        folder = corner.folder / f"model_{name}"
        stdout = (folder / "part.out").read_text()
        print(f"parameters from {PARTS[name]}:", flush=True)
        print(stdout.rstrip(), flush=True)
        if returncodes[name] != 0:
            stderr = (folder / "part.err").read_text()
            fail(f"{PARTS[name]}: {stderr.strip()[-600:] or 'exited with ' + str(returncodes[name])}")
        for line in stdout.splitlines():
            match = NUMBER.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    corner = Corner.from_environment()
    figures = block_parameters(corner, PARTS)
    try:
        parameters = pipeline.Parameters.from_figures(figures)
    except pipeline.ParameterError as error:
        fail(str(error))

    volts, cycles, frequency = spectrum.coherent_record(SAMPLES, RATE, NEAR, LEVEL)
    print(f"record: {SAMPLES} samples, {cycles} cycles, {frequency / 1e6:.6f} MHz at {LEVEL:g} dBFS, "
          f"noise seed {SEED}", flush=True)
    quiet = spectrum.figures(pipeline.convert(volts, parameters, noise=False), cycles)
    noisy = spectrum.figures(pipeline.convert(volts, parameters, noise=True, seed=SEED), cycles)
    figure("enob_noise_off", quiet.enob, "bit, from the model")
    figure("sinad_db", noisy.sinad_db, "dB, from the model")
    figure("snr_db", noisy.snr_db, "dB, from the model")
    figure("sfdr_db", noisy.sfdr_db, "dBc, from the model")
    figure("enob", noisy.enob, "bit, from the model")
    figure("cpu_s", cpu_seconds(), "s")


if __name__ == "__main__":
    main()
