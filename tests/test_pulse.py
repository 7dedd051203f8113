import shutil
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from recoverfit.arcs.bench import Bench
from recoverfit.arcs.constraint import PREPARE_TAU
from recoverfit.arcs.pulse import Pulse, PulseBench
from recoverfit.cell import Cell
from recoverfit.characterise import _pulse_table, worst_side
from recoverfit.errors import StimulusError
from recoverfit.kit import kit_stage
from recoverfit.plan import pulse_tables, side_name
from recoverfit.spice import Runner
from recoverfit.waveform import crossings
from tests.conftest import CONFIGS

PS = 1e-12
NS = 1e-9
VDD = 1.2
SLEWS = [0.0186 * NS, 0.51636 * NS, 2.5074 * NS]
SCAN_CELL = "sg13g2_sdfbbp_1"
# clock-to-Q of sg13g2_sdfbbp_1 at tt, 1.2 V
SCAN_TAU = 281.7e-12


@pytest.fixture(scope="module")
def scan(testbed, tmp_path_factory):
    cells = tomllib.loads((CONFIGS / "cells.toml").read_text())
    build = tmp_path_factory.mktemp("scan")
    kitdata = kit_stage(testbed.kit, cells, [SCAN_CELL], build)

    def pulses(runner):
        bench = Bench(testbed.kit, kitdata["header"], SCAN_CELL, kitdata["cells"][SCAN_CELL]["ports"], testbed.corner,
                      testbed.options, tau=SCAN_TAU)
        return PulseBench(bench, runner, Cell.from_config(SCAN_CELL, cells[SCAN_CELL]), testbed.criteria)

    def folder(base):
        shutil.copytree(build / "netlist", base / "netlist")
        return base / "runs" / "w00"

    return SimpleNamespace(pulses=pulses, folder=folder)


def exactly(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def source(run, pin):
    """Times and volts of one pin's PWL source in a deck."""
    line, = [line for line in run.deck.splitlines() if line.startswith(f"v{pin.lower()} ")]
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    return np.r_[times, times[-1] + 1 * NS], np.r_[values, values[-1]]


PULSES = [Pulse("CLK", "high", slew, state) for slew in SLEWS for state in (0, 1)] + \
         [Pulse("CLK", "low", slew, state) for slew in SLEWS for state in (0, 1)] + \
         [Pulse("RESET_B", "low", slew, 1, level) for slew in SLEWS for level in (0, 1)]


# the generated pulse

@pytest.mark.parametrize("pulse", PULSES, ids=str)
@pytest.mark.parametrize("extra", [0.0, 37 * PS])
def test_pulse_reaches_both_rails_at_its_width(testbed, pulse, extra):
    bench = testbed.pulses(None)
    width = bench.least(pulse) + extra
    times, values = source(bench.build(pulse, width), pulse.pin)
    last = times[-1]
    edges = ("rise", "fall") if pulse.sense == "high" else ("fall", "rise")
    first, second = (crossings(times, values, VDD / 2, edge) for edge in edges)
    # the pulse is the pin's last excursion, and it reaches the rail in between
    assert second[-1] - first[-1] == exactly(width)
    inside = (times >= first[-1]) & (times <= second[-1])
    assert values[inside].max() == VDD if pulse.sense == "high" else values[inside].min() == 0.0
    assert values.min() == 0.0 and values.max() == VDD and last > second[-1]


def edges(run):
    """The start and end of every edge of every PWL source in a deck, by pin, in time order."""
    found = {}
    for line in run.deck.splitlines():
        if line.startswith("v") and "pwl(" in line:
            numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
            points = list(zip(numbers[0::2], numbers[1::2]))
            found[line.split()[1].upper()] = [(start, end) for (start, low), (end, high) in zip(points, points[1:])
                                              if low != high]
    return found


@pytest.mark.parametrize("pulse", PULSES, ids=str)
def test_pulse_follows_the_settled_preparation_and_the_state_check(testbed, pulse):
    bench = testbed.pulses(None)
    run = bench.build(pulse, bench.least(pulse) + 37 * PS)
    found = edges(run)
    first_ramp, _ = found[pulse.pin][-2]
    others = [ramp for pin, ramps in found.items() for ramp in (ramps[:-2] if pin == pulse.pin else ramps)]
    prepared = max(end for _, end in others)
    # every other edge, the data moved for a clock pulse among them, has settled for ten tau before the pulse
    assert first_ramp - prepared >= PREPARE_TAU * bench.tau
    assert prepared < run.probes.marks["start"] < first_ramp


@pytest.mark.parametrize("slew", SLEWS)
def test_least_width_is_the_full_ramp(testbed, slew):
    # with the kit's 20% and 80% thresholds and a derate of 1 a pulse with no flat top is s / 0.6 wide
    assert testbed.pulses(None).least(Pulse("CLK", "high", slew, 0)) == exactly(slew / 0.6)


def test_width_below_the_ramps_refused(testbed):
    bench = testbed.pulses(None)
    pulse = Pulse("CLK", "high", SLEWS[1], 0)
    with pytest.raises(StimulusError, match="before the previous point"):
        bench.build(pulse, bench.least(pulse) - 1 * PS)


@pytest.mark.parametrize("cell, pin, state", [("sg13g2_dfrbp_1", "RESET_B", 1), (SCAN_CELL, "SET_B", 0)])
@pytest.mark.parametrize("level", [0, 1])
def test_clock_held_through_an_asynchronous_pulse(testbed, scan, cell, pin, state, level):
    bench = scan.pulses(None) if cell == SCAN_CELL else testbed.pulses(None)
    pulse = Pulse(pin, "low", SLEWS[0], state, level)
    run = bench.build(pulse, bench.least(pulse) + 50 * PS)
    times, values = source(run, pin)
    fall, = crossings(times, values, VDD / 2, "fall")
    rise, = crossings(times, values, VDD / 2, "rise")
    clock_times, clock_values = source(run, "CLK")
    assert np.interp([fall, (fall + rise) / 2, rise], clock_times, clock_values).tolist() == [level * VDD] * 3


# side states

def test_pulse_tables_of_a_flip_flop(testbed):
    tables = {(table["pin"], table["sense"]): [side_name(side) for side in table["sides"]]
              for table in pulse_tables(testbed.cell)}
    assert tables == {("CLK", "high"): ["stored 0", "stored 1"], ("CLK", "low"): ["stored 0", "stored 1"],
                      ("RESET_B", "low"): ["CLK low", "CLK high"]}


@pytest.mark.parametrize("first, second, picked", [(88.4, 98.1, ["CLK high"]), (98.1, 88.4, ["CLK low"]),
                                                   (98.1, 98.1, ["CLK low", "CLK high"])])
def test_widest_side_in_both_orders(first, second, picked):
    sides = {"CLK low": {"width": first * PS}, "CLK high": {"width": second * PS}}
    names, result = worst_side(sides)
    assert names == picked and result["width"] == max(first, second) * PS


def test_pulse_table_takes_the_widest_side(testbed):
    table, = [table for table in pulse_tables(testbed.cell) if table["pin"] == "RESET_B"]

    def result(width, slew_limited):
        return {"width": width * PS, "slew_limited": slew_limited, "bracket": [width * PS, None], "runs": 3,
                "measured_by": {"tt-a": 3}}

    # clock low is wider at the first slew, clock high at the second
    low = [result(98.1, False), result(60.0, True)]
    high = [result(88.4, True), result(75.2, False)]
    written = _pulse_table(table, [low, high], [0.0186, 0.51636])
    picked = [(entry["row"], entry["width"], entry["slew_limited"], entry["bound_by"]) for entry in written["entries"]]
    assert picked == [(0, 98.1 * PS, False, ["CLK low"]), (1, 75.2 * PS, False, ["CLK high"])]
    assert written["entries"][1]["sides"] == {"CLK low": low[1], "CLK high": high[1]}
    assert (written["pin"], written["sense"], written["index_1"]) == ("RESET_B", "low", [0.0186, 0.51636])


def test_no_side_refused():
    with pytest.raises(ValueError, match="no side state"):
        worst_side({})


# outcomes on synthetic records

class Records:
    def __init__(self, finals, state=0):
        self.finals = finals
        self.state = state

    def run(self, run):
        return {"final": self.finals, "marks": {"start": {"q": self.state * VDD, "q_n": (1 - self.state) * VDD}}}


class Boundary:
    """Outputs that change state from a pulse at least `width` wide, from a stored `state`."""

    def __init__(self, state, width):
        self.state = state
        self.width = width

    def run(self, run):
        width = float(run.name.split(" at ")[1].rstrip("ps")) * PS
        final = 1 - self.state if width >= self.width else self.state
        return {"final": {"q": final * VDD, "q_n": (1 - final) * VDD},
                "marks": {"start": {"q": self.state * VDD, "q_n": (1 - self.state) * VDD}}}


@pytest.mark.parametrize("state, q, q_n, failed", [(0, VDD, 0.0, []), (0, VDD, VDD, ["Q_N"]), (0, 0.0, 0.0, ["Q"]),
                                                   (1, 0.0, VDD, []), (1, 0.0, 0.0, ["Q_N"]), (1, VDD, VDD, ["Q"])])
def test_state_change_judged_on_every_output(testbed, state, q, q_n, failed):
    bench = testbed.pulses(Records({"q": q, "q_n": q_n}, state))
    pulse = Pulse("CLK", "high", SLEWS[0], state)
    outcome = bench.outcome(pulse, bench.least(pulse) + 50 * PS)
    assert outcome.detail["failed"] == failed and outcome.passed == (not failed)


@pytest.mark.parametrize("state", [0, 1])
def test_clock_pulse_searched_from_either_state(testbed, state):
    bench = testbed.pulses(Boundary(state, 120 * PS))
    result = bench.search(Pulse("CLK", "high", SLEWS[0], state))
    assert not result["slew_limited"] and 120 * PS <= result["width"] < 121 * PS


@pytest.mark.parametrize("pin, state, q, q_n, failed", [("SET_B", 0, VDD, 0.0, []),
                                                        ("SET_B", 0, 0.0, VDD, ["Q", "Q_N"]),
                                                        ("RESET_B", 1, 0.0, VDD, []),
                                                        ("RESET_B", 1, VDD, 0.0, ["Q", "Q_N"])])
def test_asynchronous_pulse_judged_by_the_state_it_forces(scan, pin, state, q, q_n, failed):
    bench = scan.pulses(Records({"q": q, "q_n": q_n}, state))
    pulse = Pulse(pin, "low", SLEWS[0], state, 1)
    outcome = bench.outcome(pulse, bench.least(pulse) + 50 * PS)
    assert outcome.detail["failed"] == failed and outcome.passed == (not failed)


def test_wrong_stored_state_before_pulse(testbed):
    bench = testbed.pulses(Records({"q": VDD, "q_n": 0.0}))
    pulse = Pulse("CLK", "high", SLEWS[0], 1)
    with pytest.raises(StimulusError, match="starting state wrong before the pulse, Q at 0.000 V"):
        bench.outcome(pulse, bench.least(pulse))


# against ngspice

@pytest.mark.spice
def test_slew_limited_pulse_measured(testbed, folder):
    """The stimulus of a pulse with no flat top, measured in ngspice: its edges have the index slew and its
    50% width is s / 0.6."""
    bench = testbed.pulses(Runner(testbed.kit, folder))
    pulse = Pulse("CLK", "high", SLEWS[1], 0)
    record = bench.runner.run(bench.build(pulse, bench.least(pulse)))
    clock = record["crossings"]["clk"]
    assert clock["rise80"][-1] - clock["rise20"][-1] == pytest.approx(SLEWS[1], rel=1e-3, abs=0)
    assert clock["fall20"][-1] - clock["fall80"][-1] == pytest.approx(SLEWS[1], rel=1e-3, abs=0)
    assert clock["fall50"][-1] - clock["rise50"][-1] == pytest.approx(SLEWS[1] / 0.6, rel=1e-3, abs=0)


@pytest.mark.spice
@pytest.mark.parametrize("cell, pin, sense, state, level", [("sg13g2_dfrbp_1", "CLK", "low", 0, 0),
                                                            ("sg13g2_dfrbp_1", "RESET_B", "low", 1, 1),
                                                            (SCAN_CELL, "SET_B", "low", 0, 0),
                                                            (SCAN_CELL, "SET_B", "low", 0, 1)])
def test_pulse_width_inside_and_outside(testbed, scan, tmp_path, cell, pin, sense, state, level):
    made = scan if cell == SCAN_CELL else testbed
    bench = made.pulses(Runner(testbed.kit, made.folder(tmp_path)))
    pulse = Pulse(pin, sense, SLEWS[0], state, level)
    result = bench.search(pulse)
    assert not result["slew_limited"]
    assert bench.outcome(pulse, result["width"] + 1 * PS).passed
    assert not bench.outcome(pulse, result["width"] - 2 * PS).passed
    # the worst side written for this pin and sense is at least as wide
    assert 50 * PS < result["width"] < 300 * PS
