import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from recoverfit.arcs.bench import Bench, Corner
from recoverfit.arcs.delay import ClockedBench
from recoverfit.cell import Cell
from recoverfit.waveform import crossings
from tests.conftest import CONFIGS

NS = 1e-9
VDD = 1.2

# unequal rise and fall slew thresholds and a derate of 0.5, unlike the kit's header
HEADER = {
    "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
    "slew_lower_threshold_pct_fall": 30.0, "slew_upper_threshold_pct_fall": 70.0,
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_derate_from_library": 0.5,
}


def exactly(value):
    return pytest.approx(value, rel=1e-9, abs=0)


@pytest.fixture
def bench():
    return Bench(None, HEADER, "sg13g2_dfrbp_1", ["CLK", "D", "Q"], Corner("tt", "tt", "mos_tt", VDD, 25), "")


def test_ramp_by_direction(bench):
    # 1 ns of library slew is 0.5 ns between the thresholds, 10 to 90% rising and 30 to 70% falling
    assert bench.ramp(1 * NS, "rise") == exactly(0.5 / 0.8 * NS)
    assert bench.ramp(1 * NS, "fall") == exactly(0.5 / 0.4 * NS)


def test_edges_measure_their_slew(bench):
    clock = bench.waveform("CLK", 0)
    bench.edge(clock, 2 * NS, VDD, 1 * NS)
    bench.edge(clock, 6 * NS, 0, 1 * NS)
    times, values = np.array(clock.points).T
    times, values = np.r_[times, 8 * NS], np.r_[values, 0.0]

    def at(level, edge):
        found, = crossings(times, values, VDD * level / 100, edge)
        return found

    assert at(90, "rise") - at(10, "rise") == exactly(0.5 * NS)
    assert at(30, "fall") - at(70, "fall") == exactly(0.5 * NS)
    assert at(50, "rise") == exactly(2 * NS) and at(50, "fall") == exactly(6 * NS)


def test_output_transition_divided_by_derate(bench):
    config = tomllib.loads((CONFIGS / "cells.toml").read_text())["sg13g2_dfrbp_1"]
    clocked = ClockedBench(bench, None, Cell.from_config("sg13g2_dfrbp_1", config))
    run = SimpleNamespace(name="edges")
    record = {"crossings": {"q": {
        "rise10": [1.0 * NS], "rise50": [1.2 * NS], "rise90": [1.4 * NS],
        "fall70": [3.0 * NS], "fall50": [3.1 * NS], "fall30": [3.3 * NS],
        # crossings of the other direction's thresholds, which a falling edge must not read
        "rise30": [1.1 * NS], "rise70": [1.3 * NS], "fall10": [3.6 * NS], "fall90": [2.9 * NS],
    }}}
    middle, transition = clocked.transition(run, record, "q", 0.5 * NS, 2 * NS, "rise")
    assert (middle, transition) == (exactly(1.2 * NS), exactly(0.4 * NS / 0.5))
    middle, transition = clocked.transition(run, record, "q", 2.5 * NS, 4 * NS, "fall")
    assert (middle, transition) == (exactly(3.1 * NS), exactly(0.3 * NS / 0.5))
