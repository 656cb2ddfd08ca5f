#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dnl_post.py   DNL, least step and settling residue of both staircases
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kapsi import measure  # noqa: E402

PINS = ["c0", "c1", "c2", "c3", "c4", "c5"]
# Residue below which two changes of a hold are the solver's scatter, and above which a
# reading is not taken (well inside 0.05 LSB; the sign-off row is tighter).
FLOOR_LSB = 1e-4
READ_LSB = 0.05
# sink: cathodic pin held high, anodic low; source the other way
PHASES = {"sink": ("cath", "anod"), "source": ("anod", "cath")}


def staircase(folder, polarity):
    """Currents of codes 0..63 at the ends of their holds, and each hold's residue in LSB."""
    name = f"dnl_{polarity}.txt"
    data = measure.read_wrdata(Path(folder) / name,
                               [polarity] + PINS + ["cath", "anod", "vcore"])
    time, current, vcore = data["time"], data[polarity], data["vcore"]
    on, off = PHASES[polarity]
    if not (np.all(data[on] > 0.9 * vcore) and np.all(data[off] < 0.1 * vcore)):
        raise measure.MeasureError(f"{name}: {on} is not held high and {off} low throughout")
    holds = measure.staircase(time, [data[pin] for pin in PINS], vcore)
    currents = [measure.value_at(time, current, stop) for _, _, stop in holds]
    lsb = (currents[63] - currents[0]) / 63.0
    if not lsb > 0:
        raise measure.MeasureError(f"{name}: code 63 reads no more than code 0")
    residues = [measure.settle_residue(time, current, start, stop, FLOOR_LSB * lsb) / lsb
                for _, start, stop in holds]
    return currents, residues


def main(folder):
    trouble = measure.solver_trouble(Path(folder) / "run.log")
    if trouble:
        raise measure.MeasureError("ngspice did not solve every point directly:\n  "
                                   + "\n  ".join(trouble[:20]))
    currents, residues = {}, {}
    for polarity in PHASES:
        currents[polarity], residues[polarity] = staircase(folder, polarity)
    worst = [(value, polarity, code) for polarity in PHASES
             for code, value in enumerate(residues[polarity])]
    residue, polarity, code = max(worst)
    print(f"settle_residue_lsb = {residue:.3g}")
    if residue > READ_LSB:
        raise measure.MeasureError(f"{polarity} code {code} has not settled: {residue:.3g} LSB "
                                   f"left at its reading (at most {READ_LSB} LSB is read)")
    sink = measure.dnl(currents["sink"])
    source = measure.dnl(currents["source"])
    print(f"i63_sink_dc_ua = {currents['sink'][63] * 1e6:.4f}")
    print(f"i63_source_dc_ua = {currents['source'][63] * 1e6:.4f}")
    print(f"dnl_max_lsb = {measure.worst_of([sink[0], source[0]], 'max'):.5f}")
    print(f"step_min_lsb = {measure.worst_of([sink[1], source[1]], 'min'):.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except measure.MeasureError as error:
        sys.exit(f"dnl_post: {error}")
