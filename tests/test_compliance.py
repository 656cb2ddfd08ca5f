# ----------------------------------------------------------------------------
# test_compliance.py   known answers for the drop sweep and per-code DNL
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from kapsi import measure
from kapsi.measure import MeasureError

I_FULL = 100e-6
KNEE = 0.2            # drop at which the ideal output leaves triode


def ideal_sweep(step=0.005, stop=1.0):
    """Code 63 current against drop: linear up to KNEE, flat beyond."""
    drop = np.arange(0.0, stop + step / 2, step)
    return drop, I_FULL * np.minimum(drop / KNEE, 1.0)


# compliance knee

def test_knee_known_answer():
    drop, current = ideal_sweep()
    knee, reference = measure.compliance_knee(drop, current, 0.01)
    assert knee == pytest.approx(0.99 * KNEE, abs=1e-9)
    assert reference == pytest.approx(I_FULL)


def test_knee_same_in_both_sweep_orders():
    drop, current = ideal_sweep()
    rising = measure.compliance_knee(drop, current)
    falling = measure.compliance_knee(drop[::-1], current[::-1])
    assert rising == falling


def test_knee_takes_an_excursion_above_the_plateau():
    drop, current = ideal_sweep()
    current[np.isclose(drop, 0.3)] *= 1.02
    knee, _ = measure.compliance_knee(drop, current)
    assert knee == pytest.approx(0.3025, abs=1e-9)


def test_knee_moves_with_a_doubled_knee():
    drop = np.arange(0.0, 1.0 + 0.0025, 0.005)
    current = I_FULL * np.minimum(drop / (2 * KNEE), 1.0)
    knee, _ = measure.compliance_knee(drop, current)
    assert knee == pytest.approx(0.99 * 2 * KNEE, abs=1e-9)


def test_sweep_short_of_the_collapse_fails():
    drop, current = ideal_sweep()
    inside = drop > 0.5
    with pytest.raises(MeasureError):
        measure.compliance_knee(drop[inside], current[inside])


def test_wrong_sign_current_fails():
    drop, current = ideal_sweep()
    with pytest.raises(MeasureError):
        measure.compliance_knee(drop, -current)


def test_nan_in_sweep_fails():
    drop, current = ideal_sweep()
    current[3] = np.nan
    with pytest.raises(MeasureError):
        measure.compliance_knee(drop, current)


# sweep files

def write_sweep(path, sweep, *vectors):
    rows = np.column_stack([column for vector in vectors for column in (sweep, vector)])
    np.savetxt(path, rows, fmt="%.10e")


def test_falling_sweep_reads_back(tmp_path):
    drop, current = ideal_sweep()
    level = 3.0 - drop
    path = tmp_path / "drop_source.txt"
    write_sweep(path, level, current, level)
    data = measure.read_sweep(path, ["i_out", "el"])
    assert np.allclose(data["sweep"], level)
    assert measure.compliance_knee(3.0 - data["el"], data["i_out"])[0] == \
        pytest.approx(0.99 * KNEE, abs=1e-9)


def test_sweep_that_turns_back_fails(tmp_path):
    drop, current = ideal_sweep()
    drop[50] = drop[48]
    path = tmp_path / "drop_turned.txt"
    write_sweep(path, drop, current)
    with pytest.raises(MeasureError):
        measure.read_sweep(path, ["i_out"])


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "drop_garbled.txt"
    path.write_text(" 0.0e+00  0.0e+00\n 5.0e-03  2.5e-06\n 1.0e-02  5.0e-0#\n 1.5e-02\n")
    with pytest.raises(MeasureError):
        measure.read_sweep(path, ["i_out"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_sweep(tmp_path / "drop_none.txt", ["i_out"])


# per-code DNL

LSB = 5.0e-6 / 63


def test_dnl_codes_doubled_step():
    currents = np.arange(64) * LSB
    currents[32:] += LSB
    codes = measure.dnl_codes(currents)
    assert codes.shape == (63,)
    assert codes[31] == pytest.approx(2.0 * 63 / 64 - 1.0)
    assert codes[0] == pytest.approx(63 / 64 - 1.0)
    assert measure.dnl(currents)[0] == pytest.approx(np.max(np.abs(codes)))


def test_dnl_codes_of_a_falling_transfer_fails():
    with pytest.raises(MeasureError):
        measure.dnl_codes(np.arange(64)[::-1] * LSB)
