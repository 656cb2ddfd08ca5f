#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cut_post.py   charge after each cut and the residual where the gate opens
# ----------------------------------------------------------------------------
"""Reads cut.txt from $SIGNOFF_DIR (or the folder given) and prints the cut bench's figures."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kapsi import measure  # noqa: E402
from kapsi.measure import MeasureError  # noqa: E402

Q_PHASE = 100e-6 * 200e-6   # coded charge of one whole phase, code 63
HOLD = 29.9e-3              # the sequencer's abort discharge is 30 ms: no gate opens sooner

# case, time of the cut, time by which its gate must have opened (the deck's schedule: the next
# trig, plus the clock edge that takes it)
CASES = [("en", 151.75e-6, 30175e-6), ("sag", 30281.75e-6, 60305e-6),
         ("clock", 60411.3e-6, 92485e-6), ("gap", 92716.3e-6, 124885e-6)]


def main(folder):
    data = measure.read_wrdata(Path(folder) / "cut.txt",
                               ["i_out", "v_dl", "tg", "cath", "anod", "dis", "fault", "safe",
                                "vdd"])
    time = data["time"]
    gate_high = 0.5 * float(np.max(data["tg"]))
    logic = 0.5 * float(np.max(data["cath"]))
    if not gate_high > 1.0 or not logic > 0.3:
        raise MeasureError("discharge gate or cathodic request never driven")
    cath_rises, cath_falls = measure.edges(time, data["cath"], logic)
    dis_rises, _ = measure.edges(time, data["dis"], logic)

    for name, cut, until in CASES:
        charge, left, opened = measure.after_cut(time, data["i_out"], data["v_dl"], data["tg"],
                                                 cut, until, gate_high)
        # the sequencer's discharge: its first rise after the cut
        aborted = [t for t in dis_rises if cut < t < opened]
        if not aborted:
            raise MeasureError(f"{name}: the sequencer never requested its discharge")
        if opened - aborted[0] < HOLD:
            raise MeasureError(f"{name}: gate opened {(opened - aborted[0]) * 1e3:.3f} ms after "
                               f"the abort, before the next trig")
        inside = (time >= cut) & (time <= opened)
        latched = float(np.max(data["safe"][inside])) > gate_high
        told = float(np.max(data["fault"][inside])) > logic
        print(f"q_second_{name}_pct = {100.0 * charge / Q_PHASE:.4f}")
        print(f"vres_{name}_mv = {abs(left) * 1e3:.4f}")
        print(f"latched_{name} = {int(latched and told)}")
        print(f"gate_on_{name}_ms = {(opened - aborted[0]) * 1e3:.3f}")
        if name in ("clock", "gap"):
            # the watchdog's time: from the phase's start (clock) or end (gap) to the latch
            rises, _ = measure.edges(time[inside], data["safe"][inside], gate_high)
            if not rises:
                raise MeasureError(f"{name}: the safe-state latch never set")
            marks = cath_rises if name == "clock" else cath_falls
            began = [t for t in marks if t < cut]
            if not began:
                raise MeasureError(f"{name}: no phase before the cut")
            print(f"trip_{name}_us = {(rises[0] - began[-1]) * 1e6:.1f}")
            if name == "clock":
                watchdog(data, began[-1], rises[0])


def watchdog(data, start, trip):
    """The phase watchdog's figures from the clock case: the live phase before the clock
    stopped, and the output current and the discharge gate after the trip, the cathodic phase
    still requested (the clock restarts 2150 us after the phase start)."""
    time = data["time"]
    i_abs = np.abs(data["i_out"])
    if not trip + 100e-6 < start + 2150e-6:
        raise MeasureError("the watchdog tripped too late for its reading window")
    print(f"i_phase_ua = {measure.mean_over(time, i_abs, start + 50e-6, start + 90e-6) * 1e6:.3f}")
    window = (time >= trip + 80e-6) & (time <= trip + 100e-6)
    if not np.any(window):
        raise MeasureError("no point 80 to 100 us after the trip")
    print(f"i_off_na = {float(np.max(i_abs[window])) * 1e9:.5f}")
    vdd = measure.value_at(time, data["vdd"], trip + 100e-6)
    tg = measure.value_at(time, data["tg"], trip + 100e-6)
    print(f"tg_on = {int(tg > 0.9 * vdd)}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
