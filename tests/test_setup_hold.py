import shutil
import tomllib

import numpy as np
import pytest

from recoverfit.arcs.bench import Bench
from recoverfit.arcs.constraint import Entry
from recoverfit.cell import Cell
from recoverfit.characterise import constraint_bench, constraint_tables
from recoverfit.kit import kit_stage
from recoverfit.spice import Runner
from tests.conftest import CONFIGS, kit_entry, levels
from recoverfit.arcs.constraint import Prediction
from recoverfit.search import floor_for

PS = 1e-12
VDD = 1.2
QUICK = "sg13g2_dfrbpq_1"
# clock-to-Q of sg13g2_dfrbpq_1 at tt, 1.2 V
QUICK_TAU = 146.6e-12


# the data stimulus of each table

@pytest.mark.parametrize("kind, edge, data, start, passed", [
    ("setup", "rise", [0.0, VDD], 0, 1),
    ("setup", "fall", [VDD, 0.0], 1, 0),
    # hold stores the new level first, so that taking the old one at the clock edge switches the outputs
    ("hold", "rise", [VDD, 0.0, VDD], 1, 0),
    ("hold", "fall", [0.0, VDD, 0.0], 0, 1),
])
def test_data_plan(testbed, kind, edge, data, start, passed):
    bench = testbed.data(None)
    plan = bench.plan(testbed.entry(kind, 1, 2, edge), 50 * PS)
    waveforms = {waveform.name: waveform for waveform in plan.waveforms}
    assert levels(waveforms["D"]) == data
    assert levels(waveforms["RESET_B"]) == [VDD]
    assert (plan.start_state, plan.passed_state) == (start, passed)
    assert plan.reference == plan.related


@pytest.mark.parametrize("kind, value, later", [("setup", 80 * PS, "CLK"), ("setup", -80 * PS, "D"),
                                                ("hold", 80 * PS, "D"), ("hold", -80 * PS, "CLK")])
def test_data_edge_sign(testbed, kind, value, later):
    bench = testbed.data(None)
    plan = bench.plan(testbed.entry(kind, 0, 0, "rise"), value)
    assert abs(plan.related - plan.constrained) == pytest.approx(80 * PS, rel=1e-9, abs=0)
    assert (plan.related > plan.constrained) is (later == "CLK")


def test_tables_of_a_flip_flop(testbed):
    found = [(table["kind"], table["pin"], table["edge"]) for table in constraint_tables(testbed.cell)]
    assert found == [("recovery", "RESET_B", "rise"), ("removal", "RESET_B", "rise"),
                     ("setup", "D", "rise"), ("setup", "D", "fall"), ("hold", "D", "rise"), ("hold", "D", "fall")]


# the hold pushout is taken from the clock edge

class Shaped:
    def __init__(self, bench, entry, value, delay):
        self.plan = bench.plan(entry, value)
        self.delay = delay

    def run(self, run):
        clock = self.plan.related
        # Q falls to the old 0 and Q_N rises, each `delay` after the clock edge
        return {"final": {"q": 0.0, "q_n": VDD}, "marks": {"start": {"q": VDD, "q_n": 0.0}},
                "crossings": {"q": {"fall50": [clock + self.delay["Q"]]}, "q_n": {"rise50": [clock + self.delay["Q_N"]]}},
                "windows": {"after": {"q": [0.0, VDD], "q_n": [0.0, VDD]}}}


@pytest.mark.parametrize("q, q_n, failed", [(1.09, 1.0, []), (1.11, 1.0, ["Q"]), (1.0, 1.11, ["Q_N"])])
def test_hold_pushout_on_every_output(testbed, q, q_n, failed):
    bench = testbed.data(None)
    entry = testbed.entry("hold", 0, 0, "rise")
    relaxed = {"Q": 150 * PS, "Q_N": 120 * PS}
    bench.runner = Shaped(bench, entry, -40 * PS, {"Q": 150 * PS * q, "Q_N": 120 * PS * q_n})
    outcome = bench.outcome(entry, -40 * PS, "margin", relaxed)
    assert outcome.detail["failed"] == failed


# against the kit and ngspice

@pytest.mark.spice
@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")])
def test_setup_hold_signs(testbed, folder, kind, edge):
    """Both criteria at entries (0, 0) and (0, 3) carry the signs of the kit's tables."""
    bench = testbed.data(Runner(testbed.kit, folder))
    first = bench.search(testbed.entry(kind, 0, 0, edge))
    warm = Prediction.around(first["pass_fail"], floor_for(kind), bench.tau)
    last = bench.search(testbed.entry(kind, 0, 3, edge), warm)
    for column, result in ((0, first), (3, last)):
        shipped = kit_entry(testbed.kit, "D", f"{kind}_rising", f"{edge}_constraint", 0, column)
        measured = (result["pass_fail"], result["margin"])
        assert [np.sign(value) for value in measured] == [np.sign(shipped)] * 2, (column, shipped, measured)


@pytest.mark.spice
def test_setup_inside_and_outside(testbed, folder):
    bench = testbed.data(Runner(testbed.kit, folder))
    entry = testbed.entry("setup", 1, 1, "fall")
    result = bench.search(entry)
    relaxed = result["relaxed_delay"]
    assert bench.outcome(entry, result["margin"] + 1 * PS, "margin", relaxed).passed
    assert not bench.outcome(entry, result["margin"] - 2 * PS, "margin", relaxed).passed
    assert bench.outcome(entry, result["pass_fail"] + 1 * PS, "pass_fail").passed
    assert not bench.outcome(entry, result["pass_fail"] - 2 * PS, "pass_fail").passed

    # the pushout from the two recorded delays of the binding output
    output = result["bound_margin"][0]
    node, direction = (output.lower(), "fall") if output == "Q" else (output.lower(), "rise")
    _, plan, record = bench.record(entry, result["margin"])
    delay = [t for t in record["crossings"][node][f"{direction}50"] if t > plan.related][0] - plan.related
    assert 0.09 < delay / relaxed[output] - 1 <= 0.10


@pytest.fixture(scope="module")
def quick_setup(testbed, tmp_path_factory):
    """The setup bench of D falling of sg13g2_dfrbpq_1, whose pushout jumped with ngspice's own chgtol."""
    cells = tomllib.loads((CONFIGS / "cells.toml").read_text())
    build = tmp_path_factory.mktemp("dfrbpq")
    kitdata = kit_stage(testbed.kit, cells, [QUICK], build)
    cell = Cell.from_config(QUICK, cells[QUICK])
    bench = Bench(testbed.kit, kitdata["header"], QUICK, kitdata["cells"][QUICK]["ports"], testbed.corner,
                  testbed.options, tau=QUICK_TAU)
    shutil.copytree(build / "netlist", build / "base" / "netlist")
    runner = Runner(testbed.kit, build / "base" / "runs" / "w00")
    table, = [table for table in constraint_tables(cell) if table["kind"] == "setup" and table["edge"] == "fall"]
    index = kitdata["header"]["constraint_template"]
    entry = Entry("setup", index["index_1"][1] * 1e-9, index["index_2"][3] * 1e-9, "fall")
    return constraint_bench(bench, runner, cell, testbed.criteria, table), entry


@pytest.mark.spice
def test_pushout_smooth_in_small_steps(quick_setup):
    # with chgtol at 1e-14 C the delay of Q rose 0.74 ps between 6.20 ps and 6.25 ps
    # (reports/pushout_scan_sg13g2_dfrbpq_1.md); a quarter of the 0.2 ps stop width is allowed between steps
    constraints, entry = quick_setup
    delays = []
    for offset in (6.10, 6.15, 6.20, 6.25, 6.30, 6.35):
        run, plan, record = constraints.record(entry, offset * PS)
        delays.append(constraints.output_delay(record, "Q", plan))
    steps = np.diff(delays)
    assert (steps < 0).all(), [step / PS for step in steps]
    assert np.abs(np.diff(steps)).max() < 0.05 * PS, [step / PS for step in steps]
