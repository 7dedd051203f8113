import pytest

from recoverfit.arcs.constraint import ConstraintBench, Prediction
from recoverfit.search import accuracy_bound, floor_for
from recoverfit.spice import Runner

PS = 1e-12
PLAIN = {"predict": False, "secant": False, "trials": 1}


def recovery_bench(testbed, base, cost=None):
    runner = Runner(testbed.kit, testbed.folder(base))
    return ConstraintBench(testbed.bench(), runner, testbed.cell, testbed.criteria, testbed.cell.clear, 0,
                           cost=cost)


@pytest.mark.spice
def test_run_cost_measures_keep_the_plain_result(testbed, tmp_path):
    entry = testbed.entry("recovery", 1, 1)
    floor = floor_for("recovery")
    plain = recovery_bench(testbed, tmp_path / "plain", PLAIN).search(entry)
    # the centre and step are kept off the plain trials, so that the second search does not simply retrace them
    prediction = Prediction(plain["pass_fail"] + 3.7 * PS, 4.3 * PS, plain["margin"] - plain["pass_fail"])
    measured = recovery_bench(testbed, tmp_path / "measured").search(entry, prediction)
    for criterion in ("pass_fail", "margin"):
        tenth = accuracy_bound(plain[criterion], floor) / 10
        assert abs(measured[criterion] - plain[criterion]) <= tenth, (criterion, plain[criterion], measured[criterion])
    assert measured["runs_pass_fail"] + measured["runs_margin"] < plain["runs_pass_fail"] + plain["runs_margin"]
