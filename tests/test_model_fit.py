# ----------------------------------------------------------------------------
# test_model_fit.py   compliance fit of the behavioural model
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from kapsi.measure import MeasureError
from kapsi.model_fit import drop_at_share, fit_compliance, share_at, Compliance


def exponential(drop, v0, vk):
    return np.where(drop > v0, 1 - np.exp(-(drop - v0) / vk), 0.0)


def test_known_exponential_is_recovered():
    drop = np.arange(0, 0.6, 0.01)
    fit = fit_compliance(drop, exponential(drop, 0.05, 0.03))
    assert fit.v0 == pytest.approx(0.05, abs=1e-4)
    assert fit.vk == pytest.approx(0.03, abs=1e-4)
    assert fit.worst < 1e-3


def test_sweep_order_does_not_matter():
    drop = np.arange(0, 0.6, 0.01)
    share = exponential(drop, 0.08, 0.04)
    rising = fit_compliance(drop, share)
    falling = fit_compliance(drop[::-1], share[::-1])
    assert rising.v0 == pytest.approx(falling.v0)
    assert rising.vk == pytest.approx(falling.vk)


def test_a_doubled_knee_moves_the_fit():
    drop = np.arange(0, 0.6, 0.01)
    one = fit_compliance(drop, exponential(drop, 0.05, 0.03))
    two = fit_compliance(drop, exponential(drop, 0.05, 0.06))
    assert two.vk == pytest.approx(2 * one.vk, rel=0.01)


def test_sharp_knee_reports_its_worst_error():
    # flat to 0.22 V, then linear to 0: no exponential follows it
    drop = np.arange(0, 0.6, 0.005)
    share = np.minimum(1.0, drop / 0.22)
    fit = fit_compliance(drop, share)
    model = share_at(fit, drop[share >= 0.5])
    assert fit.worst == pytest.approx(np.max(np.abs(model - share[share >= 0.5])))
    assert 0.01 < fit.worst < 0.1


def test_drop_at_share_inverts_the_fit():
    fit = Compliance(v0=0.05, vk=0.03, worst=0.0, points=10)
    assert share_at(fit, drop_at_share(fit, 0.99)) == pytest.approx(0.99)
    with pytest.raises(MeasureError):
        drop_at_share(fit, 1.0)


def test_garbled_sweeps_fail():
    drop = np.arange(0, 0.6, 0.01)
    share = exponential(drop, 0.05, 0.03)
    with pytest.raises(MeasureError):
        fit_compliance(drop, np.where(drop > 0.3, np.nan, share))
    with pytest.raises(MeasureError):
        fit_compliance(drop[:-1], share)
    with pytest.raises(MeasureError):
        fit_compliance(drop, np.ones_like(drop))           # no knee at all
