#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drop_post.py   compliance knee of each drop sweep
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kapsi import measure  # noqa: E402

COLUMNS = ["i_out", "el", "vdd", "son", "aon", "tg"]
# sweep: (file, interlock output that must be high, phase's rail)
CASES = {
    "sink":       ("drop_sink.txt",       "son", "vss"),
    "source":     ("drop_source.txt",     "aon", "vdd"),
    "low_sink":   ("drop_low_sink.txt",   "son", "vss"),
    "low_source": ("drop_low_source.txt", "aon", "vdd"),
}
SHARE = 0.01


def read_case(folder, case):
    """Drop across the output (V) and the phase's current (A) of one sweep, in sweep order.

    Fails unless the interlock holds the sweep's phase on and the other phase and the discharge
    gate off at every point (above 90 % and below 10 % of VDD)."""
    name, on, rail = CASES[case]
    data = measure.read_sweep(Path(folder) / name, COLUMNS)
    high, low = 0.9 * data["vdd"], 0.1 * data["vdd"]
    off = [pin for pin in ("son", "aon", "tg") if pin != on]
    if not (np.all(data[on] > high) and all(np.all(data[pin] < low) for pin in off)):
        raise measure.MeasureError(f"{name}: {on} is not held on and {', '.join(off)} off "
                                   "at every point")
    drop = data["el"] if rail == "vss" else data["vdd"] - data["el"]
    return drop, data["i_out"]


def main(folder):
    trouble = measure.solver_trouble(Path(folder) / "run.log")
    if trouble:
        raise measure.MeasureError("ngspice did not solve every point directly:\n  "
                                   + "\n  ".join(trouble[:20]))
    for case in CASES:
        drop, current = read_case(folder, case)
        knee, reference = measure.compliance_knee(drop, current, SHARE)
        print(f"i_far_{case}_ua = {reference * 1e6:.4f}")
        print(f"knee_{case}_mv = {knee * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except measure.MeasureError as error:
        sys.exit(f"drop_post: {error}")
