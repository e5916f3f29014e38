# ==============================================================================
# bias_mismatch.py : table of a trim mismatch run, source by source
# ==============================================================================
"""python3 -m tb.bias_mismatch FOLDER: the per-sample worst source and each source's statistics."""

import sys

from model.mismatch import MismatchError, read_run, statistics, worst


def report(samples):
    lines = ["| Sample | bias_error_pct (%) | Worst source | Its error (%) |", "|---|---|---|---|"]
    figures = []
    for number in sorted(samples):
        label, error = worst(samples[number])
        figures.append(abs(error))
        lines.append(f"| {number} | {abs(error):.2f} | {label} | {error:+.2f} |")

    mean, sigma, limit = statistics(figures)
    lines += ["", f"bias_error_pct over {len(figures)} samples: mean {mean:.2f} %, sigma {sigma:.2f} %, "
              f"mean + 3 sigma {limit:.2f} %, largest {max(figures):.2f} %", "",
              "| Source | Mean error (%) | Sigma (%) | abs(mean) + 3 sigma (%) |", "|---|---|---|---|"]
    labels = list(next(iter(samples.values())))
    for label in labels:
        mean, sigma, _ = statistics(samples[number][label] for number in samples)
        lines.append(f"| {label} | {mean:+.2f} | {sigma:.2f} | {abs(mean) + 3 * sigma:.2f} |")

    # output pairs split into the common part and half the difference
    pairs = [label[:-2] for label in labels if label.endswith(" p") and label[:-2] + " n" in labels]
    if pairs:
        lines += ["", "| Pair | Common mean (%) | Common sigma (%) | Half difference sigma (%) |", "|---|---|---|---|"]
    for pair in pairs:
        common = [(samples[n][pair + " p"] + samples[n][pair + " n"]) / 2 for n in samples]
        half = [(samples[n][pair + " p"] - samples[n][pair + " n"]) / 2 for n in samples]
        mean, sigma, _ = statistics(common)
        lines.append(f"| {pair} | {mean:+.2f} | {sigma:.2f} | {statistics(half)[1]:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    args = argv if argv is not None else sys.argv[1:]
    if len(args) != 1:
        raise SystemExit("usage: python3 -m tb.bias_mismatch FOLDER (the --out folder of a trim run with --samples)")
    try:
        print(report(read_run(args[0])))
    except MismatchError as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main()
