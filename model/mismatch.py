# ==============================================================================
# mismatch.py : per-source statistics of a trim mismatch run
# ==============================================================================
"""Source errors of every sample of a trim run, gathered from the per-sample logs."""

import math
import re
from pathlib import Path

SOURCE_LINE = re.compile(r"^source (.+?)\s+(-?[\d.]+) uA against\s+([\d.eE+-]+) uA, error ([+-][\d.]+) %$")
FIGURE_LINE = re.compile(r"^bias_error_pct = ([-\d.eE+]+)")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


class MismatchError(ValueError):
    pass


def read_log(text):
    """({source: error %}, bias_error_pct) of one sample's log."""
    errors, figure = {}, None
    for line in text.splitlines():
        match = SOURCE_LINE.match(line.strip())
        if match:
            label, error = match.group(1).strip(), float(match.group(4))
            if label in errors:
                raise MismatchError(f"source {label} printed twice")
            errors[label] = error
        match = FIGURE_LINE.match(line.strip())
        if match:
            figure = float(match.group(1))
    if not errors or figure is None:
        raise MismatchError("no source errors or no bias_error_pct in the log")
    worst = max(abs(value) for value in errors.values())
    if abs(worst - figure) > 0.01:
        raise MismatchError(f"bias_error_pct {figure} is not the worst source error {worst:.3f}")
    return errors, figure


def read_run(folder):
    """{sample: {source: error %}} from FOLDER/spec/trim/*_sample_N/command.log."""
    samples = {}
    for path in sorted(Path(folder).glob("spec/trim/*_sample_*/command.log")):
        number = int(SAMPLE_FOLDER.search(path.parent.name).group(1))
        try:
            samples[number] = read_log(path.read_text())[0]
        except MismatchError as error:
            raise MismatchError(f"sample {number}: {error}") from None
    if not samples:
        raise MismatchError(f"no sample logs under {folder}/spec/trim")
    missing = sorted(set(range(1, max(samples) + 1)) - set(samples))
    if missing:
        raise MismatchError(f"samples {missing} have no log")
    labels = set(next(iter(samples.values())))
    if any(set(errors) != labels for errors in samples.values()):
        raise MismatchError("the samples do not print the same sources")
    return samples


def statistics(values):
    """(mean, sigma, mean + 3 sigma) with the sample standard deviation."""
    values = list(values)
    if len(values) < 2:
        raise MismatchError("statistics need two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, mean + 3 * sigma


def worst(errors):
    """(source, error %) of the source furthest from its target; the first printed wins a tie."""
    return max(errors.items(), key=lambda item: abs(item[1]))
