# ----------------------------------------------------------------------------
# test_measure.py   known answers for the KAPSI measurements
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kapsi import measure
from kapsi.measure import MeasureError

# A cut-off and a garbled wrdata file, as a crashed or overwritten run leaves them
TRUNCATED = """\
 0.000000e+00  0.000000e+00  0.000000e+00  1.650000e+00
 1.000000e-04  0.000000e+00  1.000000e-04  1.650000e+00
 1.000000e-04  1.000000e-04  1.000000e-04  6.500000e-01
 2.000000e-04  1.000000e-04  2.000000e-04  6.400000e-01
"""
GARBLED = """\
 0.000000e+00  0.000000e+00  0.000000e+00  1.650000e+00
 1.000000e-04  0.000000e+00  1.000000e-04  1.650000e+00
 1.000000e-04  1.000000e-04  1.000000e-04  6.500000e-01
 2.000000e-04  1.00#000e-04  2.000000e-04  6.400000e-01
 3.000000e-04  0.000000e+00  3.000000e-04
 3.000000e-04  nan           3.000000e-04  1.650000e+00
"""
LSB = 5.0e-6 / 63
Q_TARGET = 100e-6 * 200e-6


def ideal_pulse(cathodic=100e-6, anodic=-100e-6, step=1e-6):
    """Electrode current of a cathodic-first pulse: 200 us, 50 us gap, 200 us, on a 1 us grid."""
    time = np.arange(0.0, 600e-6 + step / 2, step)
    current = np.zeros_like(time)
    current[(time >= 50e-6) & (time < 250e-6)] = cathodic
    current[(time >= 300e-6) & (time < 500e-6)] = anodic
    return time, current


# phase charge

def test_phase_charge_known_answer():
    time, current = ideal_pulse()
    charge = measure.integrate(time, current, 40e-6, 260e-6)
    assert charge == pytest.approx(Q_TARGET, rel=0.01)
    assert measure.charge_error_pct(charge, Q_TARGET) < 1.0


def test_half_current_is_fifty_percent_short():
    time, current = ideal_pulse(cathodic=50e-6)
    charge = measure.integrate(time, current, 40e-6, 260e-6)
    assert measure.charge_error_pct(charge, Q_TARGET) == pytest.approx(50.0, abs=1.0)


def test_swapped_phase_is_caught():
    time, current = ideal_pulse(cathodic=-100e-6, anodic=100e-6)
    first = measure.integrate(time, current, 40e-6, 260e-6)
    second = measure.integrate(time, current, 290e-6, 510e-6)
    assert measure.charge_error_pct(first, Q_TARGET) == pytest.approx(200.0, abs=2.0)
    assert measure.charge_error_pct(second, -Q_TARGET) == pytest.approx(200.0, abs=2.0)


def test_window_beyond_waveform_fails():
    time, current = ideal_pulse()
    with pytest.raises(MeasureError):
        measure.integrate(time, current, 300e-6, 700e-6)


def test_rise_time_of_a_ramp():
    time = np.linspace(0.0, 100e-6, 1001)
    current = np.clip((time - 10e-6) / 10e-6, 0.0, 1.0) * 100e-6
    assert measure.rise_time(time, current, 0.0, 100e-6) == pytest.approx(8e-6, rel=0.02)


# waveform files

def test_written_file_reads_back(tmp_path):
    time, current = ideal_pulse()
    path = tmp_path / "pulse_ideal.txt"
    rows = np.column_stack([time, current, time, np.full_like(time, 1.65)])
    np.savetxt(path, rows, fmt="%.9e")
    data = measure.read_wrdata(path, ["i_el", "v_el"])
    assert measure.integrate(data["time"], data["i_el"], 290e-6, 510e-6) == \
        pytest.approx(-Q_TARGET, rel=0.01)


def test_truncated_waveform_fails(tmp_path):
    path = tmp_path / "pulse_truncated.txt"
    path.write_text(TRUNCATED)
    data = measure.read_wrdata(path, ["i_el", "v_el"])
    with pytest.raises(MeasureError):
        measure.integrate(data["time"], data["i_el"], 50e-6, 250e-6)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "pulse_garbled.txt"
    path.write_text(GARBLED)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["i_el", "v_el"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "no_such_run.txt", ["i_el"])


def test_nan_in_waveform_fails():
    time, current = ideal_pulse()
    current[10] = np.nan
    with pytest.raises(MeasureError):
        measure.integrate(time, current, 0.0, 100e-6)


# phase response

I_SET = 100e-6
SPAN = 150e-6


def kicked_phase(kick=0.2, tau=5e-6, delay=0.0, step=0.1e-6):
    """Phase from 50 to 250 us: zero until 50 us + delay, then I_SET * (1 + kick * exp(-t / tau))."""
    time = np.arange(0.0, 300e-6 + step / 2, step)
    current = np.zeros_like(time)
    since = time - 50e-6 - delay
    on = (since >= -step / 2) & (time < 250e-6 + step / 2)
    current[on] = I_SET * (1.0 + kick * np.exp(-since[on] / tau))
    return time, current


def response(time, current, start=50e-6, stop=250e-6):
    settled = measure.settled_mean(time, current, start, stop, SPAN)
    return (settled,
            measure.overshoot_pct(time, current, start, stop, settled),
            measure.excess_charge(time, current, start, stop, settled),
            measure.settling_time(time, current, start, stop, settled))


@pytest.mark.parametrize("kick, tau", [(0.2, 5e-6), (0.4, 5e-6), (0.2, 10e-6)])
def test_overshoot_known_answer(kick, tau):
    # peak kick, area I * kick * tau, back within 1 % after tau * ln(kick / 0.01)
    settled, peak, charge, settle = response(*kicked_phase(kick, tau))
    assert settled == pytest.approx(I_SET, rel=1e-3)
    assert peak == pytest.approx(100.0 * kick, abs=0.1)
    assert charge == pytest.approx(I_SET * kick * tau, rel=0.01)
    assert settle == pytest.approx(tau * np.log(kick / 0.01), rel=0.01)


def test_settling_counts_from_the_phase_start():
    _, _, _, settle = response(*kicked_phase(delay=3e-6))
    assert settle == pytest.approx(3e-6 + 5e-6 * np.log(20.0), rel=0.01)


def test_rise_from_below_has_no_overshoot():
    _, peak, charge, settle = response(*kicked_phase(kick=-0.2))
    assert abs(peak) < 0.01
    assert charge < 1e-3 * I_SET * 0.2 * 5e-6
    assert settle == pytest.approx(5e-6 * np.log(20.0), rel=0.01)


def test_ringing_counts_only_the_part_above():
    # 10 % either side on every 1 us sample for 20 us: each of 19 crossing segments adds a
    # triangle of half the step's height and half its width
    time = np.arange(0.0, 300e-6 + 0.5e-6, 1e-6)
    current = np.where((time > 49.5e-6) & (time < 250.5e-6), I_SET, 0.0)
    ring = (time > 49.5e-6) & (time < 69.5e-6)
    current[ring] *= 1.0 + 0.1 * (-1.0) ** np.arange(ring.sum())
    _, peak, charge, _ = response(time, current)
    assert peak == pytest.approx(10.0, abs=0.01)
    assert charge == pytest.approx(19 * 0.5 * 0.1 * I_SET * 0.5e-6, rel=1e-3)


def test_phase_of_the_wrong_sign_fails():
    time, current = kicked_phase()
    with pytest.raises(MeasureError):
        measure.settled_mean(time, -current, 50e-6, 250e-6, SPAN)


def test_swapped_phase_edges_fail():
    time, current = kicked_phase()
    with pytest.raises(MeasureError):
        measure.settled_mean(time, current, 250e-6, 50e-6, SPAN)
    with pytest.raises(MeasureError):
        measure.settling_time(time, current, 250e-6, 50e-6, I_SET)
    with pytest.raises(MeasureError):
        measure.excess_charge(time, current, 250e-6, 50e-6, I_SET)


def test_unsettled_phase_fails():
    time, current = kicked_phase(tau=100e-6)
    settled = measure.settled_mean(time, current, 50e-6, 250e-6, SPAN)
    with pytest.raises(MeasureError):
        measure.settling_time(time, current, 50e-6, 250e-6, settled)


def test_broken_phase_input_fails():
    time, current = kicked_phase()
    current[600] = np.nan
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, current, 50e-6, 250e-6, I_SET)
    time, current = kicked_phase()
    with pytest.raises(MeasureError):
        measure.excess_charge(time, current, 50e-6, 400e-6, I_SET)
    with pytest.raises(MeasureError):
        measure.settled_mean(time, current, 50e-6, 150e-6, SPAN)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, current, 50e-6, 250e-6, float("nan"))


# dnl

def test_ideal_dac_has_no_dnl():
    worst, step = measure.dnl(np.arange(64) * LSB)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert step == pytest.approx(1.0)


def test_doubled_lsb_is_caught():
    codes = np.arange(64)
    currents = (codes + (codes & 1)) * LSB
    worst, step = measure.dnl(currents)
    assert worst > 0.9
    assert step < 0.1


def test_non_monotonic_step_is_negative():
    currents = np.arange(64) * LSB
    currents[32] -= 1.6 * LSB
    worst, step = measure.dnl(currents)
    assert step < 0
    assert worst > 1.5


def test_dnl_rejects_short_or_flat_input():
    with pytest.raises(MeasureError):
        measure.dnl(np.arange(63) * LSB)
    with pytest.raises(MeasureError):
        measure.dnl(np.zeros(64))


# code staircase

VCORE = 1.2
HOLD = 100e-6
PINS = ["c0", "c1", "c2", "c3", "c4", "c5"]


def code_staircase(order=range(64), lsb=LSB, tau=5e-6, slow=None, step=1e-6, bit0=1):
    """A staircase of codes in the given order: one sample a hold's edge, with the pins half way,
    then one sample a step; the current settles on each code's lsb * (n + (bit0 - 1) * (n & 1))
    with time constant tau (slow = (code, tau) gives one code its own)."""
    times, pins, current = [], [], []
    value, old = 0.0, 0
    for index, code in enumerate(order):
        start = index * (HOLD + step)
        target = lsb * (code + (bit0 - 1) * (code & 1))
        constant = slow[1] if slow and slow[0] == code else tau
        if index:
            times.append(start)
            pins.append([0.5 * VCORE * (((old >> b) & 1) + ((code >> b) & 1)) for b in range(6)])
            current.append(value)
        since = np.arange(step, HOLD + step / 2, step)
        settle = target + (value - target) * np.exp(-since / constant)
        times.extend(start + since)
        pins.extend([[VCORE * ((code >> b) & 1) for b in range(6)]] * since.size)
        current.extend(settle)
        value, old = settle[-1], code
    return np.array(times), np.array(pins).T, np.array(current)


def test_staircase_known_answer():
    time, pins, current = code_staircase()
    holds = measure.staircase(time, pins, np.full_like(time, VCORE))
    assert [hold[0] for hold in holds] == list(range(64))
    readings = [measure.value_at(time, current, stop) for _, _, stop in holds]
    # each hold reads n * LSB with exp(-100 us / 5 us) of a step left
    assert readings == pytest.approx(np.arange(64) * LSB, abs=1e-6 * LSB)
    assert measure.dnl(readings)[0] == pytest.approx(0.0, abs=1e-6)
    # code 40: starts one step after its edge sample, stops at its last sample
    _, start, stop = holds[40]
    assert start == pytest.approx(40 * (HOLD + 1e-6) + 1e-6)
    assert stop - start == pytest.approx(HOLD - 1e-6)


def test_staircase_reads_a_doubled_lsb():
    # bit 0 worth two LSB: every odd code one LSB high
    time, pins, current = code_staircase(bit0=2)
    holds = measure.staircase(time, pins, np.full_like(time, VCORE))
    readings = [measure.value_at(time, current, stop) for _, _, stop in holds]
    worst, step = measure.dnl(readings)
    assert worst == pytest.approx(1.0, abs=0.05)
    assert step == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("order", [
    [0, 1, 2, 3, 4, 6, 5] + list(range(7, 64)),   # two holds swapped
    list(range(40)) + list(range(41, 64)),          # code 40 missing
    list(range(64)) + [0],                          # one hold too many
])
def test_staircase_out_of_order_fails(order):
    time, pins, _ = code_staircase(order=order)
    with pytest.raises(MeasureError):
        measure.staircase(time, pins, np.full_like(time, VCORE))


def test_staircase_with_swapped_pins_fails():
    time, pins, _ = code_staircase()
    with pytest.raises(MeasureError):
        measure.staircase(time, pins[[1, 0, 2, 3, 4, 5]], np.full_like(time, VCORE))


def test_staircase_with_a_stuck_pin_fails():
    time, pins, _ = code_staircase()
    pins[3] = 0.5 * VCORE
    with pytest.raises(MeasureError):
        measure.staircase(time, pins, np.full_like(time, VCORE))


# settling residue

def single_pole(tau, span=100e-6, step=0.01e-6):
    time = np.arange(0.0, span + step / 2, step)
    return time, LSB * (1.0 - np.exp(-time / tau))


@pytest.mark.parametrize("tau", [5e-6, 15e-6])
def test_residue_of_a_long_window_is_its_last_change(tau):
    # W = 25 us, at least 1.7 tau: the last quarter's change, which bounds what is left
    time, current = single_pole(tau)
    residue = measure.settle_residue(time, current, 0.0, 100e-6, 1e-9 * LSB)
    change = np.exp(-75e-6 / tau) - np.exp(-100e-6 / tau)
    assert residue / LSB == pytest.approx(change, rel=1e-3)
    assert residue / LSB >= np.exp(-100e-6 / tau)


def test_residue_of_a_short_window_is_extrapolated():
    # W = 25 us against tau = 80 us: r = exp(-W / tau) = 0.73, and the extrapolation gives
    # what is left exactly, 3.7 times the last change
    time, current = single_pole(80e-6)
    residue = measure.settle_residue(time, current, 0.0, 100e-6, 1e-9 * LSB)
    assert residue / LSB == pytest.approx(np.exp(-100e-6 / 80e-6), rel=1e-3)


def test_residue_counts_from_the_hold_not_the_file():
    time, current = single_pole(5e-6)
    # the same settling read over its first half: W = 12.5 us
    residue = measure.settle_residue(time, current, 0.0, 50e-6, 1e-9 * LSB)
    assert residue / LSB == pytest.approx(np.exp(-37.5 / 5) - np.exp(-50 / 5), rel=1e-3)


def test_residue_at_the_floor_is_taken_as_it_is():
    time = np.linspace(0.0, 100e-6, 101)
    current = LSB * (1.0 + 1e-6 * np.sin(time / 3e-6))
    residue = measure.settle_residue(time, current, 0.0, 100e-6, 1e-4 * LSB)
    assert residue <= 2e-6 * LSB


@pytest.mark.parametrize("slope", [1.0, -1.0, 2.0])
def test_hold_that_does_not_settle_fails(slope):
    # a ramp, or a current that grows, moves as much in the last quarter as before
    time = np.linspace(0.0, 100e-6, 1001)
    current = LSB * (1.0 + 0.01 * slope * (time / 100e-6) ** (2 if slope == 2.0 else 1))
    with pytest.raises(MeasureError):
        measure.settle_residue(time, current, 0.0, 100e-6, 1e-4 * LSB)


def test_residue_of_swapped_or_broken_holds_fails():
    time, current = single_pole(5e-6)
    with pytest.raises(MeasureError):
        measure.settle_residue(time, current, 100e-6, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_residue(time, current, 0.0, 200e-6, 0.0)
    current[-100] = np.nan
    with pytest.raises(MeasureError):
        measure.settle_residue(time, current, 0.0, 100e-6, 0.0)


# solver log

CLEAN_LOG = """\
Note: No compatibility mode selected!

Circuit: * run at tt, 3.3 v, 27 c
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
xdut.xstg.vgn                          1.10282
No. of Data Rows : 1815
Note: Simulation executed from .control section
"""


def test_clean_log_has_no_trouble(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(CLEAN_LOG)
    assert measure.solver_trouble(path) == []


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-19: trouble with node vdd",
    "Error: no such vector sink",
])
def test_fallback_or_failure_in_log_is_trouble(tmp_path, line):
    path = tmp_path / "run.log"
    path.write_text(CLEAN_LOG.replace("Note: Dynamic gmin stepping completed\n", line + "\n"))
    trouble = measure.solver_trouble(path)
    assert len(trouble) == 1 and line in trouble[0]


KLU_LOG = """Using KLU as Direct Linear Solver
 Reference value :  0.00000e+00Warning: singular matrix:  check node xdut.xstg.xopp_tail

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_klu_singular_warning_before_completed_gmin_stepping_is_kept(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(KLU_LOG)
    assert measure.solver_trouble(path) == []


@pytest.mark.parametrize("after", ["Warning: Dynamic gmin stepping failed",
                                   "Note: Transient op started"])
def test_klu_singular_warning_without_completed_gmin_stepping_is_trouble(tmp_path, after):
    path = tmp_path / "run.log"
    path.write_text(KLU_LOG.replace("Note: Dynamic gmin stepping completed", after))
    trouble = measure.solver_trouble(path)
    assert any("singular matrix" in line for line in trouble)


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.solver_trouble(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("\n")
    with pytest.raises(MeasureError):
        measure.solver_trouble(tmp_path / "run.log")


# dnl post script on written staircases

def dnl_post():
    spec = importlib.util.spec_from_file_location(
        "dnl_post", Path(__file__).resolve().parents[1] / "benches" / "dnl_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(folder, sink=None, source=None, log=CLEAN_LOG):
    """A run folder as the dnl deck leaves it: run.log and one wrdata file a polarity."""
    (folder / "run.log").write_text(log)
    for polarity, wave, high in (("sink", sink, 0), ("source", source, 1)):
        time, pins, current = wave if wave is not None else code_staircase()
        phase = np.full_like(time, VCORE)
        columns = [current, *pins, phase * (1 - high), phase * high, phase]
        rows = np.column_stack([c for column in columns for c in (time, column)])
        np.savetxt(folder / f"dnl_{polarity}.txt", rows, fmt="%.12e")


def test_post_reads_both_staircases(tmp_path, capsys):
    write_run(tmp_path, source=code_staircase(lsb=1.01 * LSB))
    dnl_post().main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["i63_sink_dc_ua"]) == pytest.approx(63 * LSB * 1e6, abs=1e-4)
    assert float(printed["i63_source_dc_ua"]) == pytest.approx(63 * 1.01 * LSB * 1e6, abs=1e-4)
    assert float(printed["dnl_max_lsb"]) < 1e-4
    assert float(printed["step_min_lsb"]) == pytest.approx(1.0, abs=1e-4)
    assert float(printed["settle_residue_lsb"]) < 1e-5


def test_post_takes_the_worse_polarity(tmp_path, capsys):
    for sink, source in ((code_staircase(bit0=2), None), (None, code_staircase(bit0=2))):
        write_run(tmp_path, sink=sink, source=source)
        dnl_post().main(tmp_path)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["dnl_max_lsb"]) == pytest.approx(1.0, abs=0.05)
        assert float(printed["step_min_lsb"]) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("polarity", ["sink", "source"])
def test_post_fails_on_an_unsettled_hold(tmp_path, capsys, polarity):
    # tau 80 us in a 100 us hold: 0.29 LSB left, read as the worst of both staircases
    write_run(tmp_path, **{polarity: code_staircase(slow=(1, 80e-6))})
    with pytest.raises(MeasureError, match=f"{polarity} code 1 has not settled"):
        dnl_post().main(tmp_path)
    printed = capsys.readouterr().out
    assert float(printed.split(" = ")[1]) == pytest.approx(np.exp(-100 / 80), rel=0.01)
    assert "dnl_max_lsb" not in printed


def test_post_fails_on_a_fallback(tmp_path):
    write_run(tmp_path, log=CLEAN_LOG + "Note: Transient op started\n")
    with pytest.raises(MeasureError, match="Transient op"):
        dnl_post().main(tmp_path)


def test_post_fails_on_swapped_phases(tmp_path):
    write_run(tmp_path)
    (tmp_path / "dnl_sink.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "dnl_source.txt").rename(tmp_path / "dnl_sink.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "dnl_source.txt")
    with pytest.raises(MeasureError, match="cath"):
        dnl_post().main(tmp_path)


def test_post_fails_on_a_missing_or_garbled_file(tmp_path):
    write_run(tmp_path)
    (tmp_path / "dnl_source.txt").unlink()
    with pytest.raises(MeasureError):
        dnl_post().main(tmp_path)
    write_run(tmp_path)
    text = (tmp_path / "dnl_sink.txt").read_text().splitlines()
    (tmp_path / "dnl_sink.txt").write_text("\n".join(text[:2000] + [text[2000][:40]]))
    with pytest.raises(MeasureError):
        dnl_post().main(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError):
        dnl_post().main(tmp_path)


# balance and worst-of

def test_balance_sign_and_size():
    assert measure.balance_pct(101e-6, 99e-6) == pytest.approx(2.0)
    assert measure.balance_pct(99e-6, 101e-6) == pytest.approx(-2.0)


@pytest.mark.parametrize("values", [[1.0, 4.0], [4.0, 1.0]])
def test_worst_of_max_in_both_orders(values):
    assert measure.worst_of(values, "max") == 4.0


@pytest.mark.parametrize("values", [[45.0, 70.0], [70.0, 45.0]])
def test_worst_of_min_in_both_orders(values):
    assert measure.worst_of(values, "min") == 45.0


@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0]])
def test_worst_of_abs_keeps_sign_in_both_orders(values):
    assert measure.worst_of(values, "abs") == -3.0


def test_worst_of_rejects_nothing_or_nan():
    with pytest.raises(MeasureError):
        measure.worst_of([])
    with pytest.raises(MeasureError):
        measure.worst_of([1.0, float("nan")])


# ---- phase margin ----

def _two_pole(freq, gain, p1, p2):
    s = 1j * freq
    t = gain / ((1 + s / p1) * (1 + s / p2))
    return 20 * np.log10(np.abs(t)), np.degrees(np.angle(t))


def test_phase_margin_two_pole():
    # T0 = 1000, poles at 1 kHz and at the unity-gain frequency of the first alone (1 MHz):
    # |T| = 1 near 786 kHz, where the phase is -90 - atan(0.786) = -128.2 deg
    freq = np.logspace(1, 9, 801)
    db, ph = _two_pole(freq, 1000.0, 1e3, 1e6)
    fu, pm = measure.phase_margin(freq, db, ph)
    assert fu == pytest.approx(786e3, rel=0.01)
    assert pm == pytest.approx(51.8, abs=0.3)


def test_phase_margin_refuses_positive_feedback():
    freq = np.logspace(1, 9, 801)
    db, ph = _two_pole(freq, -1000.0, 1e3, 1e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, db, ph)


def test_phase_margin_refuses_no_crossing():
    freq = np.logspace(1, 5, 401)
    db, ph = _two_pole(freq, 1000.0, 1e3, 1e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, db, ph)


# logic edges

def test_edges_of_one_pulse():
    time = np.arange(0.0, 10.0, 1.0)
    level = np.where((time >= 3) & (time < 7), 1.2, 0.0)
    assert measure.edges(time, level, 0.6) == ([3.0], [7.0])
    assert measure.edges(time, 1.2 - level, 0.6) == ([7.0], [3.0])


def test_edges_of_a_garbled_level_fail():
    time = np.arange(0.0, 4.0, 1.0)
    with pytest.raises(MeasureError):
        measure.edges(time, np.array([0.0, np.nan, 1.2, 0.0]), 0.6)



def test_pulses_in_order():
    time = np.arange(0.0, 20.0, 1.0)
    level = np.where(((time >= 2) & (time < 5)) | ((time >= 9) & (time < 15)), 1.2, 0.0)
    assert measure.pulses(time, level, 0.6, 2) == [(2.0, 5.0), (9.0, 15.0)]


def test_pulses_of_another_count_fail():
    time = np.arange(0.0, 20.0, 1.0)
    level = np.where((time >= 2) & (time < 5), 1.2, 0.0)
    with pytest.raises(MeasureError):
        measure.pulses(time, level, 0.6, 2)


def test_pulses_of_an_inverted_level_fail():
    time = np.arange(0.0, 20.0, 1.0)
    level = np.where((time >= 2) & (time < 5), 0.0, 1.2)
    with pytest.raises(MeasureError):
        measure.pulses(time, level, 0.6, 1)


# charge balance of one pulse

Q_SHORT = 100e-6 * 50e-6


def short_pulse(cathodic, anodic):
    """50 us phases from 10 and 80 us on a 0.1 us grid, edges on grid points."""
    index = np.arange(1501)
    current = np.zeros(index.size)
    current[(index >= 100) & (index < 600)] = cathodic
    current[(index >= 800) & (index < 1300)] = anodic
    return index * 0.1e-6, current


def test_charge_balance_known_answer():
    time, current = short_pulse(100.5e-6, -100e-6)
    first = measure.integrate(time, current, 5e-6, 70e-6)
    second = measure.integrate(time, current, 75e-6, 140e-6)
    assert measure.charge_balance_pct(first, second, Q_SHORT) == pytest.approx(0.5, abs=0.01)
    assert measure.charge_error_pct(first, Q_SHORT) == pytest.approx(0.5, abs=0.01)


def test_charge_balance_sign_follows_the_larger_phase():
    assert measure.charge_balance_pct(1.01 * Q_SHORT, -Q_SHORT, Q_SHORT) == pytest.approx(1.0)
    assert measure.charge_balance_pct(Q_SHORT, -1.01 * Q_SHORT, Q_SHORT) == pytest.approx(-1.0)


def test_charge_balance_of_a_doubled_phase():
    assert measure.charge_balance_pct(2 * Q_SHORT, -Q_SHORT, Q_SHORT) == pytest.approx(100.0)


def test_charge_balance_of_swapped_phases_fails():
    with pytest.raises(MeasureError):
        measure.charge_balance_pct(-Q_SHORT, Q_SHORT, Q_SHORT)


@pytest.mark.parametrize("cathodic, anodic, coded", [
    (Q_SHORT, -Q_SHORT, 0.0), (Q_SHORT, -Q_SHORT, -Q_SHORT), (float("nan"), -Q_SHORT, Q_SHORT),
    (Q_SHORT, 0.0, Q_SHORT)])
def test_charge_balance_rejects_broken_input(cathodic, anodic, coded):
    with pytest.raises(MeasureError):
        measure.charge_balance_pct(cathodic, anodic, coded)


# ----------------------------------------------------------------------------
# a pulse cut and the safe state after it
# ----------------------------------------------------------------------------

def cut_record(anodic=0.0):
    """A cathodic phase cut at 150 us, the gate on from 151 us to 31 ms, then open.

    The double layer decays from 10 mV with 10.6 ms; an anodic current flows from 200 to
    250 us when asked."""
    time = np.linspace(0.0, 32e-3, 32001)
    current = np.where((time >= 50e-6) & (time < 150e-6), 100e-6, 0.0)
    current = np.where((time >= 200e-6) & (time < 250e-6), -anodic, current)
    residual = np.where(time < 151e-6, 0.01, 0.01 * np.exp(-(time - 151e-6) / 10.6e-3))
    gate = np.where((time >= 151e-6) & (time < 31e-3), 3.3, 0.0)
    return time, current, residual, gate


def test_cut_known_answer():
    time, current, residual, gate = cut_record(anodic=100e-6)
    charge, left, opened = measure.after_cut(time, current, residual, gate, 150e-6, 32e-3, 1.65)
    assert charge == pytest.approx(5e-9, rel=0.03)
    assert opened == pytest.approx(31e-3, abs=2e-6)
    assert left == pytest.approx(0.01 * np.exp(-(31e-3 - 151e-6) / 10.6e-3), rel=1e-3)


def test_cut_counts_only_the_named_sign():
    time, current, residual, gate = cut_record()
    charge, _, _ = measure.after_cut(time, current, residual, gate, 100e-6, 32e-3, 1.65)
    assert charge == 0.0
    cathodic, _, _ = measure.after_cut(time, current, residual, gate, 100e-6, 32e-3, 1.65,
                                       sign=1)
    assert cathodic == pytest.approx(5e-9, rel=0.03)


def test_cut_without_the_gate_fails():
    time, current, residual, gate = cut_record()
    with pytest.raises(MeasureError):
        measure.after_cut(time, current, residual, np.zeros_like(gate), 150e-6, 32e-3, 1.65)


def test_cut_gate_never_opening_fails():
    time, current, residual, gate = cut_record()
    with pytest.raises(MeasureError):
        measure.after_cut(time, current, residual, gate, 150e-6, 30e-3, 1.65)
