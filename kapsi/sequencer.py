# ----------------------------------------------------------------------------
# sequencer.py   expected pulses of the sequencer and their checks
# ----------------------------------------------------------------------------
"""The pulses that the sequencer must give for the host lines of a run, and the checks of the
channel's phases, charges, discharge gate and residual against them.

Times are those of the clock edges in the record (the first sample past each rising
crossing), when the sequencer saw them. Its outputs are registered, so a state entered at
edge k shows from edge k + 1."""

import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np

from kapsi import measure
from kapsi.measure import MeasureError

ABORT_DIS = 30000             # discharge after an abort, clock periods, whatever t_dis
RESET_DIS = 30000             # discharge after a reset, clock periods
MAX_PHASE = 1000              # a longer t_phase is taken as this
MAX_GAP = 1000                # a longer t_gap is taken as this
RATIO = {False: 20, True: 5}  # output units of the full and the low range

SETTLE = "SETTLE"
FIRST = "FIRST"
GAP = "GAP"
SECOND = "SECOND"
DISCH = "DISCH"


@dataclass(frozen=True)
class Settings:
    """Host settings as the sequencer latches them at an accepted trig (counts in periods)."""
    code: int
    low: bool
    anodic_first: bool
    hold: bool
    settle: int
    phase: int
    gap: int
    dis: int

    def coded_charge(self, ibias, period):
        """Charge of one whole phase: code x ibias / 63 x ratio x phase length."""
        return self.code * ibias / 63 * RATIO[self.low] * self.phase * period

    def text(self):
        order = "anodic" if self.anodic_first else "cathodic"
        return (f"code {self.code} {'low' if self.low else 'full'} range, {order} first, "
                f"counts {self.settle}/{self.phase}/{self.gap}/{self.dis}"
                f"{', gate held' if self.hold else ''}")


@dataclass
class Phase:
    polarity: str            # "cath" or "anod"
    start: float
    stop: float
    complete: bool


@dataclass
class Pulse:
    number: int
    accept: float            # clock edge that took the trig
    started: float           # the edge after it, when busy rises
    settings: Settings
    settled: bool            # ran the counted settle
    phases: list
    dis_start: float
    end: float               # busy falls, the gate opens unless held
    cut: str = ""            # "" for a whole pulse, else "abort in GAP", "reset in FIRST", ...
    aborts: list = field(default_factory=list)    # state at each abort rise, the cut's first
    written: list = field(default_factory=list)   # settings written while it ran


@dataclass
class Plan:
    pulses: list
    resets: list             # (fall, end) of every reset: the gate on, busy until end
    ignored_trigs: int
    first: float             # the first clock edge: the record is judged from here


def plan_pulses(times, trig, abort, settings, resets, abort_dis=ABORT_DIS,
                reset_dis=RESET_DIS):
    """Pulses that the sequencer must give.

    times: clock edge times; trig, abort: the host lines as sampled at each edge; settings:
    the Settings that the host lines give at each edge; resets: (fall, rise) times of each
    span with rst_n low, in order; abort_dis, reset_dis: the fixed discharges after an abort
    and after a reset, in clock periods, as the sequencer was built. The fault input is low
    throughout."""
    times = np.asarray(times, dtype=float)
    count = times.size
    trig = np.asarray(trig, dtype=bool)
    abort = np.asarray(abort, dtype=bool)
    if count < 2 or trig.shape != (count,) or abort.shape != (count,) or len(settings) != count:
        raise MeasureError("clock edges, trig, abort and settings must have one entry an edge")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("clock edges must rise")

    # reset: async fall, then the discharge counts from the first edge after the rise
    in_reset = np.zeros(count, dtype=bool)
    released = []
    for fall, rise in resets:
        if not rise > fall:
            raise MeasureError(f"reset {fall:g}..{rise:g} s does not end after it starts")
        in_reset |= (times >= fall) & (times <= rise)
        release = int(np.searchsorted(times, rise, side="right"))
        if release + reset_dis >= count:
            raise MeasureError(f"the record ends before the discharge of the reset at {fall:g} s")
        # a reset held from the record's start shows once the sequencer first runs
        released.append((max(fall, float(times[0])), release + reset_dis))

    def edge(index, what):
        if index >= count:
            raise MeasureError(f"the record ends before {what}")
        return float(times[index])

    def at(index):
        return float(times[index]) if index < count else math.inf

    rises = [k for k in range(1, count)
             if trig[k] and not trig[k - 1] and not in_reset[k] and not in_reset[k - 1]]
    abort_rises = {k for k in range(count) if abort[k] and (k == 0 or not abort[k - 1])}

    pulses, plan_resets = [], []
    ignored = 0
    latched = None            # (code, range) of the last pulse, None after reset
    free = 0                  # first edge that can take a trig
    next_reset = 0
    for accept in rises:
        while next_reset < len(released) and released[next_reset][0] < times[accept]:
            fall, end_index = released[next_reset]
            plan_resets.append((fall, edge(end_index, "a reset's discharge ends")))
            free = max(free, end_index)
            latched = None
            next_reset += 1
        if accept < free:
            ignored += 1
            continue

        # the phase and the gap are capped as they are latched
        given = settings[accept]
        wanted = dataclasses.replace(given, phase=min(given.phase, MAX_PHASE),
                                     gap=min(given.gap, MAX_GAP))
        number = len(pulses) + 1
        settled = latched is None or latched != (wanted.code, wanted.low)
        first = accept + 1
        phase_one = first + (wanted.settle if settled else 0)
        gap = phase_one + wanted.phase
        phase_two = gap + wanted.gap
        dis = phase_two + wanted.phase
        end = dis + wanted.dis
        bounds = [(SETTLE, first, phase_one), (FIRST, phase_one, gap), (GAP, gap, phase_two),
                  (SECOND, phase_two, dis), (DISCH, dis, end)]

        def state(k):
            for name, low, high in bounds:
                if low <= k < high:
                    return name
            return ""

        # the first abort in SETTLE to SECOND ends the pulse with the fixed discharge; one in
        # DISCH does nothing
        cut_at, cut = math.inf, ""
        aborts = []
        for k in sorted(abort_rises):
            if first <= k < end and not in_reset[k]:
                aborts.append(state(k))
                if state(k) != DISCH:
                    cut_at, cut = edge(k + 1, f"pulse {number}'s abort"), f"abort in {state(k)}"
                    end = k + 1 + abort_dis
                    break

        # a reset before the pulse ends cuts it where it stands and restarts the discharge
        if next_reset < len(released):
            fall, end_index = released[next_reset]
            if fall < at(end):
                if fall < cut_at:
                    held = int(np.searchsorted(times, fall, side="right")) - 1
                    cut_at, cut = fall, f"reset in {state(held) or 'IDLE'}"
                end = end_index

        order = ["anod", "cath"] if wanted.anodic_first else ["cath", "anod"]
        phases = []
        for polarity, (low, high) in zip(order, ((phase_one, gap), (phase_two, dis))):
            start, stop = at(low), at(high)
            if start < cut_at:
                phases.append(Phase(polarity, start, min(stop, cut_at), stop <= cut_at))

        written = [name for name in ("code", "low", "anodic_first", "hold", "settle", "phase",
                                     "gap", "dis")
                   if any(getattr(settings[k], name) != getattr(given, name)
                          for k in range(accept + 1, min(end, count)))]
        finish = edge(end, f"pulse {number} ends")
        pulses.append(Pulse(number, float(times[accept]), float(times[first]), wanted, settled,
                            phases, min(at(dis), cut_at), finish, cut, aborts, written))
        # a pulse after an abort settles, as one after a reset does
        latched = None if cut.startswith("abort") else (wanted.code, wanted.low)
        free = end
    for fall, end_index in released[next_reset:]:
        plan_resets.append((fall, edge(end_index, "a reset's discharge ends")))
    return Plan(pulses, plan_resets, ignored, float(times[0]))


def _merge(spans):
    merged = []
    for rise, fall in sorted(spans):
        if merged and rise <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], fall))
        else:
            merged.append((rise, fall))
    return merged


def expected_levels(plan, record_end):
    """Spans of the discharge gate and busy that the plan gives, up to record_end.

    The gate stays on after a discharge while the hold latched with the pulse asks for it, and
    always after a reset or an abort, until the edge after the next accepted trig."""
    events = sorted([("pulse", pulse.accept, pulse) for pulse in plan.pulses]
                    + [("reset", fall, (fall, end)) for fall, end in plan.resets],
                    key=lambda event: event[1])
    dis, busy = [], []
    held_from = None
    for kind, at, item in events:
        if held_from is not None and kind == "pulse":
            dis.append((held_from, item.started))
            held_from = None
        if kind == "reset":
            fall, end = item
            if held_from is not None and held_from < fall:
                dis.append((held_from, fall))
            dis.append((fall, end))
            busy.append((fall, end))
            held_from = end
        else:
            pulse = item
            busy.append((pulse.started, pulse.end))
            dis.append((pulse.dis_start, pulse.end))
            # a reset's cut is held by the reset's own event
            held = pulse.settings.hold or pulse.cut.startswith("abort")
            held_from = pulse.end if held else None
    if held_from is not None:
        dis.append((held_from, record_end))
    clip = lambda spans: [(rise, min(fall, record_end)) for rise, fall in _merge(spans)
                          if rise < record_end]
    return {"dis": clip(dis), "busy": clip(busy)}


# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Limits:
    period: float = 1e-6      # clock
    ibias: float = 5e-6       # bias current of the bench
    tolerance: float = 0.1e-6  # an edge against its clock edge
    tail: float = 1e-6        # charge after a phase's end: the current's fall
    charge_pct: float = 1.0   # phase charge against its coded value
    stray_pct: float = 1.0    # phase current outside the expected phases, share of one phase
    residual: float = 20e-3   # double layer from the return at the end of a whole pulse, V


@dataclass
class Report:
    failures: list = field(default_factory=list)
    charge_errors: list = field(default_factory=list)   # % of every whole phase
    residuals: list = field(default_factory=list)       # V at the end of every whole pulse
    strays: list = field(default_factory=list)          # % of every pulse


def _us(value):
    return f"{value * 1e6:.2f}"


def _label(pulse):
    cut = f", {pulse.cut}" if pulse.cut else ""
    return f"pulse {pulse.number} at {_us(pulse.accept)} us ({pulse.settings.text()}{cut})"


def check_run(plan, run, limits=Limits()):
    """Checks a run against its plan.

    run holds 'time', 'i_el' (current into el, positive while it sinks), 'i_phase' (current
    of the output phases, both counted positive), 'v_dl' (double layer from the return) and
    the spans 'cath', 'anod', 'dis' and 'busy' of the lines as driven."""
    time = run["time"]
    record_end = float(time[-1])
    report = Report()
    fail = report.failures.append
    pulses = plan.pulses
    if not pulses:
        raise MeasureError("the plan holds no pulse")
    if pulses[-1].end + limits.tail > record_end:
        raise MeasureError("the record ends before the last pulse")
    if any(pulse.settings.code == 0 for pulse in pulses):
        raise MeasureError("a pulse at code 0 has no coded charge to be held to")

    observed = sorted([("cath", rise, fall) for rise, fall in run["cath"]]
                      + [("anod", rise, fall) for rise, fall in run["anod"]],
                      key=lambda phase: phase[1])

    # phases before the first pulse
    early = [phase for phase in observed if phase[1] < pulses[0].accept]
    for polarity, rise, fall in early:
        fail(f"before pulse 1: {polarity} on {_us(rise)}..{_us(fall)} us")

    for index, pulse in enumerate(pulses):
        label = _label(pulse)
        until = pulses[index + 1].accept if index + 1 < len(pulses) else record_end
        seen = [phase for phase in observed if pulse.accept <= phase[1] < until]
        coded = pulse.settings.coded_charge(limits.ibias, limits.period)

        # order and timing
        want = [phase.polarity for phase in pulse.phases]
        got = [phase[0] for phase in seen]
        if got != want:
            fail(f"{label}: phases {', '.join(got) or 'none'}; expected "
                 f"{', '.join(want) or 'none'}")
        else:
            for phase, (_, rise, fall) in zip(pulse.phases, seen):
                if (abs(rise - phase.start) > limits.tolerance
                        or abs(fall - phase.stop) > limits.tolerance):
                    fail(f"{label}: {phase.polarity} on {_us(rise)}..{_us(fall)} us "
                         f"({_us(fall - rise)} us), expected {_us(phase.start)}.."
                         f"{_us(phase.stop)} us ({_us(phase.stop - phase.start)} us)")

        # charge of each whole phase
        for phase in pulse.phases:
            if not phase.complete:
                continue
            charge = measure.integrate(time, run["i_el"], phase.start, phase.stop + limits.tail)
            target = coded if phase.polarity == "cath" else -coded
            error = measure.charge_error_pct(charge, target)
            report.charge_errors.append(error)
            if error > limits.charge_pct:
                fail(f"{label}: {phase.polarity} charge {charge * 1e9:.4f} nC, coded "
                     f"{target * 1e9:.4f} nC ({error:.2f} %)")

        # phase current outside the phases: none after an abort or reset, none in discharge
        total = measure.integrate(time, run["i_phase"], pulse.accept, until)
        inside = sum(measure.integrate(time, run["i_phase"], phase.start,
                                       min(phase.stop + limits.tail, until))
                     for phase in pulse.phases)
        stray = 100.0 * (total - inside) / coded
        report.strays.append(stray)
        if abs(stray) > limits.stray_pct:
            fail(f"{label}: phase current outside its phases, {(total - inside) * 1e9:.4f} nC "
                 f"({stray:.2f} % of a phase)")

        # residual at the end of a whole pulse
        if not pulse.cut:
            residual = measure.value_at(time, run["v_dl"], pulse.end)
            report.residuals.append(residual)
            if abs(residual) > limits.residual:
                fail(f"{label}: double layer {residual * 1e3:.2f} mV from the return at "
                     f"{_us(pulse.end)} us")

    # discharge gate and busy as driven
    want = expected_levels(plan, record_end)
    for name, words in (("dis", "discharge gate"), ("busy", "busy")):
        seen = [(rise, fall) for rise, fall in run[name] if fall > plan.first]
        missing, extra = measure.match_spans(want[name], seen, limits.tolerance)
        for rise, fall in missing:
            fail(f"{words} expected on {_us(rise)}..{_us(fall)} us, not seen so")
        for rise, fall in extra:
            fail(f"{words} on {_us(rise)}..{_us(fall)} us, not expected")
    return report
