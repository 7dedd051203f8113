import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

import recoverfit.grid as grid
from recoverfit.cell import Cell
from recoverfit.errors import RecoverfitError
from recoverfit.grid import (bilinear, grid_report, interpolation_errors, linear, midpoints, pulse_errors,
                             pulse_grid_report, pulse_index_of)
from recoverfit.plan import side_name

PS = 1e-12
SLEWS = [0.1, 0.5, 1.3]
LOADS = [0.01, 0.05, 0.2]
FLOOR = 2 * PS
KEY = "Q rising_edge rise delay"


def surface(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y


# the x*x*y term makes every cell its own bilinear patch
TABLE = [[surface(x, y) + x * x * y for y in LOADS] for x in SLEWS]


def weighted(weights):
    return sum(weight * TABLE[i][j] for (i, j), weight in weights.items())


# lookup

def test_corners_all_differ():
    corners = [TABLE[i][j] for i in range(3) for j in range(3)]
    assert len(set(corners)) == 9 and TABLE[1][0] != TABLE[0][1]


def test_off_grid_first_cell():
    # u 0.25, v 0.5
    expected = weighted({(0, 0): 0.375, (1, 0): 0.125, (0, 1): 0.375, (1, 1): 0.125})
    assert bilinear(SLEWS, LOADS, TABLE, 0.2, 0.03) == pytest.approx(expected)


def test_off_grid_last_interval():
    # u 0.75, v 0.2
    expected = weighted({(1, 1): 0.2, (2, 1): 0.6, (1, 2): 0.05, (2, 2): 0.15})
    assert bilinear(SLEWS, LOADS, TABLE, 1.1, 0.08) == pytest.approx(expected)


def test_off_grid_in_one_axis():
    # u 0.5 in the last slew interval, on the middle load
    assert bilinear(SLEWS, LOADS, TABLE, 0.9, 0.05) == pytest.approx((TABLE[1][1] + TABLE[2][1]) / 2)
    assert bilinear(SLEWS, LOADS, TABLE, 0.5, 0.125) == pytest.approx((TABLE[1][1] + TABLE[1][2]) / 2)


# a non-square grid, four slews by three loads, every grid cell its own patch
WIDE_SLEWS = [0.02, 0.1, 0.6, 2.5]
WIDE_TABLE = [[surface(x, y) + x * x * y + 7 * y * y for y in LOADS] for x in WIDE_SLEWS]


def test_non_square_corners_all_differ():
    corners = [WIDE_TABLE[i][j] for i in range(4) for j in range(3)]
    assert len(set(corners)) == 12 and WIDE_TABLE[3][1] != WIDE_TABLE[2][2]


@pytest.mark.parametrize("x, y, weights", [
    # u 0.25 in the last slew interval, v 0.2 in the last load interval
    (1.075, 0.08, {(2, 1): 0.6, (3, 1): 0.2, (2, 2): 0.15, (3, 2): 0.05}),
    # u 0.5, v 0.75 in the middle slew interval and the first load interval
    (0.35, 0.04, {(1, 0): 0.125, (2, 0): 0.125, (1, 1): 0.375, (2, 1): 0.375}),
], ids=["last interval", "inner cell"])
def test_non_square_off_grid(x, y, weights):
    expected = sum(weight * WIDE_TABLE[i][j] for (i, j), weight in weights.items())
    assert bilinear(WIDE_SLEWS, LOADS, WIDE_TABLE, x, y) == pytest.approx(expected, rel=0, abs=1e-12)
    assert bilinear(LOADS, WIDE_SLEWS, [list(row) for row in zip(*WIDE_TABLE)], y, x) == \
        pytest.approx(expected, rel=0, abs=1e-12)


def test_on_grid_points():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(TABLE[i][j])


def test_extrapolated_past_last_point():
    # u 1.5, v 1.4
    expected = weighted({(1, 1): 0.2, (2, 1): -0.6, (1, 2): -0.7, (2, 2): 2.1})
    assert bilinear(SLEWS, LOADS, TABLE, 1.7, 0.26) == pytest.approx(expected)


def test_extrapolated_below_first_point():
    # u -0.25, v -0.25
    expected = weighted({(0, 0): 1.5625, (1, 0): -0.3125, (0, 1): -0.3125, (1, 1): 0.0625})
    assert bilinear(SLEWS, LOADS, TABLE, 0.0, 0.0) == pytest.approx(expected)


def test_bilinear_surface_reproduced():
    table = [[surface(x, y) for y in LOADS] for x in SLEWS]
    for x, y in [(0.2, 0.03), (1.1, 0.08), (1.7, 0.26), (0.05, 0.3)]:
        assert bilinear(SLEWS, LOADS, table, x, y) == pytest.approx(surface(x, y))


@pytest.mark.parametrize("index_1, index_2, table", [([0.1], LOADS, [TABLE[0]]),
                                                     (SLEWS, [0.01], [[row[0]] for row in TABLE])],
                         ids=["one slew", "one load"])
def test_one_point_axis(index_1, index_2, table):
    with pytest.raises(ValueError, match="two points"):
        bilinear(index_1, index_2, table, 0.1, 0.01)


def test_midpoints():
    assert midpoints(SLEWS) == pytest.approx([0.3, 0.9])
    assert midpoints([0.1]) == []


# bound on the lookup error

def errors(table, measured):
    (row,) = interpolation_errors({KEY: table}, {KEY: [[measured]]}, [0.1, 0.5], [0.01, 0.05], FLOOR)
    return row


@pytest.mark.parametrize("table, measured, beyond", [
    ([[90, 110], [100, 120]], 99.99, True),
    ([[90, 110], [100, 120]], 100.01, False),
    ([[90, 110], [100, 120]], 110.6, True),
    ([[90, 110], [100, 120]], 110.5, False),
    ([[18, 22], [20, 24]], 18.99, True),
    ([[18, 22], [20, 24]], 19.01, False),
    ([[18, 22], [20, 24]], 23.01, True),
    ([[18, 22], [20, 24]], 22.99, False),
], ids=["5% over", "5% inside", "5% under", "5% inside under", "floor over", "floor inside", "floor under",
        "floor inside under"])
def test_error_bound(table, measured, beyond):
    row = errors([[value * PS for value in line] for line in table], measured * PS)
    centre = sum(sum(line) for line in table) / 4
    assert row["table_value"] == pytest.approx(centre * PS, rel=1e-9, abs=0)
    assert row["bound"] == pytest.approx(max(0.05 * measured * PS, FLOOR), rel=1e-9, abs=0)
    assert (abs(row["error"]) > row["bound"]) is beyond
    assert (row["slew"], row["load"]) == pytest.approx((0.3, 0.03))


def test_report_counts_points_beyond():
    table = [[value * PS for value in line] for line in [[10, 20, 400], [30, 40, 600], [50, 70, 900]]]
    # centres 25, 265, 47.5 and 402.5 ps
    measured = [[22.99 * PS, 265 * PS], [47.5 * PS, 402.5 * PS]]
    rows = interpolation_errors({KEY: table}, {KEY: measured}, SLEWS, LOADS, FLOOR)
    results = {"cell": "sg13g2_dfrbp_1", "corner": {"name": "tt_1p20V_25C"}, "run_id": "tt-1",
               "edges_index": {"index_1": SLEWS, "index_2": LOADS}}
    report = grid_report(results, rows, SimpleNamespace(runs=8))
    assert "1 of 4 points were beyond the bound" in report
    assert f"| {KEY} | 0.3, 0.03 |" in report


# pulse widths on one axis

PULSE_INDEX = [0.0186, 0.05, 0.1, 0.51636]
# each interval its own slope, and the kink of a slew-limited pulse in the third
WIDTHS = [110 * PS, 118 * PS, 166.7 * PS, 860.6 * PS]


def test_linear_by_hand():
    # 40% of the way from 0.05 to 0.1 ns, and 25% along the last interval
    assert linear(PULSE_INDEX, WIDTHS, 0.07) == pytest.approx((118 + 0.4 * 48.7) * PS, rel=0, abs=1e-3 * PS)
    assert linear(PULSE_INDEX, WIDTHS, 0.20409) == pytest.approx((166.7 + 0.25 * 693.9) * PS, rel=0, abs=1e-3 * PS)


def test_linear_on_points_and_past_the_ends():
    for x, width in zip(PULSE_INDEX, WIDTHS):
        assert linear(PULSE_INDEX, WIDTHS, x) == pytest.approx(width, rel=0, abs=1e-6 * PS)
    # a tenth of an interval past either end
    assert linear(PULSE_INDEX, WIDTHS, 0.0186 - 0.00314) == pytest.approx((110 - 0.8) * PS, rel=0, abs=1e-3 * PS)
    assert linear(PULSE_INDEX, WIDTHS, 0.51636 + 0.041636) == pytest.approx((860.6 + 69.39) * PS, rel=0,
                                                                            abs=1e-3 * PS)


@pytest.mark.parametrize("index, values", [([0.1], [1.0]), ([0.1, 0.2], [1.0]), ([0.1, 0.2], [1.0, 2.0, 3.0])],
                         ids=["one point", "fewer values", "more values"])
def test_linear_refused(index, values):
    with pytest.raises(ValueError, match="two points or more and one value a point"):
        linear(index, values, 0.15)


def pulse_row(measured, key="pulse low CLK"):
    return pulse_errors({key: WIDTHS}, {key: measured}, PULSE_INDEX, FLOOR)


def test_pulse_midpoints_compared():
    # lookups at 0.0343, 0.075 and 0.30818 ns: 114, 142.35 and 513.65 ps
    rows = pulse_row([114 * PS, 125 * PS, 513.65 * PS])
    assert [row["slew"] for row in rows] == pytest.approx([0.0343, 0.075, 0.30818], rel=1e-9, abs=0)
    assert [row["table_value"] for row in rows] == pytest.approx([114 * PS, 142.35 * PS, 513.65 * PS], rel=0,
                                                                 abs=1e-3 * PS)
    assert [row["error"] for row in rows] == pytest.approx([0, 17.35 * PS, 0], rel=0, abs=1e-3 * PS)
    assert [abs(row["error"]) > row["bound"] for row in rows] == [False, True, False]


@pytest.mark.parametrize("measured, beyond", [
    (114 / 1.05 - 0.01, True), (114 / 1.05 + 0.01, False), (114 / 0.95 + 0.01, True), (114 / 0.95 - 0.01, False),
], ids=["5% over", "5% inside", "5% under", "5% inside under"])
def test_pulse_error_bound(measured, beyond):
    (row, *_) = pulse_row([measured * PS, 142.35 * PS, 513.65 * PS])
    assert row["bound"] == pytest.approx(0.05 * measured * PS, rel=1e-9, abs=0)
    assert (abs(row["error"]) > row["bound"]) is beyond


@pytest.mark.parametrize("measured, beyond", [(35 - 2.01, True), (35 - 1.99, False), (35 + 2.01, True),
                                              (35 + 1.99, False)],
                         ids=["floor over", "floor inside", "floor under", "floor inside under"])
def test_pulse_error_floor(measured, beyond):
    rows = pulse_errors({"pulse low RESET_B": [30 * PS, 40 * PS, 50 * PS, 60 * PS]},
                        {"pulse low RESET_B": [measured * PS, 45 * PS, 55 * PS]}, PULSE_INDEX, FLOOR)
    assert rows[0]["table_value"] == pytest.approx(35 * PS, rel=0, abs=1e-6 * PS)
    assert rows[0]["bound"] == FLOOR
    assert (abs(rows[0]["error"]) > rows[0]["bound"]) is beyond


def pulse_results(indices):
    return {"cell": "sg13g2_dfrbp_1", "corner": {"name": "tt"}, "run_id": "tt-1",
            "pulses": [{"pin": "CLK", "sense": sense, "index_1": index} for sense, index in zip(("high", "low"),
                                                                                             indices)]}


def test_pulse_report_counts_points_beyond():
    rows = pulse_row([114 * PS, 125 * PS, 513.65 * PS])
    report = pulse_grid_report(pulse_results([PULSE_INDEX, PULSE_INDEX]), rows, SimpleNamespace(runs=12))
    assert "tables of run tt-1" in report and "made 12 ngspice runs, and 1 of 3 points were beyond" in report
    assert "Slew index (ns): 0.0186, 0.05, 0.1, 0.51636." in report
    assert "| pulse low CLK | 0.075 | 125.00 | 142.35 | +13.9% | 2.78 |" in report


def test_pulse_index_of_one_results_file():
    assert pulse_index_of(pulse_results([PULSE_INDEX, PULSE_INDEX])) == PULSE_INDEX
    with pytest.raises(RecoverfitError, match="2 pulse width indices where one was expected"):
        pulse_index_of(pulse_results([PULSE_INDEX, PULSE_INDEX[:-1] + [2.5074]]))


class ImmediatePool:
    """Runs each task at once in the test's own process, as the pool's workers would."""

    def __init__(self, *args, **keywords):
        self.stats = SimpleNamespace(runs=0)

    def submit(self, function, *args, **keywords):
        return function(None, None, *args)

    def result(self, future):
        return future

    def close(self):
        pass


def test_pulse_study_takes_the_widest_side(monkeypatch):
    cells = tomllib.loads((Path(__file__).parents[1] / "configs" / "cells.toml").read_text())
    cell = Cell.from_config("sg13g2_dfrbp_1", cells["sg13g2_dfrbp_1"])
    index = [0.0186, 0.1, 0.5]
    # each table's wider side differs between the two midpoints
    sides = {("high", "stored 0"): [120, 300], ("high", "stored 1"): [110, 310], ("low", "stored 0"): [125, 305],
             ("low", "stored 1"): [135, 295], ("low", "CLK low"): [105, 290], ("low", "CLK high"): [100, 302]}
    seen = []

    def task_pulses(kit, runner, context, side, guess=None):
        seen.append(context.header["pulse_template"]["index_1"])
        return [{"width": width * PS, "slew_limited": False} for width in sides[(side["sense"], side_name(side))]]

    monkeypatch.setattr(grid, "Pool", ImmediatePool)
    monkeypatch.setattr(grid, "task_pulses", task_pulses)
    results = {"cell": cell.name, "tau": 181e-12, "pulses": [
        {"pin": pin, "sense": sense, "index_1": index,
         "entries": [{"row": row, "width": width * PS} for row, width in enumerate(widths)]}
        for pin, sense, widths in (("CLK", "high", [100, 160, 800]), ("CLK", "low", [120, 170, 820]),
                                   ("RESET_B", "low", [90, 150, 780]))]}
    kitdata = {"kit": "ihp-sg13g2", "header": {"pulse_template": {"name": "mpw", "index_1": [0.0186, 2.5074]}},
               "cells": {cell.name: {"ports": []}}}
    rows, _ = grid.pulse_grid_study(kitdata, cell, None, "", {}, "build", 1, results)
    assert len(seen) == 6 and all(mids == pytest.approx([0.0593, 0.3], rel=1e-9, abs=0) for mids in seen)
    measured = {(row["table"], round(row["slew"], 4)): row["measured"] / PS for row in rows}
    assert measured == pytest.approx({("pulse high CLK", 0.0593): 120, ("pulse high CLK", 0.3): 310,
                                      ("pulse low CLK", 0.0593): 135, ("pulse low CLK", 0.3): 305,
                                      ("pulse low RESET_B", 0.0593): 105, ("pulse low RESET_B", 0.3): 302},
                                     rel=0, abs=1e-9)
    lookup = {(row["table"], round(row["slew"], 4)): row["table_value"] / PS for row in rows}
    assert lookup[("pulse high CLK", 0.3)] == pytest.approx(160 + 640 * (0.3 - 0.1) / 0.4, rel=0, abs=1e-6)
