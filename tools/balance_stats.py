#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# balance_stats.py   mean, sigma and 3 sigma of a long balance run
# ----------------------------------------------------------------------------
"""Reads bal_pct and bal_low_pct as the bal bench printed them in each sample's run folder
(RUN/spec/bal/tt_sample_N/run.log) and prints, per figure, the count, mean, sigma and the
3-sigma bounds about the mean, with the 95 % interval of sigma. Every sample must hold both
figures exactly once."""

import math
import re
import sys
from pathlib import Path

FIGURES = ("bal_pct", "bal_low_pct")


def read_samples(run):
    folders = sorted(Path(run).glob("spec/bal/tt_sample_*"), key=lambda p: int(p.name.split("_")[-1]))
    if not folders:
        raise SystemExit(f"{run}: no sample folders")
    values = {name: [] for name in FIGURES}
    for folder in folders:
        text = (folder / "run.log").read_text()
        for name in FIGURES:
            found = re.findall(rf"^{name} = (\S+)$", text, re.M)
            if len(found) != 1:
                raise SystemExit(f"{folder}: {name} printed {len(found)} times")
            value = float(found[0])
            if not math.isfinite(value):
                raise SystemExit(f"{folder}: {name} is {found[0]}")
            values[name].append(value)
    return values


def summary(samples):
    count = len(samples)
    if count < 3:
        raise SystemExit("fewer than three samples")
    mean = sum(samples) / count
    sigma = math.sqrt(sum((x - mean) ** 2 for x in samples) / (count - 1))
    # 95 % interval of sigma from the chi-square law, normal approximation of sqrt(2 chi2)
    spread = 1.96 / math.sqrt(2 * (count - 1))
    return count, mean, sigma, sigma * (1 - spread), sigma * (1 + spread)


def main(run):
    for name, samples in read_samples(run).items():
        count, mean, sigma, low, high = summary(samples)
        print(f"{name}: {count} samples, mean {mean:+.4f} %, sigma {sigma:.4f} % "
              f"(95 % interval {low:.4f} to {high:.4f} %), mean - 3 sigma {mean - 3 * sigma:+.4f} %, "
              f"mean + 3 sigma {mean + 3 * sigma:+.4f} %")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: balance_stats.py RUN_FOLDER")
    main(sys.argv[1])
