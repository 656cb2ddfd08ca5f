#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# step_post.py   settling of each phase after the electrode step
# ----------------------------------------------------------------------------
"""Reads step.txt from $SIGNOFF_DIR (or the folder given) and prints the time from each 0.5 V
step of the electrode to the output's last exit from 0.1 % of its final current."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kapsi import measure  # noqa: E402

BAND = 0.001          # settling band about the final current
SPAN = 50e-6          # final current: the last part of each hold
STEPS = {"sink": (200e-6, 700e-6, 1), "source": (850e-6, 1350e-6, -1)}


def main(folder):
    data = measure.read_wrdata(Path(folder) / "step.txt", ["i_el"])
    times = {}
    for name, (step, stop, sign) in STEPS.items():
        current = sign * data["i_el"]
        final = measure.settled_mean(data["time"], current, step, stop, SPAN)
        times[name] = measure.settling_time(data["time"], current, step, stop, final, BAND)
        print(f"i_final_{name}_ua = {final * 1e6:.4f}")
        print(f"step_settle_{name}_us = {times[name] * 1e6:.2f}")
    print(f"step_settle_us = {measure.worst_of(list(times.values()), 'max') * 1e6:.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
