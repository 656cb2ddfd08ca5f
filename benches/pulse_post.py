#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pulse_post.py   phase charge, residual, supply and response of three pulses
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
LOW_SCALE = 25e-6
PHASE = 200e-6
SHORT = 50e-6
TAIL = 10e-6          # charge after the phase ends: the current's fall
SETTLED = 50e-6       # supply current is taken from here to the phase end
SPAN = 150e-6         # settled current: the last part of each long phase
SPAN_SHORT = 25e-6    # and of each short phase
BAND = 0.01           # settling band about the settled current
LENGTH_TOL = 20e-9    # a phase's length against its count (edges marked in the deck)


# ----------------------------------------------------------------------------
# pulses
# ----------------------------------------------------------------------------

def phases(time, cath, anod, logic):
    """The three pulses' (cathodic, anodic) windows: short full range, long, short low range."""
    cathodic = measure.pulses(time, cath, logic, 3)
    anodic = measure.pulses(time, anod, logic, 3)
    runs = list(zip(cathodic, anodic))
    for (first, second), length, name in zip(runs, (SHORT, PHASE, SHORT),
                                             ("short", "long", "low-range")):
        for rise, fall in (first, second):
            if abs((fall - rise) - length) > LENGTH_TOL:
                raise MeasureError(f"{name} pulse: a phase lasts {(fall - rise) * 1e6:.2f} us, "
                                   f"expected {length * 1e6:.0f} us")
        if not first[1] < second[0]:
            raise MeasureError(f"{name} pulse: the anodic phase starts before the cathodic ends")
    for before, after in zip(runs, runs[1:]):
        if not before[1][1] < after[0][0]:
            raise MeasureError("the pulses overlap or come out of order")
    return runs


def response(time, current, start, stop, span):
    """Peak over the settled current (%), its charge (C) and the settling time (s) of one
    phase, sign made positive."""
    settled = measure.settled_mean(time, current, start, stop, span)
    return (measure.overshoot_pct(time, current, start, stop, settled),
            measure.excess_charge(time, current, start, stop, settled),
            measure.settling_time(time, current, start, stop, settled, BAND))


def charges(time, current, cath, anod):
    return (measure.integrate(time, current, cath[0], cath[1] + TAIL),
            measure.integrate(time, current, anod[0], anod[1] + TAIL))


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def main(folder):
    data = measure.read_wrdata(Path(folder) / "pulse.txt",
                               ["i_el", "v_el", "v_ret", "i_dd", "cath", "anod", "dis"])
    time = data["time"]
    i_el = data["i_el"]
    logic = 0.5 * float(np.max(data["cath"]))
    if not logic > 0.3:
        raise MeasureError("cathodic phase never asserted")
    short, (cath, anod), low = phases(time, data["cath"], data["anod"], logic)

    # long pulse: charge, residual after its 1 ms discharge, supply, response
    target = CODE / 63 * FULL_SCALE * PHASE
    _, dis_falls = measure.edges(time, data["dis"], logic)
    opened = [fall for fall in dis_falls if anod[1] < fall < low[0][0]]
    if len(opened) != 1:
        raise MeasureError("the discharge gate did not open once between the long pulse and "
                           "the low-range pulse")
    opened = opened[0]
    if not opened - anod[1] > 900e-6:
        raise MeasureError("the long pulse's discharge is shorter than 900 us")

    q_cath, q_anod = charges(time, i_el, cath, anod)
    q_err = measure.worst_of([measure.charge_error_pct(q_cath, target),
                              measure.charge_error_pct(q_anod, -target)], "max")

    v_res = measure.value_at(time, data["v_el"] - data["v_ret"], opened + 10e-6)

    sup_cath = measure.mean_over(time, data["i_dd"], cath[0] + SETTLED, cath[1])
    sup_anod = measure.mean_over(time, data["i_dd"] + i_el, anod[0] + SETTLED, anod[1])

    # idle supply: code 0 with the TG on before the first trig (the trig comes 301 us before the
    # first phase, the run starts 381 us before it), and code 63 held in the discharge after
    # the long pulse (the TG's current comes from the return, not from VDD)
    first = short[0][0]
    idle_code0 = measure.mean_over(time, data["i_dd"], first - 340e-6, first - 305e-6)
    idle_code63 = measure.mean_over(time, data["i_dd"], anod[1] + 100e-6, opened - 50e-6)
    rise = measure.worst_of([measure.rise_time(time, i_el, cath[0], cath[1]),
                             measure.rise_time(time, i_el, anod[0], anod[1])], "max")

    peak_cath, q_over_cath, settle_cath = response(time, i_el, *cath, SPAN)
    peak_anod, q_over_anod, settle_anod = response(time, -i_el, *anod, SPAN)

    # short full-range pulse: balance and each phase's charge against the coded one
    coded = CODE / 63 * FULL_SCALE * SHORT
    q_short_cath, q_short_anod = charges(time, i_el, *short)
    short_balance = measure.charge_balance_pct(q_short_cath, q_short_anod, coded)
    short_err_cath = measure.charge_error_pct(q_short_cath, coded)
    short_err_anod = measure.charge_error_pct(q_short_anod, -coded)
    short_err = measure.worst_of([short_err_cath, short_err_anod], "max")

    # short low-range pulse: peaks
    peak_low_cath = response(time, i_el, *low[0], SPAN_SHORT)[0]
    peak_low_anod = response(time, -i_el, *low[1], SPAN_SHORT)[0]
    low_settled = measure.settled_mean(time, i_el, *low[0], SPAN_SHORT)
    if not 0.5 * LOW_SCALE < low_settled < 1.5 * LOW_SCALE:
        raise MeasureError(f"low-range pulse carries {low_settled * 1e6:.2f} uA, not the low range")

    print(f"q_cath_nc = {q_cath * 1e9:.4f}")
    print(f"q_anod_nc = {q_anod * 1e9:.4f}")
    print(f"q_err_pct = {q_err:.4f}")
    print(f"vres_mv = {abs(v_res) * 1e3:.4f}")
    print(f"isup_ua = {measure.worst_of([sup_cath, sup_anod], 'max') * 1e6:.3f}")
    print(f"isup_idle_code0_ua = {idle_code0 * 1e6:.3f}")
    print(f"isup_idle_code63_ua = {idle_code63 * 1e6:.3f}")
    print(f"rise_us = {rise * 1e6:.4f}")
    print(f"peak_cath_pct = {peak_cath:.3f}")
    print(f"peak_anod_pct = {peak_anod:.3f}")
    print(f"settle_cath_us = {settle_cath * 1e6:.3f}")
    print(f"settle_anod_us = {settle_anod * 1e6:.3f}")
    print(f"q_over_cath_pc = {q_over_cath * 1e12:.3f}")
    print(f"q_over_anod_pc = {q_over_anod * 1e12:.3f}")
    print(f"short_q_cath_nc = {q_short_cath * 1e9:.5f}")
    print(f"short_q_anod_nc = {q_short_anod * 1e9:.5f}")
    print(f"short_balance_pct = {short_balance:.4f}")
    print(f"short_q_err_cath_pct = {short_err_cath:.4f}")
    print(f"short_q_err_anod_pct = {short_err_anod:.4f}")
    print(f"short_q_err_pct = {short_err:.4f}")
    print(f"peak_low_cath_pct = {peak_low_cath:.3f}")
    print(f"peak_low_anod_pct = {peak_low_anod:.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
