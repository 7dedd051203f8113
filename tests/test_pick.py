import pytest

from recoverfit.arcs.delay import worst
from recoverfit.characterise import _edge_tables

PS = 1e-12
CONFIG = {"outputs": ["Q"], "kind": "flip-flop", "edge": "rising"}
LATCH = {"outputs": ["Q"], "kind": "latch", "edge": "low"}
GRID = {"index_1": [0.0186, 0.0966], "index_2": [0.001]}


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
    clear = _edge_tables(edges, CONFIG, GRID)["Q"]["clear"]
    assert list(clear) == ["fall"]
    assert clear["fall"]["delay"] == [[180 * PS], [180 * PS]]
    assert clear["fall"]["transition"] == [[45 * PS], [45 * PS]]


def test_clock_edges_kept_apart():
    edges = {(i, 0, "Q"): measured(high=(180, 40), low=(150, 45)) for i in range(2)}
    rising = _edge_tables(edges, CONFIG, GRID)["Q"]["rising_edge"]
    assert rising["rise"]["delay"] == [[200 * PS], [200 * PS]]
    assert rising["fall"]["transition"] == [[50 * PS], [50 * PS]]


def test_missing_grid_point():
    with pytest.raises(KeyError):
        _edge_tables({(0, 0, "Q"): measured(high=(180, 40), low=(150, 45))}, CONFIG, GRID)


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
