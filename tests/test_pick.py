import tomllib

import pytest

from recoverfit.arcs.delay import worst
from recoverfit.cell import Cell
from recoverfit.characterise import _edge_tables, edge_results
from tests.conftest import CONFIGS

PS = 1e-12
CELLS = {name: Cell.from_config(name, config)
         for name, config in tomllib.loads((CONFIGS / "cells.toml").read_text()).items()}
FLIP_FLOP = CELLS["sg13g2_dfrbpq_1"]
LATCH = CELLS["sg13g2_dllrq_1"]
GRID = {"index_1": [0.0186, 0.0966], "index_2": [0.001]}
SCAN = CELLS["sg13g2_sdfbbp_1"]
# delay of each event of the scan flip-flop and the direction of Q
SCAN_EVENTS = {"clock_rise_q_rise": (200, "rise"), "clock_rise_q_fall": (210, "fall"),
               "clear_clock_high": (180, "fall"), "clear_clock_low": (150, "fall"),
               "preset_clock_high": (170, "rise"), "preset_clock_low": (160, "rise")}


def edge(delay, transition, direction):
    return {"delay": delay * PS, "transition": transition * PS, "direction": direction}


def measured(high, low):
    return {
        "clock_rise_q_rise": edge(200, 60, "rise"),
        "clock_rise_q_fall": edge(210, 50, "fall"),
        "clear_clock_high": edge(*high, "fall"),
        "clear_clock_low": edge(*low, "fall"),
    }


# worst of a list

@pytest.mark.parametrize("values", [[180 * PS, 150 * PS], [150 * PS, 180 * PS]], ids=["first", "second"])
def test_worst_larger(values):
    assert worst(values) == 180 * PS


def test_worst_single():
    assert worst([-3 * PS]) == -3 * PS


def test_worst_empty():
    with pytest.raises(ValueError, match="no side state"):
        worst([])


# side state of the clear arc

def test_side_state_picked_per_quantity():
    # clock high is slower at the first slew and clock low at the second, with transitions the other way
    edges = {
        (0, 0, "Q"): measured(high=(180, 40), low=(150, 45)),
        (1, 0, "Q"): measured(high=(150, 45), low=(180, 40)),
    }
    clear = _edge_tables(edges, FLIP_FLOP, GRID)["Q"]["clear"]
    assert list(clear) == ["fall"]
    assert clear["fall"]["delay"] == [[180 * PS], [180 * PS]]
    assert clear["fall"]["transition"] == [[45 * PS], [45 * PS]]


def test_clock_edges_kept_apart():
    edges = {(i, 0, "Q"): measured(high=(180, 40), low=(150, 45)) for i in range(2)}
    rising = _edge_tables(edges, FLIP_FLOP, GRID)["Q"]["rising_edge"]
    assert rising["rise"]["delay"] == [[200 * PS], [200 * PS]]
    assert rising["fall"]["transition"] == [[50 * PS], [50 * PS]]


def test_missing_grid_point():
    with pytest.raises(KeyError):
        _edge_tables({(0, 0, "Q"): measured(high=(180, 40), low=(150, 45))}, FLIP_FLOP, GRID)


# groups of a latch

def latch_measured(closed, opened):
    return {
        "gate_open_q_rise": edge(120, 30, "rise"),
        "gate_open_q_fall": edge(125, 28, "fall"),
        "data_q_rise": edge(140, 31, "rise"),
        "data_q_fall": edge(135, 27, "fall"),
        "clear_gate_closed": edge(*closed, "fall"),
        "clear_gate_open": edge(*opened, "fall"),
        "release_gate_open": edge(70, 29, "rise"),
    }


@pytest.mark.parametrize("closed, opened", [((90, 20), (95, 22)), ((95, 22), (90, 20))], ids=["open slower", "closed slower"])
def test_latch_groups_and_clear_side_state(closed, opened):
    edges = {(i, 0, "Q"): latch_measured(closed, opened) for i in range(2)}
    tables = _edge_tables(edges, LATCH, GRID)["Q"]
    assert list(tables) == ["falling_edge", "combinational", "clear", "release"]
    assert tables["release"]["rise"]["delay"] == [[70 * PS], [70 * PS]]
    assert tables["clear"]["fall"]["delay"] == [[95 * PS], [95 * PS]]
    assert tables["clear"]["fall"]["transition"] == [[22 * PS], [22 * PS]]
    assert tables["combinational"]["rise"]["delay"] == [[140 * PS], [140 * PS]]
    assert tables["falling_edge"]["fall"]["delay"] == [[125 * PS], [125 * PS]]


# slower scan mode

def scan_measured(output, extra):
    flip = {"rise": "fall", "fall": "rise"}
    return {event: edge(delay + extra, (delay + extra) / 4, flip[direction] if output == "Q_N" else direction)
            for event, (delay, direction) in SCAN_EVENTS.items()}


def test_slower_scan_mode_written():
    # !SCE is 30 ps slower at the first slew and SCE at the second
    edges = {(i, 0, output, mode): scan_measured(output, 30 if mode == i else 0)
             for i in range(2) for output in ("Q", "Q_N") for mode in (0, 1)}
    results = edge_results(edges, SCAN, GRID)
    flip = {"rise": "fall", "fall": "rise"}
    slowest = {"rising_edge": {"rise": 200, "fall": 210}, "clear": {"fall": 180}, "preset": {"rise": 170}}
    for output in ("Q", "Q_N"):
        for timing_type, directions in slowest.items():
            for direction, delay in directions.items():
                written = results["edges"][output][timing_type][flip[direction] if output == "Q_N" else direction]
                assert written["delay"] == [[(delay + 30) * PS]] * 2, (output, timing_type)
                assert written["transition"] == [[(delay + 30) / 4 * PS]] * 2, (output, timing_type)
    assert results["edge_modes"]["split"]
    assert results["edge_modes"]["difference"] == pytest.approx(30 * PS, rel=1e-9, abs=0)
    by_mode = results["edges_by_mode"]["Q"]
    assert by_mode["!SCE"]["clear"]["fall"]["delay"] == [[210 * PS], [180 * PS]]
    assert by_mode["SCE"]["preset"]["rise"]["delay"] == [[170 * PS], [200 * PS]]
