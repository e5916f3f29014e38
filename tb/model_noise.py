# ==============================================================================
# model_noise.py : sampled noise at each stage's input
# ==============================================================================
"""Noise sampled at each stage's input, from the noise estimate's parts at the corner's temperature."""

import re

import numpy as np

from model.bench import ROOT, Corner, fail, figure
from model.spice import SimulationError
from tb.model_trips import cpu_seconds, command_deck, run_batch

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
DECK  = ROOT / "tb" / "noise.spice"
PARTS = ("ktc_stage1_uv", "autozero_uv", "amp_stage1_uv", "stage2_uv", "later_uv", "temperature_c", "supply_v")
ECHO  = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def estimate_parts(corner):
    text = command_deck(corner, DECK.read_text(), f"noise estimate parts at {corner.name}")
    printed = run_batch(corner, text, "model_noise")
    echoed = dict(ECHO.findall(printed))
    missing = [name for name in PARTS if name not in echoed]
    if missing:
        raise SimulationError("the noise deck printed no " + ", ".join(missing))
    parts = {name: float(echoed[name]) for name in PARTS}
    if abs(parts["temperature_c"] - corner.temp) > 0.01 or abs(parts["supply_v"] - corner.vdd) > 1e-6:
        raise SimulationError(f"the noise deck ran at {parts['temperature_c']:g} C and {parts['supply_v']:g} V")
    return parts


def stages(parts):
    # The deck refers each part to the converter input, so stage 2's part is doubled and the
    # later part multiplied by 4 to refer them to their own stage's input. Stages 3 to 6 and
    # the flash are lumped at stage 3's input, so stages 4 to 6 carry none.
    return {"stage1_noise_uv": float(np.sqrt(parts["ktc_stage1_uv"] ** 2 + parts["autozero_uv"] ** 2
                                             + parts["amp_stage1_uv"] ** 2)),
            "stage2_noise_uv": 2 * parts["stage2_uv"],
            "stage3_noise_uv": 4 * parts["later_uv"],
            "stage4_noise_uv": 0.0,
            "stage5_noise_uv": 0.0,
            "stage6_noise_uv": 0.0}


def run(corner):
    return stages(estimate_parts(corner))


def main():
    corner = Corner.from_environment()
    try:
        parts = estimate_parts(corner)
    except SimulationError as error:
        fail(str(error))
    print("parts: " + ", ".join(f"{name} {value:g}" for name, value in parts.items()), flush=True)
    results = stages(parts)
    for name, value in results.items():
        figure(name, value, "uV")
    print(f"cpu {cpu_seconds():.1f} s", flush=True)
    missing = [name for name, value in results.items() if not np.isfinite(value)]
    if missing:
        fail("no value for " + ", ".join(missing))


if __name__ == "__main__":
    main()
