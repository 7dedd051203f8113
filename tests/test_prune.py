import pytest

from recoverfit.arcs.constraint import Entry
from recoverfit.cell import CAPTURE, HISTORIES, OPERATING_POINT, OTHER_HISTORY, STARTS
from recoverfit.characterise import prune_decision, search_entry, side_leads, worst_of_sides
from tests.conftest import Logged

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


# against ngspice: sg13g2_dfrbp_1 recovery at (0, 0), where the start from the operating point binds both criteria

POWERED, CAPTURED = f"from {OPERATING_POINT}", f"from {CAPTURE}"


def values_of(result):
    return {criterion: result[criterion] for criterion in ("pass_fail", "margin")}


def search_seeded_on(testbed, starts, binding, other):
    """The entry searched with a seed in which `binding` leads `other` by three accuracy bounds."""
    entry = seed((binding, side(60, 90)), (other, side(40, 75)))
    bench = testbed.asynchronous(starts.runner)
    return search_entry(bench, starts.table, starts.index, 0, 0, seed_entry=entry)


@pytest.mark.spice
def test_seed_naming_the_binding_start_prunes_the_other(testbed, recovery_starts):
    full = recovery_starts.worst
    assert full["bound_pass_fail"][-1] == POWERED and full["bound_margin"][-1] == POWERED
    worst, found = search_seeded_on(testbed, recovery_starts, POWERED, CAPTURED)
    assert worst["pruned"] == [CAPTURED] and "fell_back" not in worst
    assert found[CAPTURED]["passed_at"] == values_of(recovery_starts.found[POWERED])
    assert values_of(worst) == values_of(full)


@pytest.mark.spice
def test_seed_naming_the_wrong_start_falls_back_to_its_full_search(testbed, recovery_starts):
    worst, found = search_seeded_on(testbed, recovery_starts, CAPTURED, POWERED)
    assert worst["fell_back"] == [POWERED] and "pruned" not in worst
    assert values_of(found[POWERED]) == values_of(recovery_starts.found[POWERED])
    assert values_of(worst) == values_of(recovery_starts.worst)


@pytest.mark.spice
def test_check_at_the_binding_values_judges_both_criteria_from_its_own_start(testbed, recovery_starts):
    """The start after a capture checked at the values of the start from the operating point, on a bench of its
    own so that every deck it needs is asked of the runner."""
    runner = Logged(recovery_starts.runner)
    bench = testbed.asynchronous(runner)
    index = recovery_starts.index
    entry = Entry("recovery", index["index_1"][0] * 1e-9, index["index_2"][0] * 1e-9, "rise", None, CAPTURE)
    binding, own = recovery_starts.found[POWERED], recovery_starts.found[CAPTURED]

    # a margin judged at the binding pass-fail value would fail here
    assert binding["pass_fail"] < own["bracket_margin"][1]
    assert bench.passes_at(entry, values_of(binding)) == (True, 3)
    assert len(runner.names) == 3 and all(CAPTURED in name for name in runner.names)

    # pass-fail passes there, but the margin value at the failing end of this start's own bracket does not
    failing = {"pass_fail": binding["pass_fail"], "margin": own["bracket_margin"][1]}
    assert bench.passes_at(entry, failing) == (False, 3)


# the other history of a setup or hold entry

HISTORY_TABLE = {"kind": "hold", "pin": "D", "edge": "rise",
                 "histories": ["master opened on the stored level", "master opened on the other level"]}
STORED, OPENED = [f"from {start}" for start in HISTORIES]
FIRST, SECOND = HISTORY_TABLE["histories"]


def test_other_history_run_once_at_the_values_of_the_first():
    bench = Sides({STORED: searched(62, 93)}, {OPENED: True})
    worst, found = search_entry(bench, HISTORY_TABLE, INDEX, 0, 0)
    values = {"pass_fail": 62 * PS, "margin": 93 * PS}
    assert bench.calls == [("search", STORED), ("passes_at", OPENED, values)]
    assert found[SECOND] == {"checked": True, "passed_at": values, "runs_pass_fail": 1, "runs_margin": 2}
    assert (worst["pass_fail"], worst["margin"]) == (62 * PS, 93 * PS)
    assert worst["bound_margin"] == ["Q_N", FIRST] and worst["checked"] == [SECOND]
    assert "check_failed" not in worst and (worst["runs_pass_fail"], worst["runs_margin"]) == (7, 6)


@pytest.mark.parametrize("other, latest, widest", [((70, 99), SECOND, SECOND), ((55, 85), FIRST, FIRST),
                                                   ((70, 85), SECOND, FIRST), ((50, 99), FIRST, SECOND)],
                         ids=["other worse", "first worse", "other latest", "other widest"])
def test_other_history_searched_where_its_check_fails(other, latest, widest):
    bench = Sides({STORED: searched(62, 93), OPENED: searched(*other)}, {OPENED: False})
    worst, found = search_entry(bench, HISTORY_TABLE, INDEX, 0, 0)
    assert [call[:2] for call in bench.calls] == [("search", STORED), ("passes_at", OPENED), ("search", OPENED)]
    assert found[SECOND]["check_failed"] is True and worst["check_failed"] == [SECOND] and "checked" not in worst
    assert worst["pass_fail"] == found[latest]["pass_fail"] and worst["bound_pass_fail"][-1] == latest
    assert worst["margin"] == found[widest]["margin"] and worst["bound_margin"][-1] == widest
    assert worst["runs_pass_fail"] + worst["runs_margin"] == 10 + 10 + 3


class Levels:
    """A bench for the scan enable's tables, with a full search for each selected level of the first history
    and a verdict at the values for the other."""

    def __init__(self, records):
        self.records = records
        self.checks = []

    def search(self, entry, prediction=None):
        return dict(self.records[entry.side])

    def passes_at(self, entry, values):
        self.checks.append((entry.side, entry.start, values))
        return True, 3


@pytest.mark.parametrize("order", [1, -1])
def test_other_history_checked_at_the_largest_values_over_the_levels(order):
    table = {"kind": "hold", "pin": "SCE", "edge": "rise", "sides": [0, 1],
             "histories": ["stored through D", "stored through SCD"]}
    # one level binds pass-fail, the other the margin
    records = dict(zip([0, 1][::order], [searched(62, 80), searched(50, 93)]))
    bench = Levels(records)
    worst, _ = search_entry(bench, table, INDEX, 0, 0)
    values = {"pass_fail": 62 * PS, "margin": 93 * PS}
    assert bench.checks == [(0, OTHER_HISTORY, values), (1, OTHER_HISTORY, values)]
    assert worst["checked"] == ["selecting 0, stored through SCD", "selecting 1, stored through SCD"]


def test_checked_history_left_out_of_the_seed_leads():
    checked = {"checked": True, "passed_at": side(60, 90), "runs_pass_fail": 1, "runs_margin": 2}
    assert side_leads(seed((FIRST, side(60, 90)), (SECOND, checked)), FLOOR) is None
    entry = seed(("selecting 0, " + FIRST, side(60, 90)), ("selecting 1, " + FIRST, side(40, 75)),
                 ("selecting 0, " + SECOND, checked))
    assert prune_decision(entry, FLOOR) == ("selecting 0, " + FIRST, {"selecting 1, " + FIRST: near(3.0)})
