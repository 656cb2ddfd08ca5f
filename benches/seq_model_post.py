#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# seq_model_post.py   sequencer on the channel model: pulses against the plan
# ----------------------------------------------------------------------------
"""Reads seq_model.txt and the clock's events seq_model_clk.txt from $SIGNOFF_DIR (or the folder
given), takes each pulse's settings from the host lines at each clock edge, checks every pulse
and prints each failure and `failures = N`."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kapsi import measure, sequencer  # noqa: E402
from kapsi.measure import MeasureError  # noqa: E402

HOST = ["rst", "trig", "abort", "codea", "codeb", "low", "anod1", "hold", "long", "short"]
NAMES = ["i_el", "i_phase", "v_dl", "cath", "anod", "dis", "busy"] + HOST
CLOCK = "seq_model_clk.txt"   # the digital clock's events, as ngspice's eprint writes them
PERIOD = 1e-6
LEAD = 0.1e-6             # host lines are read this long before each clock edge

# fixed discharges of build/kapsi_seq.vvp (the sequencer's defaults), clock periods
ABORT_DIS = sequencer.ABORT_DIS
RESET_DIS = sequencer.RESET_DIS

# count sets as wired in the deck: settle, phase, gap, discharge
COUNTS = {"long": (300, 200, 50, 1000), "short": (20, 50, 10, 100)}


def read_clock(path):
    """Rising edges of the clock from ngspice's `eprint clk`: a header, one line of time and
    state at each event (level 0, 1 or U, then strength s, r, z or u: 0s, 1s, Uu, ...), then
    sections headed "****" (messages, statistics)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    times, states = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if times and fields[0].startswith("****"):
            break
        try:
            at = float(fields[0]) if len(fields) == 2 else None
        except ValueError:
            at = None
        if at is None:
            if times:
                raise MeasureError(f"{path}:{number}: not an event line: {line.strip()!r}")
            continue              # the header
        if not (np.isfinite(at) and len(fields[1]) == 2 and fields[1][0] in "01U"
                and fields[1][1] in "srzu"):
            raise MeasureError(f"{path}:{number}: not an event line: {line.strip()!r}")
        times.append(at)
        states.append(fields[1][0])
    if np.any(np.diff(times) < 0):
        raise MeasureError(f"{path}: event times do not rise")
    return np.array([at for k, (at, state) in enumerate(zip(times, states))
                     if state == "1" and (k == 0 or states[k - 1] != "1")])


def clock_edges(time, edges):
    """The clock's rising edges over the record, one period apart from start to end."""
    if edges.size < 2:
        raise MeasureError("no clock in the record")
    step = np.diff(edges)
    if not np.all(np.abs(step - PERIOD) < 0.3 * PERIOD):
        raise MeasureError(f"clock edges {step.min() * 1e6:.3f} to {step.max() * 1e6:.3f} us "
                           f"apart, not {PERIOD * 1e6:.0f} us")
    if edges[0] > time[0] + PERIOD or edges[-1] < time[-1] - 1.5 * PERIOD:
        raise MeasureError(f"the clock runs from {edges[0] * 1e6:.2f} to {edges[-1] * 1e6:.2f} "
                           f"us, not over the record's {time[0] * 1e6:.2f} to "
                           f"{time[-1] * 1e6:.2f} us")
    return edges[(edges - LEAD >= time[0]) & (edges <= time[-1])]


def host_lines(time, data, edges, vcore):
    """Each host line as the sequencer reads it at each clock edge."""
    lines = {}
    for name in HOST:
        before = measure.levels_at(time, data[name], edges - LEAD, 0.2 * vcore, 0.8 * vcore)
        at = measure.levels_at(time, data[name], edges, 0.2 * vcore, 0.8 * vcore)
        if np.any(before != at):
            k = int(np.nonzero(before != at)[0][0])
            raise MeasureError(f"host line {name} changes within {LEAD * 1e6:.1f} us of the "
                               f"clock edge at {edges[k] * 1e6:.2f} us")
        lines[name] = before
    return lines


def settings(lines, k):
    if lines["long"][k] == lines["short"][k]:
        raise MeasureError(f"count lines long and short both {int(lines['long'][k])} at clock "
                           f"edge {k}")
    counts = COUNTS["long" if lines["long"][k] else "short"]
    return sequencer.Settings(code=42 * int(lines["codea"][k]) + 21 * int(lines["codeb"][k]),
                              low=bool(lines["low"][k]),
                              anodic_first=bool(lines["anod1"][k]), hold=bool(lines["hold"][k]),
                              settle=counts[0], phase=counts[1], gap=counts[2], dis=counts[3])


def read_run(folder, abort_dis=ABORT_DIS, reset_dis=RESET_DIS):
    """The plan taken from the host lines, and the run's waveforms and spans. abort_dis and
    reset_dis are the sequencer's fixed discharges in clock periods."""
    data = measure.read_wrdata(Path(folder) / "seq_model.txt", NAMES, single_scale=True)
    time = data["time"]
    vcore = float(np.max(data["rst"]))
    if not 0.9 < vcore < 1.5:
        raise MeasureError(f"reset line swings to {vcore:.3f} V, not a vcore level")
    edges = clock_edges(time, read_clock(Path(folder) / CLOCK))
    lines = host_lines(time, data, edges, vcore)
    resets = measure.spans(time, vcore - data["rst"], 0.5 * vcore)
    plan = sequencer.plan_pulses(edges, lines["trig"], lines["abort"],
                                 [settings(lines, k) for k in range(edges.size)], resets,
                                 abort_dis=abort_dis, reset_dis=reset_dis)
    run = {name: data[name] for name in ("time", "i_el", "i_phase", "v_dl")}
    for name in ("cath", "anod", "dis", "busy"):
        run[name] = measure.spans(time, data[name], 0.5 * vcore)
    return plan, run


def coverage(plan):
    """The bench's cases that the plan lacks."""
    whole = [pulse for pulse in plan.pulses if not pulse.cut]
    cuts = {pulse.cut for pulse in plan.pulses}
    missing = []
    for order in (False, True):
        if not any(pulse.settings.anodic_first == order for pulse in whole):
            missing.append(f"a whole {'anodic' if order else 'cathodic'}-first pulse")
    for low in (False, True):
        if not any(pulse.settings.low == low for pulse in whole):
            missing.append(f"a whole {'low' if low else 'full'}-range pulse")
    if len({pulse.settings.code for pulse in whole}) < 2:
        missing.append("two codes in whole pulses")
    for state in (sequencer.SETTLE, sequencer.FIRST, sequencer.GAP, sequencer.SECOND):
        if f"abort in {state}" not in cuts:
            missing.append(f"an abort in {state}")
    if not any(sequencer.DISCH in pulse.aborts for pulse in whole):
        missing.append("an abort in DISCH")
    if not cuts & {"reset in FIRST", "reset in SECOND"}:
        missing.append("a reset in a phase")
    if not any(pulse.settings.phase == 200 and pulse.settings.dis == 1000 for pulse in whole):
        missing.append("a whole pulse with the default counts")
    if not any({"code", "anodic_first"} <= set(pulse.written)
               and set(pulse.written) & {"settle", "phase", "gap", "dis"}
               for pulse in plan.pulses):
        missing.append("code, order and a count written while busy")
    return missing


def figures(plan, report):
    """The bench's figures, failures last."""
    if not report.charge_errors or not report.residuals:
        raise MeasureError("no whole phase or pulse was measured")
    whole = sum(1 for pulse in plan.pulses if not pulse.cut)
    return {
        "pulses": len(plan.pulses),
        "whole_pulses": whole,
        "cut_pulses": len(plan.pulses) - whole,
        "ignored_trigs": plan.ignored_trigs,
        "busy_writes": sum(1 for pulse in plan.pulses if pulse.written),
        "q_err_max_pct": measure.worst_of(report.charge_errors, "max"),
        "vres_max_mv": 1e3 * measure.worst_of(np.abs(report.residuals), "max"),
        "stray_max_pct": measure.worst_of(np.abs(report.strays), "max"),
        "failures": len(report.failures),
    }


def main(folder, abort_dis=ABORT_DIS, reset_dis=RESET_DIS):
    plan, run = read_run(folder, abort_dis, reset_dis)
    missing = coverage(plan)
    if missing:
        raise MeasureError("the run lacks " + "; ".join(missing))
    report = sequencer.check_run(plan, run)
    values = figures(plan, report)
    for line in report.failures:
        print("FAIL " + line)
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except MeasureError as error:
        sys.exit(f"seq_model: {error}")
