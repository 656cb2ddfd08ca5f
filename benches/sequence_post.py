#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sequence_post.py   abort residual, low-code phase charge and response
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
CUT = 100e-6          # the aborted phase runs this long
OPENED = 10e-6        # residual is read this long after the TG opens
SPAN = 150e-6         # settled current: the last part of each full phase
BAND = 0.01           # settling band about the settled current

# Charge after the phase ends, for the current's fall (a few ns). Kept short because the TG
# closes as the anodic phase ends and returns the abort's residual through the electrode at
# about 1 uA: 10 us of it would add 3 % to the code-1 anodic charge.
TAIL = 1e-6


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


def main(folder):
    data = measure.read_wrdata(Path(folder) / "sequence.txt",
                               ["i_el", "v_el", "v_ret", "cath", "anod", "dis"])
    time = data["time"]
    logic = 0.5 * float(np.max(data["cath"]))
    if not logic > 0.3:
        raise MeasureError("cathodic phase never asserted")

    # the aborted phase, then the code-1 pulse
    cut, cath = windows(time, data["cath"], logic, 2, "cath")
    (anod,) = windows(time, data["anod"], logic, 1, "anod")
    if not abs((cut[1] - cut[0]) - CUT) < 2e-6:
        raise MeasureError(f"aborted phase ran {(cut[1] - cut[0]) * 1e6:.1f} us, not "
                           f"{CUT * 1e6:.0f} us")
    if not cut[1] < cath[0] < cath[1] < anod[0]:
        raise MeasureError("phases out of order: an anodic phase followed the abort")

    # residual when the TG opens after the abort's discharge
    _, dis_falls = measure.edges(time, data["dis"], logic)
    opened = [fall for fall in dis_falls if cut[1] < fall < cath[0]]
    if len(opened) != 1:
        raise MeasureError(f"expected the TG to open once between the abort and the next "
                           f"pulse, saw {len(opened)}")
    if not opened[0] + OPENED < cath[0]:
        raise MeasureError("the next phase starts before the residual is read")
    v_res = measure.value_at(time, data["v_el"] - data["v_ret"], opened[0] + OPENED)
    q_cut = measure.integrate(time, data["i_el"], cut[0], cut[1] + TAIL)

    target = CODE / 63 * FULL_SCALE * PHASE
    q_cath = measure.integrate(time, data["i_el"], cath[0], cath[1] + TAIL)
    q_anod = measure.integrate(time, data["i_el"], anod[0], anod[1] + TAIL)
    err_cath = measure.charge_error_pct(q_cath, target)
    err_anod = measure.charge_error_pct(q_anod, -target)
    over_cath, settle_cath = response(time, data["i_el"], *cath)
    over_anod, settle_anod = response(time, -data["i_el"], *anod)

    print(f"q_abort_nc = {q_cut * 1e9:.4f}")
    print(f"vres_abort_mv = {abs(v_res) * 1e3:.4f}")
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
