"""The benches' search: walk a logarithmic grid from a passing point, then bisect by count."""

import math
from dataclasses import dataclass, field

from ogee.errors import OgeeError


class SearchError(OgeeError):
    pass


@dataclass
class Verdict:
    """One trial's outcome, true when it passed, with the reason."""
    passed: bool
    reason: str

    def __bool__(self):
        return self.passed


@dataclass
class Outcome:
    passing: float
    failing: float
    trials: list = field(default_factory=list)


def grid(start, stop, per_octave):
    """A logarithmic grid from start towards stop, either way, per_octave points to a factor of 2."""
    if start <= 0 or stop <= 0 or per_octave < 1:
        raise SearchError(f"bad grid {start:g} to {stop:g}, {per_octave} points an octave")
    count = math.floor(abs(math.log2(stop / start)) * per_octave + 1e-9)
    sign = 1 if stop > start else -1
    return [start * 2 ** (sign * step / per_octave) for step in range(count + 1)]


def search(trial, points, steps, what="value", report=None):
    """The last value at which trial passes, walking `points` in order from the first.

    `points` runs from a passing value towards failure (up for a toggle rate, down for a hold
    floor). The walk stops at the first failure, so it makes one failing grid run at most,
    and `steps` geometric bisections follow between the last pass and that failure. A first
    point that fails, or a grid that never fails, has no answer and raises SearchError.
    Whatever trial raises (an aborted run among them) ends the search."""
    if not points:
        raise SearchError(f"{what}: empty grid")
    trials = []

    def attempt(value):
        passed = bool(trial(value))
        trials.append((value, passed))
        if report:
            report(f"{what} {value:.6g}: {'pass' if passed else 'fail'}")
        return passed

    passing = failing = None
    for value in points:
        if attempt(value):
            passing = value
            continue
        failing = value
        break
    if passing is None:
        raise SearchError(f"{what}: fails at the starting point {points[0]:.6g}")
    if failing is None:
        raise SearchError(f"{what}: still passes at the end of the grid, {points[-1]:.6g}")

    for _ in range(steps):
        middle = math.sqrt(passing * failing)
        if attempt(middle):
            passing = middle
        else:
            failing = middle
    return Outcome(passing, failing, trials)
