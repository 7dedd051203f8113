import math

import pytest

from recoverfit.errors import SearchError
from recoverfit.search import (MOST_HALVINGS, PREDICTION_SPREAD, SMALLEST_BRACKET, Outcome, Search,
                               accuracy_bound, extrapolate, floor_for, prediction_margin, seeded_prediction,
                               stop_width)

PS = 1e-12
FLOOR = 5 * PS


def near(value):
    # drop the absolute slack, since the default 1e-12 of pytest.approx is a whole picosecond
    return pytest.approx(value, rel=1e-9, abs=0)


class Predicate:
    """Passes from `boundary` up, or down, and keeps every value it was asked about."""

    def __init__(self, boundary, larger_passes=True):
        self.boundary = boundary
        self.larger_passes = larger_passes
        self.calls = []

    def __call__(self, value):
        self.calls.append(value)
        return value >= self.boundary if self.larger_passes else value <= self.boundary


def converged(result, boundary, floor=FLOOR):
    width = abs(result.passing - result.failing)
    return (result.value == result.passing
            and min(result.failing, result.passing) <= boundary <= max(result.failing, result.passing)
            and width < max(accuracy_bound(result.passing, floor) / 10, SMALLEST_BRACKET))


# bisection

@pytest.mark.parametrize("centre", [300 * PS, 30 * PS], ids=["centre above", "centre below"])
def test_boundary_found_from_either_side(centre):
    predicate = Predicate(123.4 * PS)
    result = Search(predicate, FLOOR).run(centre, 50 * PS)
    assert converged(result, predicate.boundary)
    assert predicate(result.value)


def test_boundary_near_zero():
    predicate = Predicate(0.3 * PS)
    result = Search(predicate, FLOOR).run(40 * PS, 25 * PS)
    assert converged(result, predicate.boundary)
    assert result.passing - result.failing < FLOOR / 10


def test_negative_boundary():
    predicate = Predicate(-310 * PS)
    result = Search(predicate, FLOOR).run(-200 * PS, 60 * PS)
    assert converged(result, predicate.boundary)
    assert result.passing - result.failing < 0.05 * 310 * PS / 10
    assert result.value < 0 and predicate(result.value)


def test_bracket_never_refined_below_smallest():
    predicate = Predicate(1e-15)
    result = Search(predicate, 0.0).bisect(-50 * PS, 50 * PS)
    width = result.passing - result.failing
    assert SMALLEST_BRACKET / 2 <= width < SMALLEST_BRACKET


def test_bracket_exactly_one_stop_width_wide_is_halved_once_more():
    # a search stops below a tenth of the bound, so a bracket of exactly that width takes one more trial
    width = stop_width(0.0, FLOOR)
    assert stop_width(width, FLOOR) == width
    result = Search(Predicate(0.3 * width), FLOOR).bisect(0.0, width)
    assert result.runs == 1 and result.value == width / 2


def test_bisect_stops_after_most_halvings():
    predicate = Predicate(1 * PS)
    search = Search(predicate, 0.0, name="recovery 0.0186/0.0186ns pass-fail")
    with pytest.raises(SearchError, match=r"recovery 0\.0186/0\.0186ns pass-fail: the bracket .* after 24 halvings"):
        search.bisect(-1.0, 1.0)
    assert len(search.trials) == MOST_HALVINGS


# every middle fails, so the passing end stays at 0 and the stop width at SMALLEST_BRACKET
@pytest.mark.parametrize("scale, closes", [(0.99, True), (1.01, False)], ids=["closes", "just too wide"])
def test_bisect_limit(scale, closes):
    search = Search(Predicate(0.0), 0.0, name="min_pulse_width CLK high")
    failing = -scale * 2 ** MOST_HALVINGS * SMALLEST_BRACKET
    if closes:
        result = search.bisect(failing, 0.0)
        assert result.passing == 0.0 and -SMALLEST_BRACKET < result.failing < 0.0
    else:
        with pytest.raises(SearchError, match=r"min_pulse_width CLK high: the bracket -2\.0200e-13 s to 0\.0000e\+00 s "
                                              r"is still 2\.0200e-13 s wide after 24 halvings, not below its stop "
                                              r"width 2\.0000e-13 s"):
            search.bisect(failing, 0.0)
    assert len(search.trials) == MOST_HALVINGS


def test_bisect_with_passing_end_below():
    predicate = Predicate(77 * PS, larger_passes=False)
    result = Search(predicate, FLOOR).bisect(400 * PS, 0.0)
    assert converged(result, predicate.boundary)
    assert result.failing > result.passing and predicate(result.value)


def test_smaller_passes_through_negated_variable():
    # removal passes below its boundary in clock-minus-release time, so the search runs on minus that time
    removal = Predicate(-42 * PS, larger_passes=False)
    result = Search(lambda value: removal(-value), FLOOR).run(0.0, 20 * PS)
    assert converged(result, 42 * PS)
    assert removal(-result.value) and not removal(-result.failing)


# bracket growth

@pytest.mark.parametrize("boundary, low, high", [(-59 * PS, -60 * PS, 20 * PS), (259 * PS, 180 * PS, 260 * PS)],
                         ids=["both pass", "both fail"])
def test_bracket_found_at_fourth_doubling(boundary, low, high):
    search = Search(Predicate(boundary), FLOOR)
    assert search.bracket(100 * PS, 10 * PS) == (near(low), near(high))
    assert len(search.trials) == 6


@pytest.mark.parametrize("boundary, message", [
    (-61 * PS, r"-6\.0000e-11 s passes, 2\.0000e-11 s passes"),
    (261 * PS, r"1\.8000e-10 s fails, 2\.6000e-10 s fails"),
], ids=["both pass", "both fail"])
def test_bracket_fails_past_fourth_doubling(boundary, message):
    search = Search(Predicate(boundary), FLOOR, name="recovery 0.0186/0.0186ns")
    with pytest.raises(SearchError, match=f"recovery 0.0186/0.0186ns: no bracket .*{message}"):
        search.bracket(100 * PS, 10 * PS)
    assert len(search.trials) == 6


def test_non_monotone_predicate():
    predicate = Predicate(100 * PS, larger_passes=False)
    with pytest.raises(SearchError, match="passes, .* fails"):
        Search(predicate, FLOOR).run(100 * PS, 10 * PS)


# upward steps

def test_upward_doubles_its_step():
    search = Search(Predicate(159.9 * PS), FLOOR)
    failing, passing = search.upward(0.0, 10 * PS, 10 * PS)
    assert (failing, passing) == (near(80 * PS), near(160 * PS))
    assert [trial.value for trial in search.trials] == near([10 * PS, 20 * PS, 40 * PS, 80 * PS, 160 * PS])


def test_upward_gives_up():
    search = Search(Predicate(160.1 * PS), FLOOR, name="removal margin")
    with pytest.raises(SearchError, match=r"removal margin: nothing passes up to 1\.6000e-10 s"):
        search.upward(0.0, 10 * PS, 10 * PS)


def test_upward_start_passing():
    search = Search(Predicate(5 * PS), FLOOR)
    assert search.upward(-3 * PS, 5 * PS, 10 * PS) == (-3 * PS, 5 * PS)
    assert len(search.trials) == 1


# trials

def test_trials_not_repeated():
    predicate = Predicate(123.4 * PS)
    search = Search(predicate, FLOOR)
    result = search.run(300 * PS, 50 * PS)
    search.trial(result.passing)
    search.trial(250 * PS)
    assert len(predicate.calls) == len(set(predicate.calls)) == len(search.trials)


def test_outcome_detail_kept():
    search = Search(lambda value: Outcome(value, value > 0, {"final": 1.2}), FLOOR)
    assert search.trial(3 * PS).detail == {"final": 1.2}
    assert not search.trial(-3 * PS).passed


# accuracy bound

def test_accuracy_bound_crossover():
    assert accuracy_bound(100 * PS, FLOOR) == near(5 * PS)
    assert accuracy_bound(99.9 * PS, FLOOR) == FLOOR
    assert accuracy_bound(100.1 * PS, FLOOR) == near(5.005 * PS)
    assert accuracy_bound(-100.1 * PS, FLOOR) == near(5.005 * PS)


@pytest.mark.parametrize("kind, floor", [("recovery", 5 * PS), ("removal", 5 * PS), ("delay", 2 * PS),
                                         ("min_pulse_width", 2 * PS)])
def test_floor_for(kind, floor):
    assert floor_for(kind) == near(floor)


# secant step

class Measured:
    """Fails where `measure` is positive; `blind_below` withholds the measure below it, as a trial whose outputs
    never switch has none."""

    def __init__(self, measure, blind_below=None):
        self.measure = measure
        self.blind_below = blind_below

    def __call__(self, value):
        measure = self.measure(value)
        shown = None if self.blind_below is not None and value < self.blind_below else measure
        return Outcome(value, measure <= 0, {}, shown)


def trials_inside(method, predicate, failing, passing):
    """A search from a bracket whose ends are known, as after a probe, and the trials it adds."""
    search = Search(predicate, FLOOR)
    search.trial(failing)
    search.trial(passing)
    result = getattr(search, method)(failing, passing)
    return result, len(search.trials) - 2


SHAPES = {
    "line": (140 * PS, lambda value: (140 * PS - value) / (10 * PS), None, 110 * PS, 170 * PS),
    "convex": (80 * PS, lambda value: math.exp((80 * PS - value) / (40 * PS)) - 1, None, 50 * PS, 110 * PS),
    "concave": (180 * PS, lambda value: 1 - math.exp((value - 180 * PS) / (40 * PS)), None, 150 * PS, 210 * PS),
    "blind failing end": (123 * PS, lambda value: (123 * PS - value) / (10 * PS), 110 * PS, 90 * PS, 150 * PS),
}


@pytest.mark.parametrize("shape", SHAPES)
def test_secant_reaches_the_root_sooner(shape):
    root, measure, blind, failing, passing = SHAPES[shape]
    result, trials = trials_inside("secant", Measured(measure, blind), failing, passing)
    halved, halvings = trials_inside("bisect", Measured(measure, blind), failing, passing)
    stop = stop_width(result.value, FLOOR)
    assert result.value == result.passing and result.failing < root <= result.passing
    assert result.value - root < stop and result.passing - result.failing < stop
    assert converged(halved, root)
    assert trials < halvings, (trials, halvings)


# a measure that rises steeply towards the failing end takes the secant more trials than halving
MISSES = {
    "steep 1/x": (60 * PS, lambda value: 2 * PS / (value - 50 * PS) - 0.2, 51 * PS, 150 * PS),
    "sharp exponential": (120 * PS, lambda value: math.exp((120 * PS - value) / (20 * PS)) - 1, 90 * PS, 150 * PS),
}


@pytest.mark.xfail(strict=True, reason="listed miss: on a measure that steepens sharply towards the failing end "
                                       "the safeguarded secant takes more trials than plain halving")
@pytest.mark.parametrize("shape", MISSES)
def test_secant_on_a_steep_measure(shape):
    root, measure, failing, passing = MISSES[shape]
    result, trials = trials_inside("secant", Measured(measure), failing, passing)
    _, halvings = trials_inside("bisect", Measured(measure), failing, passing)
    assert result.failing < root <= result.passing < root + stop_width(result.value, FLOOR)
    assert trials < halvings, (trials, halvings)


# measures whose secant steps leave the bracket open after MOST_HALVINGS of them: a cubic, flat at its root, from a
# wide bracket, and a line whose passing side is nearly flat
OPEN = {
    "steep cubic": (40 * PS, lambda value: ((40 * PS - value) / (10 * PS)) ** 3, FLOOR, 20 * PS, 2000 * PS, 30),
    "flat passing side": (30 * PS, lambda value: (30 * PS - value) / (10 * PS) * (1 if value < 30 * PS else 1e-4),
                          2 * PS, 0.0, 150 * PS, 28),
}


@pytest.mark.parametrize("shape", OPEN)
def test_secant_closed_by_halving(shape):
    root, measure, floor, failing, passing, runs = OPEN[shape]
    search = Search(Measured(measure), floor)
    search.trial(failing)
    search.trial(passing)
    result = search.secant(failing, passing)
    stop = stop_width(result.value, floor)
    assert result.value == result.passing and result.failing < root <= result.passing < root + stop
    assert result.passing - result.failing < stop
    assert result.runs == runs > MOST_HALVINGS + 2


# a measure withheld everywhere leaves the secant halving, MOST_HALVINGS times in its own loop and as many after
@pytest.mark.parametrize("scale, closes", [(0.99, True), (1.01, False)], ids=["closes", "just too wide"])
def test_secant_limit(scale, closes):
    search = Search(Measured(lambda value: -value, blind_below=math.inf), 0.0, name="recovery 0.0186/0.0186ns margin")
    failing = -scale * 2 ** (2 * MOST_HALVINGS) * SMALLEST_BRACKET
    if closes:
        result = search.secant(failing, 0.0)
        assert result.passing == 0.0 and -SMALLEST_BRACKET < result.failing < 0.0
    else:
        with pytest.raises(SearchError, match=r"recovery 0\.0186/0\.0186ns margin: the bracket -2\.0200e-13 s to "
                                              r"0\.0000e\+00 s is still 2\.0200e-13 s wide after 24 halvings"):
            search.secant(failing, 0.0)
    assert len(search.trials) == 2 + 2 * MOST_HALVINGS


# trial values in ps of these shapes before the fallback to halving was added, which must not move them
SEQUENCES = {
    "line": [110.0, 170.0, 140.283333, 139.766194],
    "convex": [50.0, 110.0, 90.934055, 83.548269, 66.774135, 80.7283, 79.947423, 80.167147],
    "concave": [150.0, 210.0, 169.599278, 176.821865, 193.410933, 179.168675, 180.190358, 179.742596],
    "blind failing end": [90.0, 150.0, 120.0, 123.25, 122.794583],
}


@pytest.mark.parametrize("shape", SHAPES)
def test_secant_trials_unchanged(shape):
    _, measure, blind, failing, passing = SHAPES[shape]
    search = Search(Measured(measure, blind), FLOOR)
    search.trial(failing)
    search.trial(passing)
    search.secant(failing, passing)
    assert [outcome.value / PS for outcome in search.trials] == pytest.approx(SEQUENCES[shape], rel=0, abs=1e-6)


def test_secant_measure_contradicting_its_outcome():
    search = Search(lambda value: Outcome(value, value >= 120 * PS, {}, (value - 120 * PS) / (10 * PS)), FLOOR,
                    name="recovery margin")
    with pytest.raises(SearchError, match=r"recovery margin: the measure -3\.0000e\+00 at 9\.0000e-11 s contradicts "
                                          r"its fail"):
        search.secant(90 * PS, 150 * PS)


def test_secant_passing_trial_below_a_failing_one():
    # the predicate also passes far below its boundary, where an earlier bracket trial found it
    line = Measured(lambda value: (120 * PS - value) / (10 * PS) if value > 60 * PS else -1.0)
    search = Search(line, FLOOR, name="recovery margin")
    search.trial(50 * PS)
    with pytest.raises(SearchError, match=r"recovery margin: the trials are not monotone: 5\.0000e-11 s passes and "
                                          r"1\.19\d+e-10 s fails"):
        search.secant(90 * PS, 150 * PS)


# one trial at a prediction

@pytest.mark.parametrize("boundary, bracket, tried", [
    (137 * PS, (130 * PS, 170 * PS), [100, 110, 130, 170]),
    (63 * PS, (30 * PS, 70 * PS), [100, 90, 70, 30]),
], ids=["boundary above", "boundary below"])
def test_probe_doubles_its_step(boundary, bracket, tried):
    search = Search(Predicate(boundary), FLOOR)
    assert search.probe(100 * PS, 10 * PS) == near(bracket)
    assert [trial.value for trial in search.trials] == near([value * PS for value in tried])


def test_probe_clamped_at_least():
    search = Search(Predicate(30 * PS), FLOOR)
    assert search.probe(100 * PS, 40 * PS, least=25 * PS) == near((25 * PS, 60 * PS))
    assert [trial.value for trial in search.trials] == near([100 * PS, 60 * PS, 25 * PS])


def test_probe_stops_at_least():
    search = Search(Predicate(12 * PS), FLOOR, name="removal margin")
    with pytest.raises(SearchError, match=r"removal margin: every trial from 1\.0000e-10 s to 2\.0000e-11 s passes"):
        search.probe(100 * PS, 10 * PS, least=20 * PS)
    assert len(search.trials) == 5


@pytest.mark.parametrize("widest, trials", [(None, 6), (40 * PS, 8)])
def test_probe_gives_up(widest, trials):
    search = Search(Predicate(2000 * PS), FLOOR, name="recovery pass-fail")
    with pytest.raises(SearchError, match=r"recovery pass-fail: every trial from 1\.0000e-10 s to .* fails"):
        search.probe(100 * PS, 10 * PS, widest=widest)
    assert len(search.trials) == trials


# predicted brackets

def test_prediction_margin_without_errors():
    assert prediction_margin([], 100 * PS, FLOOR, 45 * PS) == 45 * PS


@pytest.mark.parametrize("errors", [[1 * PS, 3 * PS, 10 * PS], [10 * PS, 1 * PS, 3 * PS]])
def test_prediction_margin_from_median(errors):
    assert PREDICTION_SPREAD == 2
    assert prediction_margin(errors, 100 * PS, FLOOR, 45 * PS) == near(6 * PS)


@pytest.mark.parametrize("value, least", [(100 * PS, 0.5 * PS), (400 * PS, 2 * PS)])
def test_prediction_margin_never_below_stop_width(value, least):
    assert prediction_margin([0.1 * PS, 0.2 * PS], value, FLOOR, 45 * PS) == near(least)


def test_extrapolate():
    assert extrapolate([], [], 3.0) is None
    assert extrapolate([1.0], [10 * PS], 3.0) == 10 * PS
    assert extrapolate([2.0, 2.0], [10 * PS, 14 * PS], 3.0) == 14 * PS
    assert extrapolate([1.0, 2.0], [10 * PS, 14 * PS], 3.5) == near(20 * PS)
    assert extrapolate([1.0, 2.0], [10 * PS, 14 * PS], 0.5) == near(8 * PS)


def test_seeded_prediction_by_hand():
    # the seed: 50 ps at the smallest slews, 80 ps at this entry, tau 200 ps; this corner's tau is 250 ps
    assert seeded_prediction(80 * PS, 50 * PS, 200 * PS, 250 * PS) == near(50 * 1.25 * PS + 30 * PS)
    assert seeded_prediction(80 * PS, 50 * PS, 200 * PS, 250 * PS, v0=70 * PS) == near(100 * PS)
    assert seeded_prediction(-10 * PS, -40 * PS, 200 * PS, 100 * PS) == near(-20 * PS + 30 * PS)
