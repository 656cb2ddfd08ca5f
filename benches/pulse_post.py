#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pulse_post.py   phase charge, residual, supply and response of one pulse
# ----------------------------------------------------------------------------
"""Reads pulse.txt from $SIGNOFF_DIR (or the folder given) and prints the pulse figures."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kapsi import measure  # noqa: E402
from kapsi.measure import MeasureError  # noqa: E402

CODE = 63
FULL_SCALE = 100e-6
PHASE = 200e-6
TAIL = 10e-6          # charge after the phase ends: the current's fall
SETTLED = 50e-6       # supply current is taken from here to the phase end
SPAN = 150e-6         # settled current: the last part of each phase
BAND = 0.01           # settling band about the settled current


def one_window(time, level, threshold, name):
    rises, falls = measure.edges(time, level, threshold)
    if len(rises) != 1 or len(falls) != 1 or not falls[0] > rises[0]:
        raise MeasureError(f"{name}: expected one pulse, saw {len(rises)} rises, {len(falls)} falls")
    return rises[0], falls[0]


def response(time, current, start, stop):
    """Overshoot (%), its charge (C) and the settling time (s) of one phase, sign made positive."""
    settled = measure.settled_mean(time, current, start, stop, SPAN)
    return (measure.overshoot_pct(time, current, start, stop, settled),
            measure.excess_charge(time, current, start, stop, settled),
            measure.settling_time(time, current, start, stop, settled, BAND))


def main(folder):
    data = measure.read_wrdata(Path(folder) / "pulse.txt",
                               ["i_el", "v_el", "v_ret", "i_dd", "cath", "anod", "dis"])
    time = data["time"]
    logic = 0.5 * float(np.max(data["cath"]))
    if not logic > 0.3:
        raise MeasureError("cathodic phase never asserted")

    target = CODE / 63 * FULL_SCALE * PHASE
    cath = one_window(time, data["cath"], logic, "cath")
    anod = one_window(time, data["anod"], logic, "anod")
    dis_rises, dis_falls = measure.edges(time, data["dis"], logic)
    if not dis_falls or dis_falls[-1] < anod[1]:
        raise MeasureError("the discharge gate never opened after the pulse")
    opened = dis_falls[-1]

    q_cath = measure.integrate(time, data["i_el"], cath[0], cath[1] + TAIL)
    q_anod = measure.integrate(time, data["i_el"], anod[0], anod[1] + TAIL)
    q_err = measure.worst_of([measure.charge_error_pct(q_cath, target),
                              measure.charge_error_pct(q_anod, -target)], "max")

    v_res = measure.value_at(time, data["v_el"] - data["v_ret"], opened + 10e-6)

    sup_cath = measure.mean_over(time, data["i_dd"], cath[0] + SETTLED, cath[1])
    sup_anod = measure.mean_over(time, data["i_dd"] + data["i_el"], anod[0] + SETTLED, anod[1])

    # idle supply: code 0 in the reset discharge before trig, and code 63 held in the
    # discharge after the pulse (the TG's current comes from the return, not from VDD)
    idle_code0 = measure.mean_over(time, data["i_dd"], cath[0] - 800e-6, cath[0] - 350e-6)
    idle_code63 = measure.mean_over(time, data["i_dd"], anod[1] + 100e-6, opened - 50e-6)
    rise = measure.worst_of([measure.rise_time(time, data["i_el"], cath[0], cath[1]),
                             measure.rise_time(time, data["i_el"], anod[0], anod[1])], "max")

    over_cath, q_over_cath, settle_cath = response(time, data["i_el"], *cath)
    over_anod, q_over_anod, settle_anod = response(time, -data["i_el"], *anod)
    overshoot = measure.worst_of([over_cath, over_anod], "max")

    print(f"q_cath_nc = {q_cath * 1e9:.4f}")
    print(f"q_anod_nc = {q_anod * 1e9:.4f}")
    print(f"q_err_pct = {q_err:.4f}")
    print(f"vres_mv = {abs(v_res) * 1e3:.4f}")
    print(f"isup_ua = {measure.worst_of([sup_cath, sup_anod], 'max') * 1e6:.3f}")
    print(f"isup_idle_code0_ua = {idle_code0 * 1e6:.3f}")
    print(f"isup_idle_code63_ua = {idle_code63 * 1e6:.3f}")
    print(f"rise_us = {rise * 1e6:.4f}")
    print(f"overshoot_pct = {overshoot:.3f}")
    print(f"overshoot_cath_pct = {over_cath:.3f}")
    print(f"overshoot_anod_pct = {over_anod:.3f}")
    print(f"settle_cath_us = {settle_cath * 1e6:.3f}")
    print(f"settle_anod_us = {settle_anod * 1e6:.3f}")
    print(f"q_over_cath_pc = {q_over_cath * 1e12:.3f}")
    print(f"q_over_anod_pc = {q_over_anod * 1e12:.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
