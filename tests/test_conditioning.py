import re

import pytest

from recoverfit.arcs.constraint import Prediction, boundary_shift, ill_conditioned, needs_solving
from recoverfit.characterise import worst_of_sides
from recoverfit.errors import SearchError
from recoverfit.report import conditioning_cells, criteria_report
from recoverfit.search import accuracy_bound, floor_for
from tests.conftest import TAU
from tests.test_criteria import RELAXED, VDD, FakeRunner, recovery_traces, shape, trace

PS = 1e-12
FLOOR = floor_for("recovery")
LIMIT = 1.1 * RELAXED["Q"]
BOUNDARY = 150 * PS
CAPTURE = 100 * PS


# the estimate and the two decisions

def test_shift_by_hand():
    # Q at 193 ps at the passing end and 195 ps a picosecond lower: 2 ps a ps, so 1% of a 200 ps limit is 1 ps
    slope, estimate = boundary_shift(10 * PS, 9 * PS, 193 * PS, 195 * PS, 200 * PS)
    assert slope == pytest.approx(2.0, rel=1e-12)
    assert estimate == pytest.approx(1 * PS, rel=1e-12, abs=0)


def test_shift_without_an_edge_at_the_failing_end():
    assert boundary_shift(10 * PS, 9 * PS, 193 * PS, None, 200 * PS) == (None, 0.0)


@pytest.mark.parametrize("at_passing, at_failing", [(195, 193), (194, 194)], ids=["falling", "flat"])
def test_measure_not_rising_towards_the_failing_end_fails(at_passing, at_failing):
    with pytest.raises(SearchError, match="does not rise towards the failing end"):
        boundary_shift(10 * PS, 9 * PS, at_passing * PS, at_failing * PS, 200 * PS)


@pytest.mark.parametrize("factor, solved", [(0.499, False), (0.501, True)])
def test_solved_again_from_half_the_bound(factor, solved):
    value = 150 * PS
    assert needs_solving(factor * accuracy_bound(value, FLOOR), value, FLOOR) is solved


@pytest.mark.parametrize("value", [150 * PS, 20 * PS, -150 * PS], ids=["5%", "floor", "negative"])
@pytest.mark.parametrize("factor, ill", [(0.999, False), (1.001, True)])
def test_ill_conditioned_just_past_the_bound(value, factor, ill):
    assert ill_conditioned(factor * accuracy_bound(value, FLOOR), value, FLOOR) is ill


# through the search, on a synthetic pushout of Q that falls linearly through its limit at 150 ps

def linear_runner(asynchronous, entry, slope):
    # the runner reads the value from the deck name, which rounds it to 0.001 ps, so slopes agree to about 0.1%
    """Every output captures from 100 ps up; Q's delay falls with `slope` ps a ps and meets 110% of its relaxed
    delay at 150 ps, Q_N stays at its relaxed delay."""
    def shape_at(run):
        value = float(re.search(r"at (-?[\d.]+)ps$", run.name)[1]) * PS
        _, clock, _, _ = asynchronous.times(entry, value)
        if value < CAPTURE:
            return shape({"q": trace(0.0, 0.0), "q_n": trace(VDD, VDD)})
        delay = RELAXED["Q"] + max(0.0, LIMIT - RELAXED["Q"] + slope * (BOUNDARY - value))
        return shape(recovery_traces(clock, delay / RELAXED["Q"], 1.0))
    return FakeRunner(shape_at)


def searched(testbed, slope):
    asynchronous = testbed.asynchronous(None)
    entry = testbed.entry("recovery", 0, 0)
    asynchronous.runner = linear_runner(asynchronous, entry, slope)
    return asynchronous.search(entry, Prediction(CAPTURE, max(5 * PS, TAU / 4)))


def test_steep_margin_is_estimated_only(testbed):
    # 1% of Q's 193.6 ps limit over 2 ps a ps is 0.97 ps, below half the 7.5 ps bound at 150 ps
    result = searched(testbed, 2.0)
    conditioning = result["conditioning"]
    assert BOUNDARY <= result["margin"] < BOUNDARY + 0.75 * PS
    assert conditioning["output"] == "Q" and conditioning["measure"] == "delay"
    assert conditioning["slope"] == pytest.approx(2.0, rel=1e-2)
    assert conditioning["estimate"] == pytest.approx(0.01 * LIMIT / 2.0, rel=1e-2, abs=0)
    assert "solved" not in conditioning and not conditioning["ill_conditioned"]


def test_shallow_margin_solved_again_and_marked(testbed):
    # at 0.2 ps a ps the estimate is 9.7 ps, and the search with the limit moved 1% finds the same move
    result = searched(testbed, 0.2)
    conditioning = result["conditioning"]
    assert conditioning["estimate"] == pytest.approx(0.01 * LIMIT / 0.2, rel=1e-2, abs=0)
    assert conditioning["solved"] == pytest.approx(0.01 * LIMIT / 0.2, rel=0, abs=0.8 * PS)
    assert conditioning["ill_conditioned"]


def test_moved_search_counted_in_the_margin_runs(testbed, monkeypatch):
    solved = searched(testbed, 0.2)
    monkeypatch.setattr("recoverfit.arcs.constraint.needs_solving", lambda estimate, value, floor: False)
    estimated = searched(testbed, 0.2)
    assert "solved" not in estimated["conditioning"]
    assert solved["runs_margin"] > estimated["runs_margin"]
    assert solved["margin"] == estimated["margin"]


# the entry carries the conditioning of the side that sets its margin

@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worst_of_sides_keeps_the_binding_sides_conditioning(order):
    def side(margin, estimate):
        return {"pass_fail": (margin - 20) * PS, "margin": margin * PS,
                "bracket_pass_fail": [(margin - 20) * PS, (margin - 20.5) * PS],
                "bracket_margin": [margin * PS, (margin - 0.5) * PS], "bound_pass_fail": ["Q"], "bound_margin": ["Q"],
                "runs_pass_fail": 5, "runs_margin": 4,
                "conditioning": {"measure": "delay", "output": "Q", "slope": 1.0, "estimate": estimate * PS,
                                 "ill_conditioned": False}}
    sides = {"from operating point": side(140, 9.0), "from capture": side(130, 1.0)}
    if order == "worse last":
        sides = dict(reversed(list(sides.items())))
    worst = worst_of_sides(sides)
    assert worst["conditioning"]["estimate"] == 9.0 * PS


# the criteria report

def test_cells_of_the_report():
    assert conditioning_cells(None) == " | |"
    assert conditioning_cells({"measure": "delay", "slope": 0.13, "estimate": 6.52e-12, "solved": 9.8e-12,
                               "ill_conditioned": True}) == " 0.13 ps/ps | 6.5, solved 9.8, ill-conditioned |"
    # 1.2 V over 100 ps is 12 mV/ps
    assert conditioning_cells({"measure": "excursion", "slope": 1.2 / 100e-12, "estimate": 0.01e-12,
                               "ill_conditioned": False}) == " 12 mV/ps | 0.0 |"
    assert conditioning_cells({"measure": "delay", "slope": None, "estimate": 0.0,
                               "ill_conditioned": False}) == " no edge at the failing end | 0.0 |"


def test_report_counts_ill_conditioned_entries(testbed):
    entries = []
    for row in range(4):
        for column in range(4):
            ill = (row, column) in ((0, 0), (2, 3))
            entries.append({"row": row, "column": column, "pass_fail": 90 * PS, "margin": 100 * PS,
                            "bound_pass_fail": ["Q"], "bound_margin": ["Q"], "runs_pass_fail": 5, "runs_margin": 4,
                            "conditioning": {"measure": "delay", "output": "Q", "slope": 0.2 if ill else 2.0,
                                             "estimate": (9 if ill else 1) * PS, "ill_conditioned": ill,
                                             **({"solved": (12 if row else 8) * PS} if ill else {})}})
    index = testbed.kitdata["header"]["constraint_template"]
    results = {"cell": "sg13g2_dfrbp_1", "run_id": "tt-test",
               "measured_by": {"tt-test": {"runs": 1, "cpu_seconds": 1.0}}, "tau": TAU, "criteria": testbed.criteria,
               "corner": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25},
               "constraints": [{"kind": "recovery", "pin": "RESET_B", "related_pin": "CLK", "edge": "rise",
                                "criterion": {"name": "pushout", "from": "CLK"}, "index_1": index["index_1"],
                                "index_2": index["index_2"], "entries": entries}],
               "pulses": [], "stats": {"runs": 1, "processes": 1, "cached": 0, "cpu_seconds": 1.0, "workers": 1}}
    text = criteria_report(results)
    assert "2 of 16 entries are ill-conditioned" in text
    assert "| recovery rise RESET_B | 16 | 2 | 2 | 12.0 at (2, 3) |" in text


@pytest.mark.parametrize("missing", ["estimate", "ill_conditioned"])
def test_report_of_a_garbled_conditioning_fails(missing):
    conditioning = {"measure": "delay", "slope": 1.0, "estimate": 1e-12, "ill_conditioned": False}
    del conditioning[missing]
    with pytest.raises(KeyError):
        conditioning_cells(conditioning)
