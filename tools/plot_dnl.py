#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_dnl.py   DNL of both polarities over the mismatch samples
# ----------------------------------------------------------------------------
"""Reads each mismatch sample's two staircases (RUN/spec/dnl/tt_sample_N/dnl_sink.txt and
dnl_source.txt) as the dnl bench's post script reads them, and plots the DNL of every code step.
A sample folder without both staircases fails."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import dnl_post  # noqa: E402
from kapsi import measure  # noqa: E402

LIMIT = 0.5     # the specification's |DNL|, LSB


def read_run(run):
    folders = sorted(Path(run).glob("spec/dnl/tt_sample_*"),
                     key=lambda path: int(path.name.split("_")[-1]))
    if not folders:
        raise SystemExit(f"{run}: no dnl sample folders (spec/dnl/tt_sample_N)")
    samples = []
    for folder in folders:
        try:
            samples.append({polarity: measure.dnl_codes(dnl_post.staircase(folder, polarity)[0])
                            for polarity in dnl_post.PHASES})
        except measure.MeasureError as error:
            raise SystemExit(f"{folder}: {error}") from None
    return samples


def main(run, target):
    samples = read_run(run)
    codes = np.arange(1, 64)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5), dpi=90, sharex=True)
    for polarity, axis in zip(dnl_post.PHASES, axes):
        worst = max(float(np.max(np.abs(sample[polarity]))) for sample in samples)
        for sample in samples:
            axis.plot(codes, sample[polarity], color="tab:blue", alpha=0.35, linewidth=0.8)
        for level in (-LIMIT, LIMIT):
            axis.axhline(level, color="tab:red", linestyle="--", linewidth=0.8)
        axis.set_ylim(-0.6, 0.6)
        axis.set_ylabel("DNL (LSB)")
        axis.set_title(f"{polarity}: largest |DNL| {worst:.3f} LSB", fontsize=10)
        axis.grid(alpha=0.3)
        print(f"{polarity}: {len(samples)} samples, largest |DNL| {worst:.4f} LSB")
    axes[-1].set_xlabel("code (step from the code below)")
    axes[-1].set_xticks(range(0, 65, 8))
    figure.suptitle(f"KAPSI DNL, {len(samples)} mismatch samples at tt, DAC schematic, stage "
                    "extracted (dnl bench); dashed: the limit", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_dnl.py RUN_FOLDER PNG")
    main(*sys.argv[1:3])
