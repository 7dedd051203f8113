from dataclasses import dataclass, field

from .errors import SearchError

FLOOR_PS = {"recovery": 5.0, "removal": 5.0}
DEFAULT_FLOOR_PS = 2.0
SMALLEST_BRACKET = 0.2e-12
MOST_HALVINGS = 24
MOST_DOUBLINGS = 4


def accuracy_bound(value, floor):
    """The larger of 5% of the value and the absolute floor, in seconds."""
    return max(0.05 * abs(value), floor)


def floor_for(kind):
    return FLOOR_PS.get(kind, DEFAULT_FLOOR_PS) * 1e-12


@dataclass
class Outcome:
    value: float
    passed: bool
    detail: dict = field(default_factory=dict)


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
    """Bisection on a monotone predicate whose larger values pass."""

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

    def bracket(self, centre, margin):
        """Grow a bracket around `centre` until one end passes and the other fails."""
        low, high = centre - margin, centre + margin
        low_outcome, high_outcome = self.trial(low), self.trial(high)
        for _ in range(MOST_DOUBLINGS):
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
        """Halve until the bracket is below a tenth of the accuracy bound at its passing end."""
        for _ in range(MOST_HALVINGS):
            width = abs(passing - failing)
            if width < max(accuracy_bound(passing, self.floor) / 10, SMALLEST_BRACKET):
                break
            middle = (passing + failing) / 2
            if self.trial(middle).passed:
                passing = middle
            else:
                failing = middle
        return SearchResult(passing, passing, failing, list(self.trials))

    def run(self, centre, margin):
        failing, passing = self.bracket(centre, margin)
        return self.bisect(failing, passing)
