# ----------------------------------------------------------------------------
# test_seq_model.py   sequencer pulses on the channel model: plan and checks
# ----------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kapsi import measure, sequencer
from kapsi.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VCORE = 1.2
STEP = 0.05                   # us, grid of the written records
FULL = 100e-6                 # code 63, full range
LOW21 = 21 * 5e-6 / 63 * 5    # code 21, low range
# fixed discharges of the plans and records below, in clock periods: short ones, the abort's
# unlike any multiple of t_dis, so that a plan taking one for the other fails
ABORT_DIS = 250
RESET_DIS = 3000


def post():
    spec = importlib.util.spec_from_file_location("seq_model_post",
                                                  ROOT / "benches" / "seq_model_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# logic spans
# ----------------------------------------------------------------------------

def test_spans_known_answer():
    time = np.arange(0.0, 10.0, 1.0)
    level = np.where((time < 2) | ((time >= 4) & (time < 6)) | (time >= 8), 1.2, 0.0)
    assert measure.spans(time, level, 0.6) == [(0.0, 2.0), (4.0, 6.0), (8.0, 9.0)]
    assert measure.spans(time, np.zeros(10), 0.6) == []


def test_levels_at_reads_and_refuses_a_middle_level():
    time = np.arange(0.0, 10.0, 1.0)
    level = np.where(time >= 5, 1.2, 0.0)
    assert list(measure.levels_at(time, level, [1.0, 7.5], 0.24, 0.96)) == [False, True]
    with pytest.raises(MeasureError):
        measure.levels_at(time, level, [4.5], 0.24, 0.96)
    with pytest.raises(MeasureError):
        measure.levels_at(time, level, [12.0], 0.24, 0.96)


@pytest.mark.parametrize("expected", [[(1.0, 3.0), (5.0, 8.0)], [(5.0, 8.0), (1.0, 3.0)]])
def test_match_spans_in_both_orders(expected):
    observed = [(1.1, 2.9), (5.0, 9.0)]
    missing, extra = measure.match_spans(expected, observed, 0.2)
    assert missing == [(5.0, 8.0)]
    assert extra == [(5.0, 9.0)]


def test_match_spans_refuses_a_reversed_span():
    with pytest.raises(MeasureError):
        measure.match_spans([(3.0, 1.0)], [], 0.2)


# ----------------------------------------------------------------------------
# plan from host lines sampled at clock edges
# ----------------------------------------------------------------------------

SHORT = dict(settle=20, phase=50, gap=10, dis=100)
LONG = dict(settle=300, phase=200, gap=50, dis=1000)


def edge_plan(count, trigs, aborts=(), resets=((-1.0, 5.0),), changes=(),
              abort_dis=ABORT_DIS, reset_dis=RESET_DIS):
    """plan_pulses on edges at k + 0.25 us, each trig or abort high for one edge at whole
    microseconds given in us; changes are (from us, dict of settings)."""
    times = (np.arange(count) + 0.25) * 1e-6
    trig = np.zeros(count, dtype=bool)
    abort = np.zeros(count, dtype=bool)
    for at in trigs:
        trig[at] = True
    for at in aborts:
        abort[at] = True
    base = dict(code=63, low=False, anodic_first=False, hold=False, **SHORT)
    settings = []
    for k in range(count):
        value = dict(base)
        for since, change in changes:
            if k >= since:
                value.update(change)
        settings.append(sequencer.Settings(**value))
    return sequencer.plan_pulses(times, trig, abort, settings,
                                 [(fall * 1e-6, rise * 1e-6) for fall, rise in resets],
                                 abort_dis=abort_dis, reset_dis=reset_dis)


def edges_of(pulse):
    return [(phase.polarity, round(phase.start * 1e6 - 0.25), round(phase.stop * 1e6 - 0.25),
             phase.complete) for phase in pulse.phases]


def test_plan_of_a_whole_pulse():
    # reset released before edge 5: discharge to edge 3005; trig seen at 3010
    plan = edge_plan(3500, [3010])
    (pulse,) = plan.pulses
    assert plan.resets == [pytest.approx((0.25e-6, 3005.25e-6))]
    assert pulse.settled and not pulse.cut
    assert edges_of(pulse) == [("cath", 3031, 3081, True), ("anod", 3091, 3141, True)]
    assert round(pulse.end * 1e6 - 0.25) == 3241
    assert pulse.settings.coded_charge(5e-6, 1e-6) == pytest.approx(5e-9)


def test_plan_skips_the_settle_for_the_same_code_and_ignores_a_trig_while_busy():
    plan = edge_plan(4000, [3010, 3200, 3450], changes=[(3445, dict(anodic_first=True))])
    first, second = plan.pulses
    assert plan.ignored_trigs == 1
    assert not second.settled
    assert edges_of(second) == [("anod", 3451, 3501, True), ("cath", 3511, 3561, True)]


@pytest.mark.parametrize("at, cut, phases", [
    (3020, "abort in SETTLE", []),
    (3050, "abort in FIRST", [("cath", 3031, 3051, False)]),
    (3080, "abort in FIRST", [("cath", 3031, 3081, True)]),
    (3085, "abort in GAP", [("cath", 3031, 3081, True)]),
    (3100, "abort in SECOND", [("cath", 3031, 3081, True), ("anod", 3091, 3101, False)]),
])
def test_plan_of_an_abort_in_each_state(at, cut, phases):
    plan = edge_plan(3500, [3010], aborts=[at])
    (pulse,) = plan.pulses
    assert pulse.cut == cut
    assert edges_of(pulse) == phases
    assert round(pulse.dis_start * 1e6 - 0.25) == at + 1
    # the fixed discharge after an abort, whatever t_dis
    assert round(pulse.end * 1e6 - 0.25) == at + 1 + ABORT_DIS


def test_plan_of_an_abort_in_the_discharge_changes_nothing():
    (pulse,) = edge_plan(3500, [3010], aborts=[3200]).pulses
    assert pulse.cut == "" and pulse.aborts == ["DISCH"]
    assert round(pulse.end * 1e6 - 0.25) == 3241


def test_plan_of_a_reset_in_a_phase():
    # reset from 3050 to 3055 us: phase cut at 3050 us, discharge to edge 3055 + 3000; the
    # trig at 3500 is ignored and the one at 6100 settles again
    plan = edge_plan(6600, [3010, 3500, 6100], resets=[(-1.0, 5.0), (3050.0, 3055.0)])
    first, second = plan.pulses
    assert first.cut == "reset in FIRST"
    assert [(p.polarity, p.stop) for p in first.phases] == [("cath", pytest.approx(3050e-6))]
    assert round(first.end * 1e6 - 0.25) == 6055
    assert plan.ignored_trigs == 1
    assert second.settled


def test_plan_keeps_settings_written_while_busy_for_the_next_pulse():
    changes = [(3050, dict(code=42, anodic_first=True, **LONG))]
    first, second = edge_plan(5500, [3010, 3450], changes=changes).pulses
    assert first.settings.code == 63 and not first.settings.anodic_first
    assert edges_of(first) == [("cath", 3031, 3081, True), ("anod", 3091, 3141, True)]
    assert {"code", "anodic_first", "settle", "phase", "gap", "dis"} <= set(first.written)
    assert second.settings.code == 42 and second.settled
    assert edges_of(second) == [("anod", 3751, 3951, True), ("cath", 4001, 4201, True)]
    assert not second.written


def test_plan_needs_the_whole_pulse_in_the_record():
    with pytest.raises(MeasureError):
        edge_plan(3200, [3010])


def test_plan_with_the_default_discharges():
    # the sequencer's defaults: 30000 periods after the reset and after an abort, t_dis 100
    plan = edge_plan(61000, [30010, 30100, 60080], aborts=[30050],
                     abort_dis=sequencer.ABORT_DIS, reset_dis=sequencer.RESET_DIS)
    assert sequencer.ABORT_DIS == sequencer.RESET_DIS == 30000
    assert plan.resets == [pytest.approx((0.25e-6, 30005.25e-6))]
    first, second = plan.pulses
    assert first.cut == "abort in FIRST"
    assert round(first.end * 1e6 - 0.25) == 30051 + 30000
    assert plan.ignored_trigs == 1
    assert second.settled and not second.cut


def test_plan_caps_the_phase_and_the_gap():
    # the trig at 5600 comes while the first pulse runs (to 6131) and is ignored
    changes = [(0, dict(phase=2047, gap=1001)), (3300, dict(phase=999, gap=999))]
    plan = edge_plan(9500, [3010, 5600, 6200], changes=changes)
    assert plan.ignored_trigs == 1
    first, second = plan.pulses
    assert (first.settings.phase, first.settings.gap) == (1000, 1000)
    # 20 settle, 1000 cathodic, 1000 gap, 1000 anodic from edge 3011
    assert edges_of(first) == [("cath", 3031, 4031, True), ("anod", 5031, 6031, True)]
    assert first.settings.coded_charge(5e-6, 1e-6) == pytest.approx(100e-9)
    # a capped value held by the host is no write while busy; 999 is
    assert set(first.written) == {"phase", "gap"}
    assert (second.settings.phase, second.settings.gap) == (999, 999)
    assert edges_of(second) == [("cath", 6201, 7200, True), ("anod", 8199, 9198, True)]


def test_plan_settles_after_an_abort_whatever_the_code():
    first, second, third = edge_plan(4500, [3010, 3300, 3600], aborts=[3040]).pulses
    assert first.cut == "abort in FIRST"
    assert second.settled and not second.cut
    assert not third.settled


def gate_after(plan, until):
    return sequencer.expected_levels(plan, until * 1e-6)["dis"]


def test_gate_held_after_an_abort_until_the_next_trig():
    # abort at 3040: gate on from 3041.25 until the edge after the trig at 3400, whatever the
    # hold; the pulse that follows settles (20), so its discharge runs from 3531.25, and the
    # gate is open after it
    plan = edge_plan(4000, [3010, 3400], aborts=[3040])
    spans = [(round(rise * 1e6, 2), round(fall * 1e6, 2)) for rise, fall in gate_after(plan, 3999)]
    assert spans == [(0.25, 3011.25), (3041.25, 3401.25), (3531.25, 3631.25)]


def test_gate_open_after_a_whole_pulse_and_held_with_the_hold():
    # the second pulse, same code, does not settle: its discharge runs from 3511.25 and the
    # hold latched with it keeps the gate on to the end
    plan = edge_plan(4000, [3010, 3400], changes=[(3300, dict(hold=True))])
    spans = [(round(rise * 1e6, 2), round(fall * 1e6, 2)) for rise, fall in gate_after(plan, 3999)]
    assert spans == [(0.25, 3011.25), (3141.25, 3241.25), (3511.25, 3999.0)]


def test_gate_after_a_reset_that_cuts_a_held_pulse():
    plan = edge_plan(6600, [3010, 6100], resets=[(-1.0, 5.0), (3050.0, 3055.0)],
                     changes=[(0, dict(hold=True))])
    spans = [(round(rise * 1e6, 2), round(fall * 1e6, 2)) for rise, fall in gate_after(plan, 6599)]
    assert spans == [(0.25, 3011.25), (3050.0, 6101.25), (6231.25, 6599.0)]


# ----------------------------------------------------------------------------
# records as the deck writes them
# ----------------------------------------------------------------------------
# Two pulses after a reset released at 5 us: trig at 3010 us, code 63, full range, cathodic
# first; trig at 3450 us, code 21, low range, anodic first. Short counts in both. The records
# are read with the short fixed discharges above.

HOST = {"rst": [(0, 0), (5, 1)], "trig": [(0, 0), (3010, 1), (3020, 0), (3450, 1), (3460, 0)],
        "abort": [(0, 0)], "codea": [(0, 1), (3445, 0)], "codeb": [(0, 1)],
        "low": [(0, 0), (3445, 1)], "anod1": [(0, 0), (3445, 1)], "hold": [(0, 0)],
        "long": [(0, 0)], "short": [(0, 1)]}
PHASES = [("cath", 3031.25, 3081.25, FULL), ("anod", 3091.25, 3141.25, FULL),
          ("anod", 3471.25, 3521.25, LOW21), ("cath", 3531.25, 3581.25, LOW21)]
GATE = [(0.25, 3011.25), (3141.25, 3241.25), (3581.25, 3681.25)]
BUSY = [(0.25, 3005.25), (3011.25, 3241.25), (3451.25, 3681.25)]


def write_clock(folder, first=0.25, period=1.0, stop=3690.0, lines=None):
    """seq_model_clk.txt as ngspice's eprint writes it: header, events, trailing sections."""
    events = ["0.0000000000e+00    0u"]
    at = first
    while at <= stop:
        events.append(f"{at * 1e-6:.10e}    1s")
        if at + period / 2 <= stop:
            events.append(f"{(at + period / 2) * 1e-6:.10e}    0s")
        at += period
    text = ["", "**** Results Data ****", "", "Time or Step", "clk", "", ""]
    text += lines if lines is not None else events
    text += ["", "", "", "**** Messages ****", "", "", "**** Statistics ****", "",
             "Operating point analog/event alternations:  2"]
    (folder / post().CLOCK).write_text("\n".join(text) + "\n")


def write_record(folder, stop=3690.0, host=None, phases=None, gate=None, busy=None,
                 residuals=(0.5e-3, -0.7e-3), scale=(1.0, 1.0, 1.0, 1.0)):
    """seq_model.txt as the deck writes it (one scale column), on a 0.05 us grid, and the
    clock's events."""
    host = {**HOST, **(host or {})}
    index = np.arange(int(round(stop / STEP)) + 1)
    time = index * STEP

    def level(changes):
        out = np.zeros(index.size)
        for at, value in changes:
            out[index >= round(at / STEP)] = value * VCORE
        return out

    def spans(pairs):
        out = np.zeros(index.size)
        for rise, fall in pairs:
            out[(index >= round(rise / STEP)) & (index < round(fall / STEP))] = VCORE
        return out

    i_el = np.zeros(index.size)
    columns = {"cath": [], "anod": []}
    for (polarity, rise, fall, current), factor in zip(phases or PHASES, scale):
        inside = (index >= round(rise / STEP)) & (index < round(fall / STEP))
        i_el[inside] = factor * current * (1 if polarity == "cath" else -1)
        columns[polarity].append((rise, fall))
    v_dl = np.zeros(index.size)
    v_dl[index >= round(3200 / STEP)] = residuals[0]
    v_dl[index >= round(3650 / STEP)] = residuals[1]
    values = {"i_el": i_el, "i_phase": np.abs(i_el), "v_dl": v_dl,
              "cath": spans(columns["cath"]), "anod": spans(columns["anod"]),
              "dis": spans(gate or GATE), "busy": spans(busy or BUSY)}
    values.update({name: level(changes) for name, changes in host.items()})
    table = np.column_stack([time * 1e-6] + [values[name] for name in post().NAMES])
    np.savetxt(folder / "seq_model.txt", table, fmt="%.10e")
    write_clock(folder, stop=stop)


def read_run(folder):
    return post().read_run(folder, abort_dis=ABORT_DIS, reset_dis=RESET_DIS)


def checked(folder):
    module = post()
    plan, run = module.read_run(folder, abort_dis=ABORT_DIS, reset_dis=RESET_DIS)
    report = sequencer.check_run(plan, run)
    return report, module.figures(plan, report)


def test_record_known_answer(tmp_path):
    write_record(tmp_path)
    report, figures = checked(tmp_path)
    assert report.failures == []
    assert figures["pulses"] == 2 and figures["whole_pulses"] == 2
    # each phase loses half a grid step at its fall, 0.05 % of 50 us
    assert figures["q_err_max_pct"] == pytest.approx(0.05, abs=1e-4)
    assert figures["vres_max_mv"] == pytest.approx(0.7)
    assert figures["failures"] == 0


def test_record_with_a_swapped_phase_order_fails(tmp_path):
    swapped = PHASES[:2] + [("cath", 3471.25, 3521.25, LOW21), ("anod", 3531.25, 3581.25, LOW21)]
    write_record(tmp_path, phases=swapped)
    report, figures = checked(tmp_path)
    assert any("pulse 2" in line and "phases cath, anod; expected anod, cath" in line
               for line in report.failures)
    assert figures["q_err_max_pct"] == pytest.approx(200.0, abs=0.1)
    assert figures["failures"] >= 3


def test_record_with_a_doubled_lsb_fails(tmp_path):
    write_record(tmp_path, scale=(2.0, 2.0, 1.0, 1.0))
    report, figures = checked(tmp_path)
    assert sum("charge" in line for line in report.failures) == 2
    assert figures["q_err_max_pct"] == pytest.approx(99.9, abs=1e-3)


def test_record_with_a_phase_one_period_long_fails(tmp_path):
    longer = [("cath", 3031.25, 3082.25, FULL)] + PHASES[1:]
    write_record(tmp_path, phases=longer)
    report, _ = checked(tmp_path)
    assert any("cath on 3031.25..3082.25 us (51.00 us)" in line for line in report.failures)


ABORT_GAP = {"abort": [(0, 0), (3085, 1), (3086, 0)]}


def test_record_of_an_abort_in_the_gap(tmp_path):
    # the anodic phase never comes, the gate is on from the edge after the abort, for the fixed
    # discharge while busy and held after it until the edge after the next trig
    write_record(tmp_path, host=ABORT_GAP, phases=PHASES[:1] + PHASES[2:],
                 gate=[(0.25, 3011.25), (3086.25, 3451.25), (3581.25, 3681.25)],
                 busy=[(0.25, 3005.25), (3011.25, 3336.25), (3451.25, 3681.25)])
    report, figures = checked(tmp_path)
    assert report.failures == []
    assert figures["cut_pulses"] == 1


def test_record_that_delivers_the_rest_of_an_aborted_pulse_fails(tmp_path):
    write_record(tmp_path, host=ABORT_GAP)
    report, _ = checked(tmp_path)
    text = "\n".join(report.failures)
    assert "abort in GAP): phases cath, anod; expected cath" in text
    assert "phase current outside its phases" in text
    assert "discharge gate expected on 3086.25..3451.25 us" in text


def test_record_with_the_gate_open_after_an_abort_fails(tmp_path):
    # the gate opens when the abort's discharge ends, not at the next trig
    write_record(tmp_path, host=ABORT_GAP, phases=PHASES[:1] + PHASES[2:],
                 gate=[(0.25, 3011.25), (3086.25, 3336.25), (3581.25, 3681.25)],
                 busy=[(0.25, 3005.25), (3011.25, 3336.25), (3451.25, 3681.25)])
    report, _ = checked(tmp_path)
    assert report.failures == ["discharge gate expected on 3086.25..3451.25 us, not seen so",
                               "discharge gate on 3086.25..3336.25 us, not expected"]


def test_record_with_an_abort_discharge_of_t_dis_fails(tmp_path):
    # busy ends after t_dis (100 us) in place of the fixed discharge
    write_record(tmp_path, host=ABORT_GAP, phases=PHASES[:1] + PHASES[2:],
                 gate=[(0.25, 3011.25), (3086.25, 3451.25), (3581.25, 3681.25)],
                 busy=[(0.25, 3005.25), (3011.25, 3186.25), (3451.25, 3681.25)])
    report, _ = checked(tmp_path)
    assert "busy expected on 3011.25..3336.25 us, not seen so" in report.failures


@pytest.mark.parametrize("residuals", [(3e-3, -12e-3), (-12e-3, 3e-3)])
def test_worst_residual_in_both_orders(tmp_path, residuals):
    write_record(tmp_path, residuals=residuals)
    _, figures = checked(tmp_path)
    assert figures["vres_max_mv"] == pytest.approx(12.0)
    assert figures["failures"] == 0


@pytest.mark.parametrize("scale", [(1.005, 1.0, 0.992, 1.0), (0.992, 1.0, 1.005, 1.0)])
def test_worst_charge_error_in_both_orders(tmp_path, scale):
    # +0.45 % and -0.85 % with the grid's 0.05 %
    write_record(tmp_path, scale=scale)
    _, figures = checked(tmp_path)
    assert figures["q_err_max_pct"] == pytest.approx(0.85, abs=1e-3)
    assert figures["failures"] == 0


def test_residual_over_20_mv_fails(tmp_path):
    write_record(tmp_path, residuals=(0.5e-3, 25e-3))
    report, _ = checked(tmp_path)
    assert len(report.failures) == 1 and "25.00 mV" in report.failures[0]


# ----------------------------------------------------------------------------
# missing or garbled records
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_run(tmp_path)
    status = subprocess.run([sys.executable, str(ROOT / "benches" / "seq_model_post.py"),
                             str(tmp_path)], capture_output=True, text=True)
    assert status.returncode != 0
    assert "failures" not in status.stdout


def test_truncated_or_nan_record_fails(tmp_path):
    write_record(tmp_path)
    lines = (tmp_path / "seq_model.txt").read_text().splitlines()
    (tmp_path / "seq_model.txt").write_text("\n".join(lines[:20000] + [lines[20000][:60]]))
    with pytest.raises(MeasureError):
        read_run(tmp_path)
    fields = lines[20000].split()
    fields[3] = "nan"
    (tmp_path / "seq_model.txt").write_text("\n".join(lines[:20000] + [" ".join(fields)]
                                                      + lines[20001:]))
    with pytest.raises(MeasureError):
        read_run(tmp_path)


def test_record_that_ends_early_fails(tmp_path):
    write_record(tmp_path, stop=3600.0)
    with pytest.raises(MeasureError, match="record ends"):
        read_run(tmp_path)


def test_record_too_short_for_the_default_discharges_fails(tmp_path):
    # the same record read as the default build's: the reset's 30 ms discharge is not in it
    write_record(tmp_path)
    with pytest.raises(MeasureError, match="record ends before the discharge of the reset"):
        post().read_run(tmp_path)


def test_host_line_stuck_midway_fails(tmp_path):
    write_record(tmp_path, host={"codea": [(0, 0.5)]})
    with pytest.raises(MeasureError, match="neither low nor high"):
        read_run(tmp_path)


def test_clock_known_answer(tmp_path):
    write_clock(tmp_path, stop=5.0)
    edges = post().read_clock(tmp_path / post().CLOCK)
    assert edges * 1e6 == pytest.approx([0.25, 1.25, 2.25, 3.25, 4.25])


@pytest.mark.parametrize("clock, match", [
    (None, "no such file"),
    (dict(period=2.0), "apart"),
    (dict(stop=3000.0), "the clock runs from"),
    (dict(first=3.25), "the clock runs from"),
    (dict(lines=["0.0000000000e+00    0u", "2.5000000000e-07    1s", "7.5e-07"]),
     "not an event line"),
    (dict(lines=["0.0000000000e+00    0u", "2.5000000000e-07    1s", "7.5e-07 0q"]),
     "not an event line"),
    (dict(lines=["0.0000000000e+00    0u", "2.5000000000e-07    1s", "1.0e-07 0s"]),
     "do not rise"),
])
def test_record_with_a_bad_clock_fails(tmp_path, clock, match):
    write_record(tmp_path)
    if clock is None:
        (tmp_path / post().CLOCK).unlink()
    else:
        write_clock(tmp_path, **clock)
    with pytest.raises(MeasureError, match=match):
        read_run(tmp_path)


def test_run_without_the_bench_cases_fails(tmp_path):
    write_record(tmp_path)
    with pytest.raises(MeasureError, match="the run lacks"):
        post().main(tmp_path, abort_dis=ABORT_DIS, reset_dis=RESET_DIS)


def test_code_zero_pulse_cannot_be_checked(tmp_path):
    write_record(tmp_path, host={"codea": [(0, 0)], "codeb": [(0, 0), (3445, 1)]})
    plan, run = read_run(tmp_path)
    with pytest.raises(MeasureError, match="code 0"):
        sequencer.check_run(plan, run)
