import shutil
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from recoverfit.arcs.bench import Bench
from recoverfit.arcs.constraint import ConstraintBench, Entry
from recoverfit.arcs.pulse import Pulse, PulseBench
from recoverfit.cell import OPERATING_POINT, Cell
from recoverfit.kit import kit_stage
from recoverfit.plan import capacitance_states, constraint_tables, pulse_tables, side_name
from recoverfit.spice import Runner
from tests.conftest import CONFIGS, kit_entry, levels
from recoverfit.arcs.constraint import Prediction
from recoverfit.search import floor_for

PS = 1e-12
VDD = 1.2
LATCHES = ["sg13g2_dlhrq_1", "sg13g2_dllrq_1"]
CRITERIA = {"pushout_pct": 10, "glitch_pct": 10}
TAU = 72e-12


@pytest.fixture(scope="module")
def latches(testbed, tmp_path_factory):
    configs = tomllib.loads((CONFIGS / "cells.toml").read_text())
    build = tmp_path_factory.mktemp("latches")
    kitdata = kit_stage(testbed.kit, configs, LATCHES, build)
    cells = {name: Cell.from_config(name, configs[name]) for name in LATCHES}
    index = kitdata["header"]["constraint_template"]

    def bench(cell, runner=None, pin="RESET_B", forced=0, kind=ConstraintBench):
        made = Bench(testbed.kit, kitdata["header"], cell, kitdata["cells"][cell]["ports"], testbed.corner,
                     testbed.options, tau=TAU)
        if kind is PulseBench:
            return PulseBench(made, runner, cells[cell], CRITERIA)
        return ConstraintBench(made, runner, cells[cell], CRITERIA, pin, forced)

    def runner(base):
        shutil.copytree(build / "netlist", base / "netlist")
        return Runner(testbed.kit, base / "runs" / "w00")

    def entry(kind, row, column, edge="rise"):
        return Entry(kind, index["index_1"][row] * 1e-9, index["index_2"][column] * 1e-9, edge)

    return cells, bench, runner, entry


# edges and timing types

@pytest.mark.parametrize("cell, edge, word", [("sg13g2_dlhrq_1", "fall", "falling"), ("sg13g2_dllrq_1", "rise", "rising")])
def test_closing_edge(latches, cell, edge, word):
    cells = latches[0]
    assert cells[cell].related_edge == edge and cells[cell].timing_word == word


def test_flip_flop_edge(testbed):
    assert testbed.cell.related_edge == "rise" and testbed.cell.timing_word == "rising"


@pytest.mark.parametrize("cell, gate", [("sg13g2_dlhrq_1", [0.0, VDD, 0.0, VDD, 0.0]),
                                        ("sg13g2_dllrq_1", [VDD, 0.0, VDD, 0.0, VDD])])
def test_recovery_plan_of_a_latch(latches, cell, gate):
    cells, bench, _, entry = latches
    plan = bench(cell).plan(entry("recovery", 0, 0), 40 * PS)
    waveforms = {waveform.name: waveform for waveform in plan.waveforms}
    # a store pulse, the gate opened before the test edges, and the closing edge last
    assert levels(waveforms[cells[cell].clock]) == gate
    assert levels(waveforms["D"]) == [VDD] and levels(waveforms["RESET_B"]) == [VDD, 0.0, VDD]
    assert (plan.start_state, plan.passed_state) == (0, 1)
    assert plan.reference == plan.constrained and plan.related - plan.constrained == pytest.approx(40 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("kind, edge, data, passed", [("setup", "rise", [0.0, VDD], 1), ("hold", "rise", [0.0, VDD], 0),
                                                      ("setup", "fall", [VDD, 0.0], 0), ("hold", "fall", [VDD, 0.0], 1)])
def test_data_plan_of_a_latch(latches, kind, edge, data, passed):
    _, bench, _, entry = latches
    constraint = bench("sg13g2_dlhrq_1", pin="D", forced=None)
    plan = constraint.plan(entry(kind, 1, 1, edge), 30 * PS)
    waveforms = {waveform.name: waveform for waveform in plan.waveforms}
    # the open latch already shows the old level, so hold needs no store of the new one
    assert levels(waveforms["D"]) == data
    assert (plan.start_state, plan.passed_state) == (1 - passed if kind == "setup" else passed, passed)
    assert constraint.criterion(entry(kind, 1, 1, edge)) == ("glitch" if kind == "hold" else "pushout")


def test_tables_of_a_latch(latches):
    cells = latches[0]
    found = [(table["kind"], table["pin"], table["edge"]) for table in constraint_tables(cells["sg13g2_dllrq_1"])]
    assert found == [("recovery", "RESET_B", "rise"), ("removal", "RESET_B", "rise"),
                     ("setup", "D", "rise"), ("setup", "D", "fall"), ("hold", "D", "rise"), ("hold", "D", "fall")]


@pytest.mark.parametrize("cell, sense, closed", [("sg13g2_dlhrq_1", "high", "GATE low"),
                                                 ("sg13g2_dllrq_1", "low", "GATE_N high")])
def test_pulses_of_a_latch(latches, cell, sense, closed):
    cells = latches[0]
    gate = cells[cell].clock
    tables = {(table["pin"], table["sense"]): [side_name(side) for side in table["sides"]]
              for table in pulse_tables(cells[cell])}
    assert tables == {(gate, sense): ["stored 0", "stored 1"], ("RESET_B", "low"): [closed]}


def test_gate_pulse_from_closed(latches):
    _, bench, _, _ = latches
    pulses = bench("sg13g2_dllrq_1", kind=PulseBench)
    pulse = Pulse("GATE_N", "low", 0.0186e-9, 1)
    run = pulses.build(pulse, pulses.least(pulse) + 50 * PS)
    line, = [line for line in run.deck.splitlines() if line.startswith("vgate_n ")]
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    # closed, a store pulse, closed, then the open pulse under test, and closed again
    assert levels_of(numbers[1::2]) == [VDD, 0.0, VDD, 0.0, VDD]


def levels_of(values):
    return [value for k, value in enumerate(values) if k == 0 or values[k - 1] != value]


@pytest.mark.parametrize("cell, gate_level", [("sg13g2_dlhrq_1", 0), ("sg13g2_dllrq_1", 1)])
def test_capacitance_states_keep_the_gate_closed(latches, cell, gate_level):
    cells = latches[0]
    states = capacitance_states(cells[cell])
    gate = cells[cell].clock
    assert states["D"] == {gate: gate_level}
    assert states["RESET_B"] == {gate: gate_level, "D": 0}
    assert states[gate] == {"D": 0}


# the pushout of a latch is taken from the release

class Released:
    """Q rises 72 ps after the release, which comes 200 ps before the gate closes."""

    def __init__(self, plan, delay):
        self.plan = plan
        self.delay = delay

    def run(self, run):
        return {"final": {"q": VDD}, "marks": {"start": {"q": 0.0}},
                "crossings": {"q": {"rise50": [self.plan.constrained + self.delay]}},
                "windows": {"after": {"q": [0.0, VDD]}}}


@pytest.mark.parametrize("delay, passed", [(79 * PS, True), (80 * PS, False)])
def test_latch_pushout_from_release(latches, delay, passed):
    _, bench, _, entry = latches
    constraint = bench("sg13g2_dlhrq_1")
    recovery = entry("recovery", 0, 0)
    constraint.runner = Released(constraint.plan(recovery, 200 * PS), delay)
    outcome = constraint.outcome(recovery, 200 * PS, "margin", {"Q": 72.5 * PS})
    # from the closing edge the output would lead it by about 120 ps and always pass
    assert outcome.detail["delay"]["Q"] == pytest.approx(delay, rel=1e-9, abs=0)
    assert outcome.passed is passed


# against the kit and ngspice

# listed misses: the kit's entry lies within a few ps of zero and ours on the other side of it
SIGN_MISSES = {
    ("sg13g2_dlhrq_1", "hold", "rise"): "the kit gives +4.6 ps at entry (0, 3) and the search -10.6 ps "
                                        "(pass-fail) and -7.2 ps (glitch)",
}


@pytest.mark.spice
@pytest.mark.parametrize("cell", LATCHES)
@pytest.mark.parametrize("kind, pin, edge", [("recovery", "RESET_B", "rise"), ("removal", "RESET_B", "rise"),
                                             ("setup", "D", "rise"), ("setup", "D", "fall"),
                                             ("hold", "D", "rise"), ("hold", "D", "fall")])
def test_latch_signs(latches, tmp_path, request, cell, kind, pin, edge):
    """Both criteria at entries (0, 0) and (0, 3) carry the signs of the kit's tables."""
    if (cell, kind, edge) in SIGN_MISSES:
        request.applymarker(pytest.mark.xfail(reason=f"listed miss: {SIGN_MISSES[(cell, kind, edge)]}"))
    _, bench, runner, entry = latches
    constraint = bench(cell, runner(tmp_path), pin, 0 if pin == "RESET_B" else None)
    first = constraint.search(entry(kind, 0, 0, edge))
    warm = Prediction.around(first["pass_fail"], floor_for(kind), constraint.tau)
    last = constraint.search(entry(kind, 0, 3, edge), warm)
    for column, result in ((0, first), (3, last)):
        shipped = kit_entry(constraint.bench.kit, pin, f"{kind}_{constraint.cell.timing_word}",
                            f"{edge}_constraint", 0, column, cell)
        measured = (result["pass_fail"], result["margin"])
        assert [np.sign(value) for value in measured] == [np.sign(shipped)] * 2, (column, shipped, measured)


@pytest.mark.spice
def test_latch_recovery_inside_and_outside(latches, tmp_path):
    _, bench, runner, entry = latches
    constraint = bench("sg13g2_dllrq_1", runner(tmp_path))
    recovery = entry("recovery", 1, 0)
    result = constraint.search(recovery)
    relaxed = result["relaxed_delay"]
    assert constraint.outcome(recovery, result["margin"] + 1 * PS, "margin", relaxed).passed
    assert not constraint.outcome(recovery, result["margin"] - 2 * PS, "margin", relaxed).passed

    # the release-to-Q delays of the two runs, read from the recorded crossings
    def release_to_q(value):
        _, plan, record = constraint.record(recovery, value)
        release = [t for t in record["crossings"]["reset_b"]["rise50"] if t > plan.constrained - 1e-9][0]
        return [t for t in record["crossings"]["q"]["rise50"] if t > release][0] - release

    limit = relaxed["Q"] * 1.1
    assert release_to_q(result["margin"] + 1 * PS) <= limit < release_to_q(result["margin"] - 2 * PS)


@pytest.mark.spice
def test_latch_recovery_move_for_a_moved_limit(latches, tmp_path):
    # from the operating point the release-to-Q delay approaches its limit slowly at the smallest slews, so the
    # estimate from the last bracket is checked by the search with the limit moved 1%, and that by direct runs
    _, bench, runner, entry = latches
    constraint = bench("sg13g2_dllrq_1", runner(tmp_path))
    recovery = replace(entry("recovery", 0, 0), start=OPERATING_POINT)
    result = constraint.search(recovery)
    conditioning = result["conditioning"]
    assert conditioning["output"] == "Q" and "solved" in conditioning
    assert 0.5 <= conditioning["estimate"] / conditioning["solved"] <= 2
    moved = result["margin"] - conditioning["solved"]
    relaxed = result["relaxed_delay"]
    assert constraint.outcome(recovery, moved + 0.5 * PS, "margin", relaxed, 1.01).passed
    assert not constraint.outcome(recovery, moved - 1 * PS, "margin", relaxed, 1.01).passed
    assert not constraint.outcome(recovery, result["margin"] - 1 * PS, "margin", relaxed).passed
