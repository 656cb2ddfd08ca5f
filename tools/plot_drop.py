#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_drop.py   code 63 current against the drop across the output
# ----------------------------------------------------------------------------
"""Plots the drop bench's four sweeps at each corner of RUN/spec/drop/CORNER/ and prints, for
each sweep, the drop at which the current leaves 1 % of its value with 1.0 V across the output.
Every corner must hold all four sweeps."""

import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import drop_post  # noqa: E402
from kapsi import measure  # noqa: E402

CORNERS = {"ss_cold": "tab:blue", "ss_hot": "tab:orange", "tt": "tab:green", "ff_hot": "tab:red"}
PANELS = [("sink", "full range, sink"), ("source", "full range, source"),
          ("low_sink", "low range, sink"), ("low_source", "low range, source")]
COMPLIANCE = 0.45     # the specification's drop


def main(run, target):
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.5), dpi=90, sharex=True)
    print(f"{'corner':8s} {'sweep':11s} {'I at 1.0 V':>11s} {'1 % point':>10s}")
    for (case, title), axis in zip(PANELS, axes.flat):
        for corner, color in CORNERS.items():
            folder = Path(run) / "spec" / "drop" / corner
            if not folder.is_dir():
                raise SystemExit(f"{folder}: no such run folder")
            try:
                drop, current = drop_post.read_case(folder, case)
                knee, reference = measure.compliance_knee(drop, current, drop_post.SHARE)
            except measure.MeasureError as error:
                raise SystemExit(f"{folder}: {error}") from None
            print(f"{corner:8s} {case:11s} {reference * 1e6:8.3f} uA {knee * 1e3:7.1f} mV")
            axis.plot(drop, current * 1e6, color=color,
                      label=f"{corner} (1 % at {knee * 1e3:.0f} mV)")
            axis.axvline(knee, color=color, linestyle=":", linewidth=0.8)
        axis.axvline(COMPLIANCE, color="gray", linestyle="--", linewidth=0.8)
        axis.set_title(title, fontsize=10)
        axis.set_ylabel("I (uA)")
        axis.legend(loc="lower right", fontsize=8)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("drop across the output (V)")
        axis.set_xlim(0, 0.6)
    figure.suptitle("KAPSI code 63 current against drop, extracted stage (drop bench, DC), "
                    "flat on to 1.0 V; dashed: 0.45 V", fontsize=10)
    figure.tight_layout()

    # A palette of 128 colours keeps the file small: the antialiased curves of four corners
    # made an RGBA file of about 100 KB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(128).save(target, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_drop.py RUN_FOLDER PNG")
    main(*sys.argv[1:3])
