# ----------------------------------------------------------------------------
# model_fit.py   compliance fit for the channel's behavioural model
# ----------------------------------------------------------------------------
"""f(v) = 1 - exp(-(v - v0) / vk), fitted to the share of the low-drop current that a drop
sweep keeps. The regulated output holds its current up to a sharp knee and then falls almost
linearly, which no single exponential follows, so the fit is the one with the least worst
error over the points from the knee down to a given share (half the current by default)."""

from dataclasses import dataclass

import numpy as np

from kapsi.measure import MeasureError


@dataclass
class Compliance:
    v0: float
    vk: float
    worst: float     # largest |f(v) - share| over the points at or above the lower bound
    points: int


def share_at(fit, drop):
    """f at the drop `drop` (V), 0 below v0."""
    drop = np.asarray(drop, dtype=float)
    return np.where(drop > fit.v0, 1 - np.exp(-(drop - fit.v0) / fit.vk), 0.0)


def drop_at_share(fit, share):
    """The drop (V) at which f reaches `share`."""
    if not 0 < share < 1:
        raise MeasureError(f"share {share} outside (0, 1)")
    return fit.v0 - fit.vk * np.log(1 - share)


def fit_compliance(drop, share, low=0.5):
    """Fit v0 and vk to a sweep of the drop across the output (V) and the share of the
    low-drop current kept there, over the points whose share is at least `low`: a grid of
    1 mV in v0 and vk, then of 0.05 mV about the best point."""
    drop = np.asarray(drop, dtype=float)
    share = np.asarray(share, dtype=float)
    if drop.shape != share.shape or drop.ndim != 1:
        raise MeasureError("drop and share must be one-dimensional and of one length")
    if not (np.all(np.isfinite(drop)) and np.all(np.isfinite(share))):
        raise MeasureError("drop sweep holds a value that is not finite")
    if not 0 < low < 1:
        raise MeasureError(f"bound {low} outside (0, 1)")
    chosen = share >= low
    below = np.count_nonzero(chosen & (share < 0.999))
    if below < 4:
        raise MeasureError(f"{below} points between {low} and 0.999 of the current")
    v, s = drop[chosen], share[chosen]

    def search(v0s, vks):
        v0 = v0s[:, None, None]
        vk = vks[None, :, None]
        f = np.where(v > v0, 1 - np.exp(-(v - v0) / vk), 0.0)
        worst = np.max(np.abs(f - s), axis=2)
        i, k = np.unravel_index(np.argmin(worst), worst.shape)
        return v0s[i], vks[k], worst[i, k]

    span = float(np.max(v))
    v0, vk, _ = search(np.arange(-span, span, 1e-3), np.arange(1e-3, span, 1e-3))
    v0, vk, worst = search(np.arange(v0 - 1e-3, v0 + 1e-3, 5e-5),
                           np.arange(max(vk - 1e-3, 5e-5), vk + 1e-3, 5e-5))
    return Compliance(v0=float(v0), vk=float(vk), worst=float(worst), points=int(len(v)))
