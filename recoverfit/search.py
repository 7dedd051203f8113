import math
import statistics
from dataclasses import dataclass, field

from .errors import SearchError

FLOOR_PS = {"recovery": 5.0, "removal": 5.0}
DEFAULT_FLOOR_PS = 2.0
SMALLEST_BRACKET = 0.2e-12
MOST_HALVINGS = 24
MOST_DOUBLINGS = 4
# the first step of a predicted search is twice the median error of the predictions so far
PREDICTION_SPREAD = 2


def accuracy_bound(value, floor):
    """The larger of 5% of the value and the absolute floor, in seconds."""
    return max(0.05 * abs(value), floor)


def floor_for(kind):
    return FLOOR_PS.get(kind, DEFAULT_FLOOR_PS) * 1e-12


def stop_width(value, floor):
    """The bracket width at which a search stops: a tenth of the accuracy bound at its passing end."""
    return max(accuracy_bound(value, floor) / 10, SMALLEST_BRACKET)


def doublings(margin, widest):
    """Doublings allowed to a bracket margin: four, and as many more as bring it up to the widest margin."""
    if margin <= 0:
        raise SearchError(f"bracket margin {margin:.4e} s is not positive")
    return MOST_DOUBLINGS + max(0, math.ceil(math.log2(widest / margin)))


def prediction_margin(errors, value, floor, fallback):
    """The half width of a predicted bracket: a few times the median error of the predictions so far in the
    table, never less than the stop width at the predicted value; `fallback` while nothing has been predicted."""
    if not errors:
        return fallback
    return max(PREDICTION_SPREAD * statistics.median(errors), stop_width(value, floor))


def extrapolate(axis, values, at):
    """The value at `at` from the finished points (axis[i], values[i]) before it on one slew axis: linear through
    the last two, or the last one alone."""
    if not values:
        return None
    if len(values) == 1 or axis[-1] == axis[-2]:
        return values[-1]
    slope = (values[-1] - values[-2]) / (axis[-1] - axis[-2])
    return values[-1] + slope * (at - axis[-1])


def seeded_prediction(seed_value, seed_v0, seed_tau, tau, v0=None):
    """An entry from a seed corner: v0 (the entry at the smallest slews) scaled by the ratio of the two corners'
    tau, or this corner's own v0 once it is known, plus the seed's slew part v - v0 unscaled."""
    base = v0 if v0 is not None else seed_v0 * tau / seed_tau
    return base + (seed_value - seed_v0)


@dataclass
class Outcome:
    value: float
    passed: bool
    detail: dict = field(default_factory=dict)
    # a continuous measure that falls through zero at the boundary (positive fails), where the criterion has one
    measure: float = None


@dataclass
class SearchResult:
    value: float
    passing: float
    failing: float
    trials: list

    @property
    def runs(self):
        return len(self.trials)

    def as_dict(self):
        return {"value": self.value, "bracket": [self.passing, self.failing], "runs": self.runs}


class Search:
    """A search on a monotone predicate whose larger values pass."""

    def __init__(self, predicate, floor, name="search"):
        self.predicate = predicate
        self.floor = floor
        self.name = name
        self.trials = []

    def trial(self, value):
        for outcome in self.trials:
            if outcome.value == value:
                return outcome
        outcome = self.predicate(value)
        if not isinstance(outcome, Outcome):
            outcome = Outcome(value, bool(outcome))
        self.trials.append(outcome)
        return outcome

    def bracket(self, centre, margin, widest=None):
        """Grow a bracket around `centre` until one end passes and the other fails; the margin doubles up to four
        times beyond `widest` (by default the first margin)."""
        low, high = centre - margin, centre + margin
        low_outcome, high_outcome = self.trial(low), self.trial(high)
        for _ in range(doublings(margin, widest or margin)):
            if high_outcome.passed and not low_outcome.passed:
                return low, high
            margin *= 2
            if low_outcome.passed and high_outcome.passed:
                high, high_outcome = low, low_outcome
                low = centre - margin
                low_outcome = self.trial(low)
            elif not low_outcome.passed and not high_outcome.passed:
                low, low_outcome = high, high_outcome
                high = centre + margin
                high_outcome = self.trial(high)
            else:
                break
        if high_outcome.passed and not low_outcome.passed:
            return low, high
        raise SearchError(
            f"{self.name}: no bracket around {centre:.4e} s: "
            f"{low:.4e} s {'passes' if low_outcome.passed else 'fails'}, "
            f"{high:.4e} s {'passes' if high_outcome.passed else 'fails'}")

    def probe(self, centre, step, widest=None, least=None):
        """A bracket from one trial at a predicted value and one a step beyond it on the side its outcome points
        to, the step doubling until the outcome changes (up to four times beyond `widest`); no trial goes below
        `least`."""
        first = self.trial(centre)
        last = centre
        for _ in range(doublings(step, widest or step) + 1):
            value = last - step if first.passed else last + step
            if least is not None and value < least:
                value = least
            outcome = self.trial(value)
            if outcome.passed != first.passed:
                return (value, last) if first.passed else (last, value)
            if value == last:
                break
            last = value
            step *= 2
        raise SearchError(f"{self.name}: every trial from {centre:.4e} s to {last:.4e} s "
                          f"{'passes' if first.passed else 'fails'}")

    def upward(self, failing, start, step):
        """From a known failing value, step up from `start`, doubling the step, until a value passes."""
        value = start
        for _ in range(MOST_DOUBLINGS + 1):
            if self.trial(value).passed:
                return failing, value
            failing = value
            value += step
            step *= 2
        raise SearchError(f"{self.name}: nothing passes up to {failing:.4e} s")

    def bisect(self, failing, passing):
        """Halve until the bracket is below a tenth of the accuracy bound at its passing end, at most
        MOST_HALVINGS times; a bracket still wider after that is an error, never a result."""
        for _ in range(MOST_HALVINGS):
            if abs(passing - failing) < stop_width(passing, self.floor):
                break
            middle = (passing + failing) / 2
            if self.trial(middle).passed:
                passing = middle
            else:
                failing = middle
        width, stop = abs(passing - failing), stop_width(passing, self.floor)
        if width >= stop:
            raise SearchError(f"{self.name}: the bracket {failing:.4e} s to {passing:.4e} s is still {width:.4e} s "
                              f"wide after {MOST_HALVINGS} halvings, not below its stop width {stop:.4e} s")
        return SearchResult(passing, passing, failing, list(self.trials))

    def run(self, centre, margin, widest=None):
        failing, passing = self.bracket(centre, margin, widest)
        return self.bisect(failing, passing)

    def secant(self, failing, passing):
        """The same stop rule as bisect, with a safeguarded secant step (the Illinois variant of regula falsi) on
        the trials' continuous measure; a halving wherever an end has no measure. A bracket that MOST_HALVINGS
        steps leave at or above its stop width goes on by plain halving. A measure that contradicts its own pass
        or fail, or a passing trial below a failing one, is an error."""
        fail_measure, pass_measure = self._measure(failing), self._measure(passing)
        last = None
        widths = []
        for _ in range(MOST_HALVINGS):
            width = abs(passing - failing)
            stop = stop_width(passing, self.floor)
            if width < stop:
                break
            step = (passing + failing) / 2
            # the safeguard: a halving whenever two steps have not halved the bracket
            slow = len(widths) >= 2 and width > widths[-2] / 2
            widths.append(width)
            if fail_measure is not None and pass_measure is not None and not slow:
                guess = passing - pass_measure * (passing - failing) / (pass_measure - fail_measure)
                # the step aims a third of a stop width past the estimate towards the end that did not move last,
                # so that an estimate that good closes the bracket from that side, and stays inside the bracket
                towards = failing if last == "passing" else passing
                inside = min(stop / 3, width / 4)
                guess += inside if towards > guess else -inside
                low, high = sorted((failing, passing))
                step = min(max(guess, low + inside), high - inside)
            outcome = self.trial(step)
            measure = self._measure(step)
            if outcome.passed:
                passing, pass_measure = step, measure
                # Illinois: an end kept twice in a row has its measure halved
                if last == "passing" and fail_measure is not None:
                    fail_measure /= 2
                last = "passing"
            else:
                failing, fail_measure = step, measure
                if last == "failing" and pass_measure is not None:
                    pass_measure /= 2
                last = "failing"
        self.ordered()

        # a measure flat near its root can move the secant by a third of a stop width a step, so halving finishes
        if abs(passing - failing) >= stop_width(passing, self.floor):
            return self.bisect(failing, passing)
        return SearchResult(passing, passing, failing, list(self.trials))

    def ordered(self):
        """Every passing trial lies above every failing one, as a monotone predicate gives."""
        passed = [outcome.value for outcome in self.trials if outcome.passed]
        failed = [outcome.value for outcome in self.trials if not outcome.passed]
        if passed and failed and min(passed) <= max(failed):
            raise SearchError(f"{self.name}: the trials are not monotone: {min(passed):.4e} s passes and "
                              f"{max(failed):.4e} s fails")

    def _measure(self, value):
        outcome = self.trial(value)
        measure = outcome.measure
        if measure is None:
            return None
        if outcome.passed != (measure <= 0):
            raise SearchError(f"{self.name}: the measure {measure:.4e} at {value:.4e} s contradicts its "
                              f"{'pass' if outcome.passed else 'fail'}")
        return measure
