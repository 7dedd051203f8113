import pytest

from recoverfit.cell import CAPTURE, OPERATING_POINT, STARTS
from recoverfit.characterise import prune_decision, search_entry, side_leads, worst_of_sides

PS = 1e-12
FLOOR = 5 * PS
BINDING = f"from {CAPTURE}"
OTHER = f"from {OPERATING_POINT}"
TABLE = {"kind": "recovery", "pin": "RESET_B", "edge": "rise", "forced": 0, "starts": list(STARTS)}
INDEX = {"index_1": [0.0186, 0.0966], "index_2": [0.0186, 0.0966]}


def side(pass_fail, margin):
    return {"pass_fail": pass_fail * PS, "margin": margin * PS}


def searched(pass_fail, margin, runs=(6, 4)):
    return {**side(pass_fail, margin), "bracket_pass_fail": [pass_fail * PS, (pass_fail - 0.5) * PS],
            "bracket_margin": [margin * PS, (margin - 0.5) * PS], "bound_pass_fail": ["Q"], "bound_margin": ["Q_N"],
            "runs_pass_fail": runs[0], "runs_margin": runs[1]}


def seed(*sides):
    return {"sides": dict(sides)}


# the binding side leads the other by three accuracy bounds on the margin, four on pass-fail
SEED = seed((BINDING, side(60, 90)), (OTHER, side(40, 75)))


def near(value):
    return pytest.approx(value, rel=1e-9, abs=0)


class Sides:
    """A constraint bench with a fixed full search and a verdict at the binding values for each starting state."""

    def __init__(self, records, verdicts=None):
        self.records = records
        self.verdicts = verdicts or {}
        self.calls = []

    def search(self, entry, prediction=None):
        self.calls.append(("search", f"from {entry.start}"))
        return dict(self.records[f"from {entry.start}"])

    def passes_at(self, entry, values):
        self.calls.append(("passes_at", f"from {entry.start}", values))
        return self.verdicts[f"from {entry.start}"], 3


def search_seeded(bench, entry=SEED):
    return search_entry(bench, TABLE, INDEX, 0, 0, seed_entry=entry)


# leads of the binding side

@pytest.mark.parametrize("order", [1, -1], ids=["binding first", "binding last"])
def test_leads_in_both_orders(order):
    entry = seed(*list(SEED["sides"].items())[::order])
    assert side_leads(entry, FLOOR) == (BINDING, {OTHER: near(3.0)})
    assert prune_decision(entry, FLOOR) == (BINDING, {OTHER: near(3.0)})


@pytest.mark.parametrize("gap, pruned", [(5.1, True), (4.9, False)], ids=["just above", "just below"])
def test_lead_near_one_bound(gap, pruned):
    entry = seed((BINDING, side(60, 90)), (OTHER, side(60 - gap, 90 - gap)))
    assert side_leads(entry, FLOOR)[1] == {OTHER: near(gap / 5)}
    assert (prune_decision(entry, FLOOR) is not None) is pruned


@pytest.mark.parametrize("order", [1, -1])
def test_sides_binding_by_criterion_not_pruned(order):
    entry = seed(*[(BINDING, side(60, 75)), (OTHER, side(40, 90))][::order])
    assert side_leads(entry, FLOOR) is None and prune_decision(entry, FLOOR) is None


def test_one_side_not_pruned():
    assert side_leads(seed((BINDING, side(60, 90))), FLOOR) is None
    assert side_leads(side(60, 90), FLOOR) is None


def test_pruned_side_carries_its_lead():
    entry = seed((BINDING, side(60, 90)), (OTHER, {"pruned": True, "lead": 2.5, "passed_at": side(60, 90)}))
    assert side_leads(entry, FLOOR) == (BINDING, {OTHER: 2.5})
    assert prune_decision(entry, FLOOR) == (BINDING, {OTHER: 2.5})


# searches of a pruned entry

def test_binding_side_searched_and_the_other_run_once():
    bench = Sides({BINDING: searched(62, 93), OTHER: searched(45, 80)}, {OTHER: True})
    worst, found = search_seeded(bench)
    values = {"pass_fail": 62 * PS, "margin": 93 * PS}
    assert bench.calls == [("search", BINDING), ("passes_at", OTHER, values)]
    assert found[OTHER] == {"pruned": True, "passed_at": values, "lead": near(3.0), "runs_pass_fail": 1,
                            "runs_margin": 2}
    assert (worst["pass_fail"], worst["margin"]) == (62 * PS, 93 * PS)
    assert worst["bound_pass_fail"] == ["Q", BINDING] and worst["pruned"] == [OTHER] and "fell_back" not in worst
    assert (worst["runs_pass_fail"], worst["runs_margin"]) == (7, 6)


@pytest.mark.parametrize("other, latest, widest", [((70, 85), OTHER, BINDING), ((50, 99), BINDING, OTHER)],
                         ids=["fallen side latest", "fallen side widest"])
def test_failed_run_at_the_binding_values_falls_back(other, latest, widest):
    bench = Sides({BINDING: searched(62, 93), OTHER: searched(*other)}, {OTHER: False})
    worst, found = search_seeded(bench)
    assert [call[:2] for call in bench.calls] == [("search", BINDING), ("passes_at", OTHER), ("search", OTHER)]
    assert found[OTHER]["fell_back"] is True and worst["fell_back"] == [OTHER] and "pruned" not in worst
    assert worst["pass_fail"] == found[latest]["pass_fail"] and worst["bound_pass_fail"][-1] == latest
    assert worst["margin"] == found[widest]["margin"] and worst["bound_margin"][-1] == widest


def test_fallen_back_side_counts_its_runs_at_the_binding_values():
    bench = Sides({BINDING: searched(62, 93), OTHER: searched(70, 85)}, {OTHER: False})
    worst, _ = search_seeded(bench)
    assert worst["runs_pass_fail"] + worst["runs_margin"] == 10 + 10 + 3


@pytest.mark.parametrize("entry", [seed((BINDING, side(60, 90)), (OTHER, side(57, 87))),
                                   seed((BINDING, side(60, 90)), ("selecting 1", side(40, 75)))],
                         ids=["lead below one", "other side states"])
def test_seed_that_does_not_prune(entry):
    bench = Sides({BINDING: searched(62, 93), OTHER: searched(45, 80)})
    worst, _ = search_seeded(bench, entry)
    assert bench.calls == [("search", OTHER), ("search", BINDING)]
    assert "pruned" not in worst and worst["pass_fail"] == 62 * PS


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_sides_ignores_pruned_sides(order):
    pruned = {"pruned": True, "passed_at": side(62, 93), "lead": 3.0, "runs_pass_fail": 1, "runs_margin": 2}
    worst = worst_of_sides(dict([(BINDING, searched(62, 93)), (OTHER, pruned)][::order]))
    assert (worst["pass_fail"], worst["margin"]) == (62 * PS, 93 * PS)
    assert worst["bound_margin"] == ["Q_N", BINDING] and worst["pruned"] == [OTHER]
    assert (worst["runs_pass_fail"], worst["runs_margin"]) == (7, 6)
