import shutil
import tomllib
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from recoverfit.arcs.bench import Bench
import recoverfit.characterise
from recoverfit.arcs.constraint import COST, ConstraintBench, Entry, NonSeqBench
from recoverfit.cell import CAPTURE, STARTS, Cell
from recoverfit.characterise import (constraint_bench, mode_difference, slowest_tables, task_constraints,
                                     worst_of_sides)
from recoverfit.errors import StimulusError
from recoverfit.kit import kit_stage
from recoverfit.plan import constraint_tables, pulse_tables, side_name
from recoverfit.spice import Runner
from tests.conftest import CONFIGS

PS = 1e-12
VDD = 1.2
CELL = "sg13g2_sdfbbp_1"
CRITERIA = {"pushout_pct": 10, "glitch_pct": 10}
TAU = 281.7e-12


@pytest.fixture(scope="module")
def scan(testbed, tmp_path_factory):
    cells = tomllib.loads((CONFIGS / "cells.toml").read_text())
    build = tmp_path_factory.mktemp("scan")
    kitdata = kit_stage(testbed.kit, cells, [CELL], build)
    cell = Cell.from_config(CELL, cells[CELL])
    index = kitdata["header"]["constraint_template"]

    def bench():
        return Bench(testbed.kit, kitdata["header"], CELL, kitdata["cells"][CELL]["ports"], testbed.corner,
                     testbed.options, tau=TAU)

    def constraint(table, runner=None):
        return constraint_bench(bench(), runner, cell, CRITERIA, table)

    def runner(base):
        shutil.copytree(build / "netlist", base / "netlist")
        return Runner(testbed.kit, base / "runs" / "w00")

    def entry(kind, row, column, edge="rise", side=None):
        return Entry(kind, index["index_1"][row] * 1e-9, index["index_2"][column] * 1e-9, edge, side)

    return cell, constraint, runner, entry


def pwl(run):
    """Each source's PWL points from a deck, by pin."""
    sources = {}
    for line in run.deck.splitlines():
        if line.startswith("v") and "pwl(" in line:
            numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
            sources[line.split()[1].upper()] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return sources


def level(sources, pin, time):
    times, values = sources[pin]
    return float(np.interp(time, times, values, right=values[-1]))


class Behaviour:
    """A flip-flop read off the stimulus alone: at the clock's 50% crossing it stores the data pin that SCE
    selects, unless RESET_B or SET_B is low."""

    def __init__(self, constraint, entry):
        self.constraint = constraint
        self.entry = entry

    def run(self, run):
        sources = pwl(run)
        value = float(run.name.split(" at ")[1].rstrip("ps")) * PS
        plan = self.constraint.plan(self.entry, value)
        clock = plan.related
        state = 0
        if level(sources, "RESET_B", clock) > VDD / 2 and level(sources, "SET_B", clock) > VDD / 2:
            selected = "SCD" if level(sources, "SCE", clock) > VDD / 2 else "D"
            state = int(level(sources, selected, clock) > VDD / 2)
        start = plan.start_state
        return {"final": {"q": state * VDD, "q_n": (1 - state) * VDD},
                "marks": {"start": {"q": start * VDD, "q_n": (1 - start) * VDD}},
                "crossings": {"q": {"rise50": [clock + 300 * PS]}, "q_n": {"fall50": [clock + 300 * PS]}},
                "windows": {"after": {"q": [0.0, VDD], "q_n": [0.0, VDD]}}}


# modes

def test_two_modes(scan):
    modes = scan[0].scan_modes
    assert [(mode["when"], mode["sdf_cond"], mode["levels"], mode["data"], mode["other"]) for mode in modes] == [
        ("!SCE", "SCE == 1'b0", {"SCE": 0}, "D", "SCD"), ("SCE", "SCE == 1'b1", {"SCE": 1}, "SCD", "D")]


def test_one_mode_without_scan(testbed):
    assert testbed.cell.scan_modes == [None]


@pytest.mark.parametrize("when, active, other", [("!SCE", "D", "SCD"), ("SCE", "SCD", "D")])
@pytest.mark.parametrize("pin, forced", [("RESET_B", 0), ("SET_B", 1)])
def test_recovery_drives_the_pin_of_its_mode(scan, when, active, other, pin, forced):
    cell, constraint, _, entry = scan
    table, = [table for table in constraint_tables(cell)
              if table["kind"] == "recovery" and table["pin"] == pin and table["when"] == when]
    bench = constraint(table)
    sources = pwl(bench.build(entry("recovery", 0, 0), 100 * PS)[0])
    # the data of the active mode opposite to the forced level, the other data pin at it
    assert level(sources, active, 0) == (1 - forced) * VDD and level(sources, other, 0) == forced * VDD
    assert level(sources, "SCE", 0) == (when == "SCE") * VDD
    inactive = "SET_B" if pin == "RESET_B" else "RESET_B"
    assert sources[inactive][1].tolist() == [VDD]


@pytest.mark.parametrize("when", ["!SCE", "SCE"])
@pytest.mark.parametrize("kind, pin, edge", [("recovery", "RESET_B", "rise"), ("recovery", "SET_B", "rise"),
                                             ("setup", None, "rise"), ("setup", None, "fall"),
                                             ("hold", None, "rise"), ("hold", None, "fall")])
def test_wrong_data_pin_changes_the_outcome(scan, when, kind, pin, edge):
    """A behavioural flip-flop on the stimulus passes a large value, and fails once the two data pins are
    exchanged in the deck, so the bench must drive the pin of its mode."""
    cell, constraint, _, entry = scan
    table, = [table for table in constraint_tables(cell)
              if table["kind"] == kind and table.get("when") == when and table["edge"] == edge
              and (pin is None or table["pin"] == pin)]
    bench = constraint(table)
    recovery = entry(kind, 0, 0, edge)
    bench.runner = Behaviour(bench, recovery)
    assert bench.outcome(recovery, 2000 * PS, "pass_fail").passed

    build = bench.build

    def exchanged(*arguments):
        run, plan = build(*arguments)
        text = run.deck.replace("vd d 0", "vx x 0").replace("vscd scd 0", "vd d 0").replace("vx x 0", "vscd scd 0")
        return type(run)(run.name, text, run.probes, run.tstop), plan

    bench.build = exchanged
    bench.records.clear()
    assert not bench.outcome(recovery, 2000 * PS, "pass_fail").passed


@pytest.mark.parametrize("when, pin, other", [("!SCE", "D", "SCD"), ("SCE", "SCD", "D")])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge, new", [("rise", 1), ("fall", 0)])
def test_data_drives_its_pin_and_holds_the_other_opposite(scan, when, pin, other, kind, edge, new):
    cell, constraint, _, entry = scan
    table, = [table for table in constraint_tables(cell)
              if table["kind"] == kind and table["pin"] == pin and table["edge"] == edge]
    assert table["when"] == when
    bench = constraint(table)
    plan = bench.plan(entry(kind, 0, 0, edge), 100 * PS)
    sources = pwl(bench.build(entry(kind, 0, 0, edge), 100 * PS)[0])
    # the other pin stands opposite to what a pass stores, so that taking it would fail
    assert sources[pin][1][-1] == new * VDD and sources[other][1].tolist() == [(1 - plan.passed_state) * VDD]
    assert sources["SCE"][1].tolist() == [(when == "SCE") * VDD]


@pytest.mark.parametrize("edge, side, taken, selected", [("rise", 1, "D", "SCD"), ("rise", 0, "D", "SCD"),
                                                         ("fall", 1, "SCD", "D"), ("fall", 0, "SCD", "D")])
def test_scan_enable_setup_selects_the_other_pin(scan, edge, side, taken, selected):
    cell, constraint, _, entry = scan
    table, = [table for table in constraint_tables(cell)
              if table["kind"] == "setup" and table["pin"] == "SCE" and table["edge"] == edge]
    assert table["sides"] == [0, 1] and "when" not in table
    bench = constraint(table)
    plan = bench.plan(entry("setup", 0, 0, edge, side), 100 * PS)
    sources = pwl(bench.build(entry("setup", 0, 0, edge, side), 100 * PS)[0])
    # before the edge the taken pin holds the old level, the selected one the level being set up
    assert sources[taken][1].tolist() == [(1 - side) * VDD] and sources[selected][1].tolist() == [side * VDD]
    assert (plan.start_state, plan.passed_state) == (1 - side, side)


def test_when_strings_follow_the_mode_of_their_deck(scan):
    cell, constraint, _, entry = scan
    for table in constraint_tables(cell):
        if "when" not in table or table["kind"].startswith("non_seq"):
            continue
        bench = constraint(table)
        sources = pwl(bench.build(entry(table["kind"], 0, 0, table["edge"]), 50 * PS)[0])
        assert (level(sources, "SCE", 0) == VDD) is (table["when"] == "SCE"), table


def test_tables_of_the_scan_flip_flop(scan):
    names = [(table["kind"], table["pin"], table["edge"], table.get("when")) for table in constraint_tables(scan[0])]
    assert len(names) == 22 and len(set(names)) == 22
    assert names[-2:] == [("non_seq_setup", "SET_B", "rise", None), ("non_seq_hold", "SET_B", "rise", None)]


def test_pulses_of_the_scan_flip_flop(scan):
    tables = {(table["pin"], table["sense"]): [side_name(side) for side in table["sides"]]
              for table in pulse_tables(scan[0])}
    assert tables[("SET_B", "low")] == ["CLK low", "CLK high"]
    assert [side["state"] for table in pulse_tables(scan[0]) if table["pin"] == "SET_B" for side in table["sides"]] == [0, 0]


# worst over sides and modes

@pytest.mark.parametrize("first, second, widest, latest", [((40, 30), (55, 20), 1, 0), ((55, 20), (40, 30), 0, 1)])
def test_worst_of_sides_in_both_orders(first, second, widest, latest):
    """The side with the larger margin has the smaller pass-fail, so each criterion picks its own side."""
    def result(number, margin, pass_fail):
        return {"pass_fail": pass_fail * PS, "margin": margin * PS,
                "bracket_pass_fail": [pass_fail * PS, (pass_fail - 1) * PS],
                "bracket_margin": [margin * PS, (margin - 1) * PS],
                "bound_pass_fail": [f"Q {number}"], "bound_margin": [f"Q_N {number}"],
                "runs_pass_fail": 10 + number, "runs_margin": 8 + number}
    worst = worst_of_sides({"selecting 0": result(0, *first), "selecting 1": result(1, *second)})
    assert worst["margin"] == 55 * PS and worst["bracket_margin"] == [55 * PS, 54 * PS]
    assert worst["bound_margin"] == [f"Q_N {widest}", f"selecting {widest}"]
    assert worst["pass_fail"] == 30 * PS and worst["bracket_pass_fail"] == [30 * PS, 29 * PS]
    assert worst["bound_pass_fail"] == [f"Q {latest}", f"selecting {latest}"]
    assert worst["runs_pass_fail"] == 21 and worst["runs_margin"] == 17
    assert list(worst["sides"]) == ["selecting 0", "selecting 1"]


class Searches:
    """A constraint bench that hands back a fixed record for each column and side state, and keeps every call."""

    def __init__(self, records):
        self.records = records
        self.calls = []

    def search(self, entry, prediction=None):
        self.calls.append((entry, prediction))
        return dict(self.records[(entry.related_slew, entry.side, entry.start)])

    def passes_at(self, entry, values):
        return True, 3


@pytest.mark.parametrize("kind, pin, names, checked", [
    ("setup", "SCE", ["selecting 0, stored through D", "selecting 1, stored through D"],
     ["selecting 0, stored through SCD", "selecting 1, stored through SCD"]),
    ("recovery", "RESET_B", ["from operating point", "from capture"], [])])
def test_table_takes_the_worse_side_state(scan, monkeypatch, kind, pin, names, checked):
    cell = scan[0]
    table = [table for table in constraint_tables(cell) if table["kind"] == kind and table["pin"] == pin][0]
    variants = [(side, CAPTURE) for side in table["sides"]] if "sides" in table else [(None, start) for start in STARTS]
    assert variants in ([(0, CAPTURE), (1, CAPTURE)], [(None, "operating point"), (None, "capture")])
    index = {"index_1": [0.0186, 0.0966], "index_2": [0.0186, 0.51636]}

    def record(pass_fail, margin, number):
        return {"pass_fail": pass_fail * PS, "margin": margin * PS, "bracket_pass_fail": [pass_fail * PS, 0.0],
                "bracket_margin": [margin * PS, 0.0], "bound_pass_fail": [f"Q {number}"],
                "bound_margin": [f"Q_N {number}"], "runs_pass_fail": 6, "runs_margin": 4}

    # the second side state is worse in the first column, the first in the second
    values = {0: [(30, 40), (50, 60)], 1: [(70, 80), (20, 25)]}
    records = {(index["index_2"][column] * 1e-9, *variant): record(*values[column][number], number)
               for column in (0, 1) for number, variant in enumerate(variants)}
    searches = Searches(records)
    monkeypatch.setattr(recoverfit.characterise, "constraint_bench", lambda *arguments: searches)
    context = SimpleNamespace(bench=lambda kit: None, cell=cell, criteria=CRITERIA,
                              header={"constraint_template": index}, cost=tuple(COST.items()), tau=TAU)
    first, second = task_constraints(None, None, context, table, [(0, 0), (0, 1)])

    assert (first["row"], first["column"], second["row"], second["column"]) == (0, 0, 0, 1)
    assert (first["pass_fail"], first["margin"]) == (50 * PS, 60 * PS)
    assert first["bound_pass_fail"] == ["Q 1", names[1]] and first["bound_margin"] == ["Q_N 1", names[1]]
    assert (second["pass_fail"], second["margin"]) == (70 * PS, 80 * PS)
    assert second["bound_pass_fail"] == ["Q 0", names[0]] and second["bound_margin"] == ["Q_N 0", names[0]]
    # the other history of the scan enable's table passed its one run at the larger values of the first
    assert list(first["sides"]) == names + checked
    assert first["runs_pass_fail"] == 12 + len(checked) and first.get("checked", []) == checked

    # the first side state starts cold, then from its own pass-fail at the entry before; the second from the first
    # at the same entry, plus their difference at the entry before once there is one
    slews = [slew * 1e-9 for slew in index["index_2"]]
    assert [(entry.kind, entry.related_slew, (entry.side, entry.start), prediction and prediction.centre)
            for entry, prediction in searches.calls] == [
        (kind, slews[0], variants[0], None), (kind, slews[0], variants[1], 30 * PS),
        (kind, slews[1], variants[0], 30 * PS), (kind, slews[1], variants[1], pytest.approx(90 * PS, abs=1e-3 * PS))]


def tables_of(delay):
    return {"Q": {"rising_edge": {"rise": {"delay": [[delay * PS, 100 * PS]], "transition": [[20 * PS, 21 * PS]]}}}}


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_over_modes_in_both_orders(order):
    combined = slowest_tables([tables_of(300), tables_of(290)][::order])
    assert combined["Q"]["rising_edge"]["rise"]["delay"] == [[300 * PS, 100 * PS]]


@pytest.mark.parametrize("other, split", [(315.7, False), (315.9, True)])
def test_modes_split_just_past_the_bound(other, split):
    # the modes split where 300 ps and the other differ by more than 5% of the other, above 315.79 ps
    found = mode_difference([tables_of(300), tables_of(other)])
    assert (found["ratio"] > 1) is split
    assert found["difference"] == pytest.approx((other - 300) * PS, rel=1e-9, abs=0)


# both asserted and the release of both

@pytest.mark.parametrize("var1, var2, state", [("H", "L", 1), ("L", "H", 0)])
def test_both_asserted_state(scan, var1, var2, state):
    cell = replace(scan[0], storage={"clear_preset_var1": var1, "clear_preset_var2": var2})
    assert cell.both_asserted() == state


@pytest.mark.parametrize("var1, var2", [("H", "H"), ("L", "L"), (None, None), ("X", "L")])
def test_both_asserted_not_one_state(scan, var1, var2):
    cell = replace(scan[0], storage={"clear_preset_var1": var1, "clear_preset_var2": var2})
    with pytest.raises(StimulusError, match="not one stored state"):
        cell.both_asserted()


@pytest.mark.parametrize("kind, value, first", [("non_seq_setup", 60 * PS, "SET_B"), ("non_seq_hold", 60 * PS, "RESET_B"),
                                                ("non_seq_setup", -60 * PS, "RESET_B")])
def test_release_order(scan, kind, value, first):
    cell, constraint, _, entry = scan
    table, = [table for table in constraint_tables(cell) if table["kind"] == kind]
    bench = constraint(table)
    assert isinstance(bench, NonSeqBench)
    plan = bench.plan(entry(kind, 0, 0), value)
    assert abs(plan.related - plan.constrained) == pytest.approx(60 * PS, rel=1e-9, abs=0)
    assert (plan.constrained < plan.related) is (first == "SET_B")
    assert plan.start_state == 1 and plan.passed_state == (0 if kind == "non_seq_setup" else 1)


@pytest.mark.spice
def test_both_asserted_against_the_ff_group(scan, tmp_path):
    """One run with SET_B and RESET_B asserted together: Q and Q_N stand as clear_preset_var1 and var2 say."""
    cell, constraint, runner, entry = scan
    table, = [table for table in constraint_tables(cell) if table["kind"] == "non_seq_hold"]
    bench = constraint(table, runner(tmp_path))
    _, _, record = bench.record(entry("non_seq_hold", 0, 0), 2000 * PS)
    levels = {"H": VDD, "L": 0.0}
    assert record["marks"]["start"]["q"] == pytest.approx(levels[cell.storage["clear_preset_var1"]], abs=0.05)
    assert record["marks"]["start"]["q_n"] == pytest.approx(levels[cell.storage["clear_preset_var2"]], abs=0.05)


@pytest.mark.spice
@pytest.mark.parametrize("kind", ["non_seq_setup", "non_seq_hold"])
def test_non_seq_inside_and_outside(scan, tmp_path, kind):
    cell, constraint, runner, entry = scan
    table, = [table for table in constraint_tables(cell) if table["kind"] == kind]
    bench = constraint(table, runner(tmp_path))
    release = entry(kind, 0, 0)
    result = bench.search(release)
    assert result["margin"] == result["pass_fail"]
    inside = bench.outcome(release, result["pass_fail"] + 1 * PS, "pass_fail")
    outside = bench.outcome(release, result["pass_fail"] - 2 * PS, "pass_fail")
    assert inside.passed and not outside.passed
    # the pin released last decides: clear for setup (Q at 0), preset for hold (Q at 1)
    _, _, record = bench.record(release, inside.value)
    assert (record["final"]["q"] > VDD / 2) is (kind == "non_seq_hold")


@pytest.mark.spice
def test_non_seq_check_at_given_values(scan, tmp_path):
    """The release of both pins checked at one value, as a pruned side state is: the cold margin passes, its
    negative fails, and only the pass-fail value is judged."""
    cell, constraint, runner, entry = scan
    table, = [table for table in constraint_tables(cell) if table["kind"] == "non_seq_setup"]
    bench = constraint(table, runner(tmp_path))
    release = entry("non_seq_setup", 0, 0)
    inside = bench.cold_margin(release)
    assert bench.passes_at(release, {"pass_fail": inside, "margin": inside}) == (True, 1)
    assert bench.passes_at(release, {"pass_fail": -inside, "margin": -inside}) == (False, 1)
    assert bench.passes_at(release, {"pass_fail": -inside, "margin": inside}) == (False, 1)
