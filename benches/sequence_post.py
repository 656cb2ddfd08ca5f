#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sequence_post.py   abort residuals, low-code phase charge and response
# ----------------------------------------------------------------------------
"""Reads sequence.txt from $SIGNOFF_DIR (or the folder given) and prints the sequence figures."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kapsi import measure  # noqa: E402
from kapsi.measure import MeasureError  # noqa: E402

CODE = 1
FULL_SCALE = 100e-6
PHASE = 200e-6
LONG = 1000e-6        # the longest phase, aborted in the gap
CUT = 100e-6          # the phase aborted mid-way runs this long
LENGTH_TOL = 0.1e-6   # a phase's length against its count (edges on the bench clock's events)
HOLD = 29.9e-3        # the gate is held from the abort to the next trig, 30 ms later
GAP = 50e-6
SPAN = 150e-6         # settled current: the last part of each full phase
BAND = 0.01           # settling band about the settled current

# Charge after the phase ends, for the current's fall (a few ns). Kept short because the TG
# closes as an aborted phase ends and returns its charge through the electrode at about 2 uA.
TAIL = 1e-6

# the aborted cases in the order run: figure name, phase length, where the abort falls
ABORTS = [("abort", CUT, "phase"), ("abort_phase_end", PHASE, "phase end"),
          ("abort_gap", PHASE, "gap"), ("abort_long", LONG, "gap")]


def windows(time, level, threshold, count, name):
    rises, falls = measure.edges(time, level, threshold)
    if len(rises) != count or len(falls) != count:
        raise MeasureError(f"{name}: expected {count} pulses, saw {len(rises)} rises, "
                           f"{len(falls)} falls")
    pairs = list(zip(rises, falls))
    if not all(fall > rise for rise, fall in pairs):
        raise MeasureError(f"{name}: a pulse falls before it rises")
    return pairs


def response(time, current, start, stop):
    """Overshoot (%) and settling time (s) of one phase, sign made positive."""
    settled = measure.settled_mean(time, current, start, stop, SPAN)
    return (measure.overshoot_pct(time, current, start, stop, settled),
            measure.settling_time(time, current, start, stop, settled, BAND))


def aborted(data, logic, phase, until, length, where, name):
    """Charge of an aborted pulse's phase and the double layer's voltage where the gate opens.

    The gate must close at the phase's end (an abort in the phase or at its last edge) or
    within the gap, and stay on to the next trig, which is at least HOLD later and comes
    before `until`."""
    time = data["time"]
    start, stop = phase
    if not abs((stop - start) - length) < LENGTH_TOL:
        raise MeasureError(f"{name}: phase ran {(stop - start) * 1e6:.2f} us, not "
                           f"{length * 1e6:.0f} us")
    dis = [(rise, fall) for rise, fall in measure.spans(time, data["dis"], logic)
           if stop - 1e-6 < rise < until]
    if len(dis) != 1:
        raise MeasureError(f"{name}: expected one discharge before the next case, saw {len(dis)}")
    closed, opened = dis[0]
    if where == "gap":
        if not stop + 1e-6 < closed < stop + GAP:
            raise MeasureError(f"{name}: discharge starts {(closed - stop) * 1e6:.2f} us after "
                               f"the phase, not within the gap")
    elif not closed < stop + 1e-6:
        raise MeasureError(f"{name}: discharge starts {(closed - stop) * 1e6:.2f} us after the "
                           f"phase, not at its end")
    if not opened - closed > HOLD:
        raise MeasureError(f"{name}: gate opened {(opened - closed) * 1e3:.3f} ms after the "
                           f"abort, before the next trig")
    if not opened <= until + 1e-6:
        raise MeasureError(f"{name}: the gate was still on when the next case began")
    v_res = measure.value_at(time, data["v_dl"] - data["v_ret"], opened)
    return measure.integrate(time, data["i_el"], start, stop + TAIL), abs(v_res)


def main(folder):
    data = measure.read_wrdata(Path(folder) / "sequence.txt",
                               ["i_el", "v_el", "v_dl", "v_ret", "cath", "anod", "dis"])
    time = data["time"]
    logic = 0.5 * float(np.max(data["cath"]))
    if not logic > 0.3:
        raise MeasureError("cathodic phase never asserted")

    # the four aborted phases, then the code-1 pulse
    *cuts, cath = windows(time, data["cath"], logic, 5, "cath")
    (anod,) = windows(time, data["anod"], logic, 1, "anod")
    if not cuts[-1][1] < cath[0] < cath[1] < anod[0]:
        raise MeasureError("phases out of order: an anodic phase followed an abort")

    figures = {}
    for (name, length, where), phase, after in zip(ABORTS, cuts, cuts[1:] + [cath]):
        figures[name] = aborted(data, logic, phase, after[0], length, where, name)

    target = CODE / 63 * FULL_SCALE * PHASE
    q_cath = measure.integrate(time, data["i_el"], cath[0], cath[1] + TAIL)
    q_anod = measure.integrate(time, data["i_el"], anod[0], anod[1] + TAIL)
    err_cath = measure.charge_error_pct(q_cath, target)
    err_anod = measure.charge_error_pct(q_anod, -target)
    over_cath, settle_cath = response(time, data["i_el"], *cath)
    over_anod, settle_anod = response(time, -data["i_el"], *anod)

    for name, (charge, residual) in figures.items():
        print(f"q_{name}_nc = {charge * 1e9:.4f}")
        print(f"vres_{name}_mv = {residual * 1e3:.4f}")
    print(f"q_cath_pc = {q_cath * 1e12:.3f}")
    print(f"q_anod_pc = {q_anod * 1e12:.3f}")
    print(f"q_err_cath_pct = {err_cath:.4f}")
    print(f"q_err_anod_pct = {err_anod:.4f}")
    print(f"q_err_pct = {measure.worst_of([err_cath, err_anod], 'max'):.4f}")
    print(f"overshoot_cath_pct = {over_cath:.3f}")
    print(f"overshoot_anod_pct = {over_anod:.3f}")
    print(f"settle_cath_us = {settle_cath * 1e6:.3f}")
    print(f"settle_anod_us = {settle_anod * 1e6:.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
