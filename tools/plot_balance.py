#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_balance.py   histogram of a long balance run
# ----------------------------------------------------------------------------
"""Reads bal_pct and bal_low_pct of every sample of a balance run as balance_stats.py reads
them, and draws their histograms with the mean, the 3-sigma bounds and the limits."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import balance_stats  # noqa: E402

LIMIT = 2.0       # the specification's balance at 3 sigma, %
TITLES = {"bal_pct": "full range", "bal_low_pct": "low range"}


def main(run, target):
    values = balance_stats.read_samples(run)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=90, sharey=True)
    bins = np.linspace(-2.5, 2.5, 41)
    for (name, samples), axis in zip(values.items(), axes):
        count, mean, sigma, _, _ = balance_stats.summary(samples)
        axis.hist(samples, bins=bins, color="tab:blue", alpha=0.7)
        axis.axvline(mean, color="black", linewidth=1.0, label=f"mean {mean:+.3f} %")
        bounds = f"mean +- 3 sigma (sigma {sigma:.3f} %)"
        for side in (-1, 1):
            axis.axvline(mean + side * 3 * sigma, color="tab:orange", linestyle="--",
                         linewidth=1.0, label=bounds if side > 0 else None)
            axis.axvline(side * LIMIT, color="tab:red", linewidth=1.2,
                         label="limit" if side > 0 else None)
        axis.set_title(f"{TITLES[name]}, code 32: {count} samples", fontsize=10)
        axis.set_xlabel("anodic minus cathodic (% of their mean)")
        axis.legend(loc="upper left", fontsize=7)
        axis.grid(alpha=0.3)
        print(f"{name}: {count} samples, mean {mean:+.4f} %, sigma {sigma:.4f} %")
    axes[0].set_ylabel("samples")
    figure.suptitle("KAPSI phase balance over mismatch at tt, stage extracted (bal bench)",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_balance.py RUN_FOLDER PNG")
    main(*sys.argv[1:3])
