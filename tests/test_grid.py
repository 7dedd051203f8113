from types import SimpleNamespace

import pytest

from recoverfit.grid import bilinear, grid_report, interpolation_errors, midpoints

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
