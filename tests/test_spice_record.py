import numpy as np
import pytest

from recoverfit.errors import CrossingError, RawError, RunError
from recoverfit.raw import Plot
from recoverfit.spice import Probes, make_record

NS = 1e-9
TIME = np.arange(11) * NS
# q rises from 1 to 3 ns and falls from 6 to 8 ns
Q = np.array([0, 0, 0.6, 1.2, 1.2, 1.2, 1.2, 0.6, 0, 0, 0])
# clock supply current ramps at 1 mA per ns
CURRENT = 1e-3 * TIME / NS
DECK = "deck recovery RESET_B-CLK 0.0186/0.0186ns at 120.000ps"


def plot(time=TIME, **vectors):
    vectors = {"time": time, "v(q)": Q[:time.size], "i(vclk)": CURRENT[:time.size], **vectors}
    variables = [(name, "voltage") for name in vectors]
    return Plot("recovery", "", "Transient Analysis", {"real"}, variables, vectors, "run.raw")


def probes(**changes):
    fields = {"vdd": 1.2, "nodes": ["q"], "currents": ["vclk"], "marks": {"start": 2.5 * NS},
              "windows": {"after": [2.5 * NS, 7.5 * NS]}}
    return Probes(**{**fields, **changes})


# crossings and levels

def test_crossings_both_edges():
    crossings = make_record(plot(), probes(), 10 * NS, DECK)["crossings"]["q"]
    expected = {"rise20": 1.4, "rise50": 2.0, "rise80": 2.6, "fall20": 7.6, "fall50": 7.0, "fall80": 6.4}
    assert set(crossings) == set(expected)
    for key, time in expected.items():
        assert crossings[key] == pytest.approx([time * NS], rel=1e-9, abs=0), key


def test_final_level_and_mark():
    record = make_record(plot(), probes(), 10 * NS, DECK)
    assert record["final"] == {"q": 0.0}
    assert record["marks"]["start"]["q"] == pytest.approx(0.9)
    assert record["tstop"] == 10 * NS


def test_window_extremes_and_charge():
    window = make_record(plot(), probes(), 10 * NS, DECK)["windows"]["after"]
    assert window["q"] == pytest.approx([0.3, 1.2])
    assert window["charge:vclk"] == pytest.approx(2.5e-11, rel=1e-9, abs=0)


# end of the run

def test_run_ending_within_rounding():
    tstop = 10 * NS * (1 + 0.5e-9)
    record = make_record(plot(), probes(windows={"tail": [8 * NS, tstop]}), tstop, DECK)
    assert record["windows"]["tail"]["q"] == [0.0, 0.0]


def test_run_stopped_before_tstop():
    with pytest.raises(RunError, match=f"{DECK}: run stopped at 1.0000e-08 s before tstop"):
        make_record(plot(), probes(), 10 * NS * (1 + 2e-9), DECK)


def test_run_of_one_point():
    with pytest.raises(RunError, match=DECK):
        make_record(plot(time=TIME[:1]), probes(windows={}, marks={}), 0.0, DECK)


def test_window_past_tstop():
    with pytest.raises(CrossingError, match="outside the trace"):
        make_record(plot(), probes(windows={"tail": [8 * NS, 10 * NS * (1 + 2e-9)]}), 10 * NS, DECK)


# missing vectors

def test_missing_node():
    with pytest.raises(RawError, match=r"no vector 'v\(q_n\)'"):
        make_record(plot(), probes(nodes=["q", "q_n"]), 10 * NS, DECK)


def test_missing_current():
    with pytest.raises(RawError, match=r"no vector 'i\(vreset_b\)'"):
        make_record(plot(), probes(currents=["vreset_b"]), 10 * NS, DECK)
