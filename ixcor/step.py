import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, crossing, last_crossing
from .raw import read_raw

# the step rule: the finer run takes at least FINER times the policy run's time points in every measured
# window, and no crossing moves by more than BOUND_PS
FINER = 4
BOUND_PS = 0.2

# each lowering divides reltol and chgtol by LOWERING; a finer run that has not reached its count after
# LOWERINGS lowerings fails
LOWERING = 4
LOWERINGS = 3

# ngspice's own values, lowered where a policy leaves them unset
DEFAULT_TOLERANCES = {"reltol": 1e-3, "chgtol": 1e-14}


class StepError(Exception):
    pass


@dataclass(frozen=True)
class Policy:
    """The ngspice options of a deck family and its step limit in ns. The limit is long enough to act only
    in the quiet parts of a phase, so that the tolerances set the step where the circuit moves."""
    options: str
    max_step: float

    @property
    def label(self):
        return f"{self.options}, step limit {self.max_step * 1000:g} ps"

    def finer(self, lowerings):
        """The finer run of the step rule: a quarter of the step limit, and reltol and chgtol divided by
        LOWERING once for each lowering."""
        if isinstance(lowerings, bool) or not isinstance(lowerings, int) or lowerings < 0:
            raise StepError(f"a finer run takes a whole number of lowerings, not {lowerings!r}")
        words = self.options.split()
        values = dict(DEFAULT_TOLERANCES)
        kept = []
        for word in words:
            key, equals, value = word.partition("=")
            if equals and key.lower() in values:
                try:
                    values[key.lower()] = float(value)
                except ValueError:
                    raise StepError(f"options '{self.options}': {word} is not a number") from None
            else:
                kept.append(word)
        lowered = [f"{key}={value / LOWERING ** lowerings:.6g}" for key, value in values.items()]
        return Policy(" ".join(kept + lowered), self.max_step / FINER)


# the read decks' own trapezoidal settings: the charge tolerance is near one small gate's charge, so that
# the step follows each logic edge, and reltol is a twentieth of the default because dout can peak only a
# few mV above its 90 percent level before the latch fires, which moves that crossing by about 5 ps a mV
READ = Policy("method=trap reltol=5e-5 chgtol=1e-16", 0.005)
WRITE = Policy("method=trap reltol=5e-5 chgtol=1e-16", 0.005)
BENCH = Policy("method=gear", 0.01)


@dataclass(frozen=True)
class Window:
    """A stretch of a run, in ns, whose time points the step rule counts."""
    name: str
    start: float
    end: float


def _window(name, start, end):
    if not (math.isfinite(start) and math.isfinite(end) and start < end):
        raise StepError(f"window {name}: {start!r} to {end!r} ns is no stretch of time")
    return Window(name, start, end)


def read_windows(time, clock, dout, vdd, thresholds, after, prefix=""):
    """The windows of the read of 1 that follows `after` (ns): the falling clock edge to the end of dout's
    rise, and the next rising edge to the end of the reset fall. The rise ends at the last passage of its
    upper slew level or of 90 percent (Time3), whichever is later; the fall at its lower slew level."""
    try:
        fall = crossing(time, clock, vdd * thresholds["input_threshold_pct_fall"] / 100, "fall", after)
        rise = crossing(time, clock, vdd * thresholds["input_threshold_pct_rise"] / 100, "rise", fall)
        levels = {vdd * thresholds["slew_upper_threshold_pct_rise"] / 100, 0.9 * vdd}
        rise_end = max(last_crossing(time, dout, level, "rise", fall, rise) for level in levels)
        fall_end = crossing(time, dout, vdd * thresholds["slew_lower_threshold_pct_fall"] / 100, "fall", rise)
    except (MeasureError, KeyError) as error:
        raise StepError(f"the read windows{' of ' + prefix.strip() if prefix else ''} cannot be placed: "
                        f"{error}") from error
    return [_window(f"{prefix}rise", fall, rise_end), _window(f"{prefix}reset", rise, fall_end)]


def write_windows(time, clock, cell, vdd, rise_1, rise_2):
    """The Time1 and Time2 windows of the writes that follow the rising edges `rise_1` and `rise_2` (ns):
    the clock falling through 90 percent to the cell rising through 90 percent, and falling through 10."""
    try:
        fall_1 = crossing(time, clock, 0.9 * vdd, "fall", rise_1)
        fall_2 = crossing(time, clock, 0.9 * vdd, "fall", rise_2)
        windows = [("Time1", fall_1, crossing(time, cell, 0.9 * vdd, "rise", rise_1)),
                   ("Time2", fall_2, crossing(time, cell, 0.1 * vdd, "fall", rise_2))]
    except MeasureError as error:
        raise StepError(f"the write windows cannot be placed: {error}") from error
    return [_window(*window) for window in windows]


def counts(time, windows):
    """Time points of a run (ns) in each window, both ends included."""
    time = np.asarray(time, dtype=np.float64)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise StepError("the run's time is not an increasing row of finite numbers")
    return [int(np.count_nonzero((time >= window.start) & (time <= window.end))) for window in windows]


def raw_counts(path, windows):
    """Time points of a raw file in each window. A raw file that cannot be read raises RawError."""
    raw = read_raw(path)
    try:
        return counts(raw.time * 1e9, windows)
    except StepError as error:
        raise StepError(f"{path}: {error}") from None


def short(windows, policy, finer):
    """The windows where the finer run holds fewer than FINER times the policy run's points, as
    (window, policy count, finer count). A window without a point of the policy run fails."""
    if not (len(windows) == len(policy) == len(finer)) or not windows:
        raise StepError(f"{len(windows)} windows, {len(policy)} and {len(finer)} counts")
    for window, count in zip(windows, policy):
        if count < 1:
            raise StepError(f"window {window.name} ({window.start:.4f} to {window.end:.4f} ns) holds no time "
                            "point of the policy run")
    return [(window, first, second) for window, first, second in zip(windows, policy, finer)
            if second < FINER * first]


def describe(missing):
    return "; ".join(f"{window.name} ({window.start:.4f} to {window.end:.4f} ns) {second} points against "
                     f"{first}, short of {FINER * first}" for window, first, second in missing)


@dataclass
class Finer:
    """A finer run that reached its count: its policy, lowerings, counts and whatever `run` gave."""
    policy: Policy
    lowerings: int
    counts: list
    outcome: object
    tried: list


def finer_run(run, policy, windows, policy_counts, first=0, limit=LOWERINGS):
    """The finer run of `policy`: `run(finer policy, lowerings)` runs a deck and gives an object with a
    `raw` path; the tolerances are lowered from `first` lowerings on until every window holds FINER times
    `policy_counts`, or fail after `limit` lowerings with the windows and counts."""
    if not 0 <= first <= limit:
        raise StepError(f"lowerings from {first} to {limit}")
    tried = []
    for lowerings in range(first, limit + 1):
        finer = policy.finer(lowerings)
        outcome = run(finer, lowerings)
        found = raw_counts(outcome.raw, windows)
        missing = short(windows, policy_counts, found)
        tried.append((lowerings, found))
        if not missing:
            return Finer(finer, lowerings, found, outcome, tried)
    raise StepError(f"the finer run of '{policy.options}' at {policy.max_step:g} ns does not reach {FINER} times "
                    f"the policy run's time points after {limit} lowerings: {describe(missing)}")


def moves(policy, finer, names):
    """Each figure's move in ps from the policy run to the finer run."""
    change = {}
    for name in names:
        try:
            values = float(policy[name]), float(finer[name])
        except (KeyError, TypeError, ValueError) as error:
            raise StepError(f"{name}: no figure to compare ({error!r})") from error
        if not all(math.isfinite(value) for value in values):
            raise StepError(f"{name}: {values[0]!r} and {values[1]!r} are not both finite")
        change[name] = (values[1] - values[0]) * 1e3
    return change


def holds(change):
    """Whether no figure moves by more than BOUND_PS, in either direction."""
    if not change:
        raise StepError("no move to judge")
    return max(abs(value) for value in change.values()) <= BOUND_PS
