# ----------------------------------------------------------------------------
# measure.py   phase charge and response, DNL, staircase, balance for KAPSI
# ----------------------------------------------------------------------------
"""Measurements on simulator output. Every function raises MeasureError on input it cannot
measure, so that a bench never prints a number made from a broken waveform."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Input that cannot be measured."""


# ----------------------------------------------------------------------------
# waveform files
# ----------------------------------------------------------------------------

def _read_table(path, width, least):
    """Rows of `width` numbers from a wrdata file, at least `least` of them, all finite."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < least:
        raise MeasureError(f"{path}: fewer than {least} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value not finite")
    return table


def read_wrdata(path, names, single_scale=False):
    """Read an ngspice `wrdata` file holding len(names) vectors against time.

    wrdata writes the scale before each vector, so a row has 2 * len(names) fields, and the
    time columns must agree; with `set wr_singlescale` (single_scale) it writes the scale once,
    and a row has 1 + len(names). Time must rise. Returns a dict with 'time' and one array per
    name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    table = _read_table(path, 1 + len(names) if single_scale else 2 * len(names), 2)
    time = table[:, 0]
    values = table[:, 1:] if single_scale else table[:, 1::2]
    if not single_scale and not np.allclose(table[:, 0::2], time[:, None], rtol=0, atol=1e-15):
        raise MeasureError(f"{path}: time columns disagree")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not rise")
    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = values[:, index]
    return data


def _check_wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")
    return time, value


# ----------------------------------------------------------------------------
# charge and levels
# ----------------------------------------------------------------------------

def edges(time, level, threshold):
    """Rising and falling crossings of a logic waveform: the first sample past each one."""
    time, level = _check_wave(time, level)
    high = level > threshold
    change = np.nonzero(high[1:] != high[:-1])[0]
    rises = [float(time[k + 1]) for k in change if high[k + 1]]
    falls = [float(time[k + 1]) for k in change if not high[k + 1]]
    return rises, falls


def pulses(time, level, threshold, count):
    """(rise, fall) of each high pulse of a logic waveform, exactly count of them, in order.

    A level that starts or ends high, or shows another number of pulses, raises."""
    rises, falls = edges(time, level, threshold)
    if len(rises) != count or len(falls) != count:
        raise MeasureError(f"expected {count} pulses, saw {len(rises)} rises and "
                           f"{len(falls)} falls")
    pairs = list(zip(rises, falls))
    if not all(fall > rise for rise, fall in pairs):
        raise MeasureError("a pulse falls before it rises")
    return pairs


def spans(time, level, threshold):
    """(rise, fall) of every high span of a logic waveform, in order, any count.

    Times are those of edges(). A span high at the start of the record rises at its first
    sample, and one still high at the end falls at its last."""
    time, level = _check_wave(time, level)
    rises, falls = edges(time, level, threshold)
    if level[0] > threshold:
        rises.insert(0, float(time[0]))
    if level[-1] > threshold:
        falls.append(float(time[-1]))
    return list(zip(rises, falls))


def levels_at(time, level, at, low, high):
    """Logic value (True when high) of a waveform at each time of at.

    A sample between low and high is neither, and raises: a line caught in an edge, stuck
    midway or not driven."""
    time, level = _check_wave(time, level)
    at = np.asarray(at, dtype=float)
    if not 0 <= low < high:
        raise MeasureError("logic levels must satisfy 0 <= low < high")
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("logic sample outside the waveform")
    value = np.interp(at, time, level)
    middle = (value > low) & (value < high)
    if middle.any():
        first = int(np.nonzero(middle)[0][0])
        raise MeasureError(f"logic level {value[first]:.3g} V at {at[first]:g} s, neither "
                           f"low nor high")
    return value >= high


def match_spans(expected, observed, tolerance):
    """Expected and observed (rise, fall) spans paired when both edges agree within tolerance.

    Returns (missing, extra): the expected spans that no observed one matches, and the
    observed spans left over. Each observed span matches one expected span at most."""
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError("tolerance must be finite and positive")
    for rise, fall in list(expected) + list(observed):
        if not (math.isfinite(rise) and math.isfinite(fall) and fall >= rise):
            raise MeasureError(f"span {rise:g}..{fall:g} s is not a span")
    left = list(observed)
    missing = []
    for rise, fall in expected:
        for index, (seen_rise, seen_fall) in enumerate(left):
            if abs(seen_rise - rise) <= tolerance and abs(seen_fall - fall) <= tolerance:
                del left[index]
                break
        else:
            missing.append((rise, fall))
    return missing, left


def value_at(time, value, at):
    """Linear interpolation of a waveform at one time inside it."""
    time, value = _check_wave(time, value)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:g} s outside the waveform {time[0]:g}..{time[-1]:g} s")
    return float(np.interp(at, time, value))


def _window(time, value, start, stop, what):
    """Samples of [start, stop] with both ends interpolated; what names the span in errors."""
    time, value = _check_wave(time, value)
    if not stop > start:
        raise MeasureError(f"{what} must have stop > start")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{what} {start:g}..{stop:g} s outside the waveform "
                           f"{time[0]:g}..{time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return t, y


def integrate(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], ends interpolated."""
    t, y = _window(time, value, start, stop, "window")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def mean_over(time, value, start, stop):
    return integrate(time, value, start, stop) / (stop - start)


def charge_error_pct(charge, target):
    """Error of a signed phase charge against its signed target, share of |target|.

    A phase of the wrong sign is off by about 200 %, never 0 %."""
    if target == 0 or not math.isfinite(charge) or not math.isfinite(target):
        raise MeasureError("charge and a non-zero target must be finite")
    return 100.0 * abs(charge - target) / abs(target)


def charge_balance_pct(cathodic, anodic, coded):
    """Cathodic minus anodic charge magnitude, share of the coded charge of one phase.

    The cathodic charge is positive and the anodic negative, as the bench integrates them."""
    values = (cathodic, anodic, coded)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("charges must be finite")
    if not (cathodic > 0 and anodic < 0 and coded > 0):
        raise MeasureError("balance needs a positive cathodic, a negative anodic and a "
                           "positive coded charge")
    return 100.0 * (cathodic + anodic) / coded


def after_cut(time, current, residual, gate, cut, until, threshold, sign=-1):
    """Charge delivered after a cut and the double layer's voltage where the gate next opens.

    current is the channel's output current, positive while it sinks (cathodic); the charge is
    that of the given sign (-1: anodic, the second phase of a cathodic-first pulse) from the cut
    to the gate's opening, as a positive number. The discharge gate must come on after the cut
    and open again before until. Returns (charge, residual at the opening, time of the
    opening)."""
    time, current = _check_wave(time, current)
    _, residual = _check_wave(time, residual)
    _, gate = _check_wave(time, gate)
    if sign not in (-1, 1):
        raise MeasureError("sign must be -1 or 1")
    if not time[0] <= cut < until <= time[-1]:
        raise MeasureError(f"cut {cut:g} s and end {until:g} s must lie in the waveform in order")
    inside = (time >= cut) & (time <= until)
    on = np.nonzero(inside & (gate > threshold))[0]
    if on.size == 0:
        raise MeasureError(f"the gate never came on after the cut at {cut:g} s")
    off = np.nonzero(inside & (time > time[on[0]]) & (gate <= threshold))[0]
    if off.size == 0:
        raise MeasureError(f"the gate never opened again after the cut at {cut:g} s")
    opened = float(time[off[0]])
    charge = integrate(time, np.maximum(0.0, sign * current), cut, opened)
    return charge, float(np.interp(opened, time, residual)), opened


def rise_time(time, value, start, stop, low=0.1, high=0.9):
    """10-90 % rise of |value| after start, against its mean over the last fifth of the window."""
    time, value = _check_wave(time, value)
    if start < time[0] or stop > time[-1] or not stop > start:
        raise MeasureError("rise window outside the waveform")
    final = abs(mean_over(time, value, stop - 0.2 * (stop - start), stop))
    if final == 0:
        raise MeasureError("no current in the rise window")
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    y = np.abs(value[inside]) / final
    crossings = []
    for level in (low, high):
        above = np.nonzero(y >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise MeasureError(f"no crossing of {level:.0%} in the rise window")
        k = above[0]
        crossings.append(t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1]))
    return crossings[1] - crossings[0]


# ----------------------------------------------------------------------------
# phase response
# ----------------------------------------------------------------------------
# A phase's current is passed with its own sign made positive (an anodic current negated), so
# that a phase of the wrong sign raises instead of giving a small overshoot.

def settled_mean(time, value, start, stop, span):
    """Mean of a phase's current over the last span of its window [start, stop]."""
    if not 0 < span <= stop - start:
        raise MeasureError("settled span must be positive and inside the phase")
    settled = mean_over(time, value, stop - span, stop)
    if not settled > 0:
        raise MeasureError("phase current not positive: pass an anodic phase negated")
    return settled


def _phase(time, value, start, stop, settled):
    """Samples of [start, stop], ends interpolated."""
    if not (math.isfinite(settled) and settled > 0):
        raise MeasureError("settled current must be finite and positive")
    return _window(time, value, start, stop, "phase")


def overshoot_pct(time, value, start, stop, settled):
    """Peak of the phase over its settled mean, share of the mean."""
    _, y = _phase(time, value, start, stop, settled)
    return 100.0 * (float(np.max(y)) / settled - 1.0)


def excess_charge(time, value, start, stop, settled):
    """Charge of the current above its settled mean in the phase (the overshoot's area).

    Parts below the mean do not count; a segment that crosses the mean is cut at the crossing."""
    t, y = _phase(time, value, start, stop, settled)
    e0, e1 = y[:-1] - settled, y[1:] - settled
    dt = np.diff(t)
    above = np.maximum(e0, 0.0) + np.maximum(e1, 0.0)
    crossing = (e0 > 0) != (e1 > 0)
    # a crossing segment keeps the triangle on its positive end
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(crossing, above / np.abs(e0 - e1), 1.0)
    return float(np.sum(0.5 * above * share * dt))


def settling_time(time, value, start, stop, settled, band=0.01):
    """Time from the phase start to the last exit from settled * (1 +- band).

    A phase that ends outside the band has not settled and raises."""
    if not 0 < band < 1:
        raise MeasureError("band must be a share between 0 and 1")
    t, y = _phase(time, value, start, stop, settled)
    outside = np.abs(y - settled) > band * settled
    if outside[-1]:
        raise MeasureError("the phase ends outside its settling band")
    if not outside.any():
        return 0.0
    k = int(np.nonzero(outside)[0][-1])
    edge = settled * (1.0 + band) if y[k] > settled else settled * (1.0 - band)
    leave = t[k] + (edge - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    return float(leave - start)


# ----------------------------------------------------------------------------
# linearity and balance
# ----------------------------------------------------------------------------

def dnl_codes(currents):
    """End-point DNL of each step of a 64-code transfer (currents of codes 0..63, one
    polarity): 63 values in LSB, the step into code n at index n - 1."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (64,) or not np.all(np.isfinite(currents)):
        raise MeasureError("DNL needs 64 finite currents, codes 0 to 63")
    lsb = (currents[-1] - currents[0]) / 63.0
    if not lsb > 0:
        raise MeasureError("full scale must exceed zero scale")
    return np.diff(currents) / lsb - 1.0


def dnl(currents):
    """End-point DNL of a 64-code transfer (currents of codes 0..63, one polarity).

    Returns (largest |DNL| in LSB, smallest code-to-code step in LSB)."""
    codes = dnl_codes(currents)
    return float(np.max(np.abs(codes))), float(np.min(codes + 1.0))


def balance_pct(anodic, cathodic):
    """Anodic minus cathodic magnitude, share of their mean."""
    if not (anodic > 0 and cathodic > 0):
        raise MeasureError("balance needs two positive magnitudes")
    return 100.0 * (anodic - cathodic) / (0.5 * (anodic + cathodic))


def worst_of(values, bound="max"):
    """Worst of several figures: the largest for a 'max' bound, the smallest for 'min', the
    largest magnitude (sign kept) for 'abs'."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("worst-of needs finite values")
    if bound == "max":
        return max(values)
    if bound == "min":
        return min(values)
    if bound == "abs":
        return max(values, key=abs)
    raise MeasureError(f"unknown bound {bound!r}")


# ----------------------------------------------------------------------------
# code staircase
# ----------------------------------------------------------------------------
# A staircase drives the code pins (LSB first) through settled holds. A hold's reading is the
# current at its last sample; what is still left of its settling is bounded from the change over
# the hold's last quarter (see settle_residue).

def staircase(time, pins, supply, codes=64, band=0.05):
    """Holds of a code staircase: (code, start, stop) for each in time order.

    A sample belongs to a hold when every pin lies within band * supply of 0 or of supply; a
    hold is a run of such samples with one code, and starts and stops at its first and last
    sample. The holds must be codes 0, 1, ... codes - 1, each once and in that order."""
    time = np.asarray(time, dtype=float)
    pins = [np.asarray(pin, dtype=float) for pin in pins]
    for pin in pins:
        _check_wave(time, pin)
    _check_wave(time, supply)
    supply = np.asarray(supply, dtype=float)
    if not 2 ** len(pins) >= codes or not 0 < band < 0.5:
        raise MeasureError("staircase needs enough pins for its codes and a band below one half")
    if not np.all(supply > 0):
        raise MeasureError("pin supply not positive")
    code = np.zeros(time.size, dtype=int)
    defined = np.ones(time.size, dtype=bool)
    for bit, pin in enumerate(pins):
        high = pin > (1.0 - band) * supply
        low = pin < band * supply
        defined &= high | low
        code += high.astype(int) << bit
    holds = []
    k = 0
    while k < time.size:
        if not defined[k]:
            k += 1
            continue
        first = k
        while k + 1 < time.size and defined[k + 1] and code[k + 1] == code[first]:
            k += 1
        holds.append((int(code[first]), float(time[first]), float(time[k])))
        k += 1
    read = [hold[0] for hold in holds]
    if read != list(range(codes)):
        raise MeasureError(f"staircase reads codes {read[:8]}{' ...' if len(read) > 8 else ''} "
                           f"({len(read)} holds), expected 0 to {codes - 1} in order")
    for number, start, stop in holds:
        if not stop > start:
            raise MeasureError(f"code {number} holds for no time")
    return holds


def settle_residue(time, value, start, stop, floor):
    """Bound on what is left of a settling at the end of the hold [start, stop].

    With W a quarter of the hold, d2 = |v(stop) - v(stop - W)| and d1 = |v(stop - W) -
    v(stop - 2W)|. For a single-pole settling the change over a window bounds what is left
    once the window is 0.7 time constants or longer, which d2 <= d1 / 2 shows; then the
    residue is d2. If the window is shorter (d1 / 2 < d2 < d1), the residue is the single-pole
    extrapolation d2 * r / (1 - r), r = d2 / d1, which exceeds d2. A d2 at or below floor (the
    solver's own scatter) is taken as it is. A hold whose change does not fall (r above 0.99:
    a time constant over 25 hold lengths, or a ramp) has not settled and raises."""
    if not (math.isfinite(floor) and floor >= 0):
        raise MeasureError("residue floor must be finite and not negative")
    time, value = _check_wave(time, value)
    if not stop > start:
        raise MeasureError("hold must have stop > start")
    window = 0.25 * (stop - start)
    at = [value_at(time, value, stop - step * window) for step in (2, 1, 0)]
    d1 = abs(at[1] - at[0])
    d2 = abs(at[2] - at[1])
    if d2 <= floor or d2 <= 0.5 * d1:
        return d2
    if not d2 <= 0.99 * d1:
        raise MeasureError(f"hold {start:g}..{stop:g} s has not settled: its last quarter moved "
                           f"{d2:.3g}, the quarter before {d1:.3g}")
    ratio = d2 / d1
    return d2 * ratio / (1.0 - ratio)


# ----------------------------------------------------------------------------
# solver log
# ----------------------------------------------------------------------------
# ngspice notes each way it tried to an operating point. The last Newton solve of gmin
# stepping that completes is on the circuit itself, so those two notes are kept; any failed
# stepping, the transient fallback, a step too small or any other warning or error is not.
# The KLU solver warns of a singular matrix when its first factorization meets a node that
# no device holds yet (an op-amp's tail at code 0); that warning is kept only where gmin
# stepping starts on the next line and completes on the one after, which is where ngspice
# takes it.

SOLVER_NOTES = (
    "Note: No compatibility mode selected!",
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
    "Note: Simulation executed from .control section",
)
KLU_SINGULAR = "Warning: singular matrix:"
SOLVER_TROUBLE = ("note", "warning", "error", "fail", "transient op", "too small", "singular",
                  "trouble", "abort", "converge")


def solver_trouble(path):
    """Lines of an ngspice log that say a solution was not reached directly or by completed gmin
    stepping. A missing or empty log raises."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: empty log")
    trouble = []
    lines = [line.strip() for line in text.splitlines()]
    for number, plain in enumerate(lines, start=1):
        if plain in SOLVER_NOTES:
            continue
        if KLU_SINGULAR in plain:
            after = [line for line in lines[number:number + 3] if line][:2]
            if after == list(SOLVER_NOTES[1:3]):
                continue
        if any(word in plain.lower() for word in SOLVER_TROUBLE):
            trouble.append(f"{path.name}:{number}: {plain}")
    return trouble


# ----------------------------------------------------------------------------
# loop stability
# ----------------------------------------------------------------------------

def phase_margin(freq, gain_db, phase_deg):
    """Phase margin of a loop gain T (negative feedback: T > 0 at the lowest frequency).

    Finds the first fall of |T| through 0 dB, interpolating on log frequency, and returns
    (unity-gain frequency, 180 + phase of T there) with the phase unwrapped from the lowest
    frequency. A loop that never reaches 0 dB, or that feeds back positively at DC, cannot
    be given a margin and raises."""
    freq, gain_db = _check_wave(freq, gain_db)
    _, phase_deg = _check_wave(freq, phase_deg)
    if not np.all(freq > 0):
        raise MeasureError("frequencies must be positive")
    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"loop gain phase {phase[0]:.1f} deg at the lowest frequency: not negative feedback")
    if not gain_db[0] > 0:
        raise MeasureError(f"loop gain {gain_db[0]:.1f} dB at the lowest frequency: no unity-gain crossing")
    below = np.nonzero(gain_db <= 0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 0 dB in the swept band")
    k = below[0]
    share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    logf = np.log10(freq[k - 1]) + share * (np.log10(freq[k]) - np.log10(freq[k - 1]))
    phase_u = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(10 ** logf), float(180.0 + phase_u)


# ----------------------------------------------------------------------------
# compliance
# ----------------------------------------------------------------------------
# A drop sweep holds the electrode at levels from the active rail outward; each row is a solved
# operating point, and the sweep's scale may rise or fall.

def read_sweep(path, names):
    """Read an ngspice `wrdata` file of a .dc sweep holding len(names) vectors.

    As read_wrdata, but the scale may rise or fall; it must move the same way at every row.
    Returns a dict with 'sweep' and one array per name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    table = _read_table(path, 2 * len(names), 3)
    sweep = table[:, 0]
    if not np.allclose(table[:, 0::2], sweep[:, None], rtol=0, atol=1e-12):
        raise MeasureError(f"{path}: sweep columns disagree")
    steps = np.diff(sweep)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"{path}: sweep is not monotonic")
    data = {"sweep": sweep}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def compliance_knee(drop, current, share=0.01):
    """Least drop down to which the current stays within share of its value at the largest drop.

    drop is the voltage across the output and current the phase's own current (positive), at
    the points of one sweep in any order. From the largest drop toward the rail, the first
    point that leaves reference * (1 +- share) ends the plateau; the knee is interpolated
    between it and the point before. Returns (knee drop, reference current). A sweep that never
    leaves the band did not reach the collapse and raises."""
    drop = np.asarray(drop, dtype=float)
    current = np.asarray(current, dtype=float)
    if drop.ndim != 1 or drop.shape != current.shape or drop.size < 3:
        raise MeasureError("drop and current must be equal 1-D arrays of three points or more")
    if not (np.all(np.isfinite(drop)) and np.all(np.isfinite(current))):
        raise MeasureError("sweep not finite")
    if not 0 < share < 1:
        raise MeasureError("share must lie between 0 and 1")
    order = np.argsort(drop)[::-1]
    drop, current = drop[order], current[order]
    if np.any(np.diff(drop) == 0):
        raise MeasureError("two points at the same drop")
    reference = float(current[0])
    if not reference > 0:
        raise MeasureError("current at the largest drop not positive: pass a phase's own current")
    deviation = np.abs(current / reference - 1.0)
    outside = np.nonzero(deviation > share)[0]
    if outside.size == 0:
        raise MeasureError(f"the current stays within {share:.1%} down to {drop[-1]:.3g} V: "
                           "the sweep does not reach the collapse")
    k = int(outside[0])
    fraction = (share - deviation[k - 1]) / (deviation[k] - deviation[k - 1])
    return float(drop[k - 1] + fraction * (drop[k] - drop[k - 1])), reference
