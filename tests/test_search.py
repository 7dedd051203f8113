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


def test_bisect_stops_after_most_halvings():
    predicate = Predicate(1 * PS)
    result = Search(predicate, 0.0).bisect(-1.0, 1.0)
    assert result.runs == MOST_HALVINGS
    assert result.failing < predicate.boundary <= result.passing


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
