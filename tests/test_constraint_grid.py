"""The constraint index with added points: the configuration, the written template, the lookup between the points
that check-entry --slews compares, and the study of recoverfit constraint-grid."""
import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

import recoverfit.grid as grid
from recoverfit.cell import Cell
from recoverfit.check import check_entry, constraint_lookup, written_grid
from recoverfit.config import ConfigError, load_config
from recoverfit.errors import RecoverfitError
from recoverfit.grid import constraint_errors, constraint_grid_report
from recoverfit.kit import kit_stage, load_kit
from recoverfit.liberty import constraint_template, constraint_templates, write_library
from recoverfit.plan import constraint_grids, constraint_tables, table_name
from tests.test_config import GRID_TABLE, configure
from tests.test_grid import ImmediatePool
from tests.test_liberty import CELL, make_results

PS = 1e-12
NS = 1e-9
ROOT = Path(__file__).parents[1]
# a constrained index of five points and a related index of six, the kit's four kept in both
INDEX_1 = [0.0186, 0.1, 0.51636, 1.263, 2.5074]
INDEX_2 = [0.0186, 0.06, 0.2, 0.51636, 1.263, 2.5074]


def margin_of(kind, row, column):
    """A table whose every cell is its own bilinear patch: a product term and a square in each axis."""
    base = {"recovery": 300, "removal": -70, "setup": 60, "hold": -20}[kind]
    x, y = INDEX_1[row], INDEX_2[column]
    return (base + 150 * x - 40 * y + 30 * x * y + 11 * x * x - 7 * y * y) * PS


def on_grid(results):
    """The results of make_results with every constraint table on INDEX_1 by INDEX_2."""
    for table in results["constraints"]:
        table["index_1"], table["index_2"] = list(INDEX_1), list(INDEX_2)
        table["entries"] = [{"row": row, "column": column, "margin": margin_of(table["kind"], row, column),
                             "pass_fail": margin_of(table["kind"], row, column) - 9 * PS}
                            for row in range(len(INDEX_1)) for column in range(len(INDEX_2))]
    return results


@pytest.fixture(scope="module")
def cells_config():
    return tomllib.loads((ROOT / "configs" / "cells.toml").read_text())


@pytest.fixture(scope="module")
def kitdata(cells_config, tmp_path_factory):
    return kit_stage(load_kit("ihp-sg13g2"), cells_config, [CELL, "sg13g2_dlhrq_1"],
                     tmp_path_factory.mktemp("kit") / "build")


# the configuration

KIT_SLEWS = [0.0186, 0.51636, 1.263, 2.5074]


def dfrbp(cells_config):
    return Cell.from_config(CELL, cells_config[CELL])


def given(cell, **changed):
    """A grid for every table of the cell, INDEX_1 by INDEX_2, with some tables changed."""
    tables = {table_name(table): [INDEX_1, INDEX_2] for table in constraint_tables(cell)}
    tables.update(changed)
    return {"grid": {"constraint_index": {cell.name: {key: value for key, value in tables.items()
                                                      if value is not None}}}}


def test_kit_grid_without_a_configured_one(kitdata, cells_config):
    grids = constraint_grids({}, kitdata["header"], dfrbp(cells_config))
    assert len(grids) == 6 and all(grid == {"index_1": KIT_SLEWS, "index_2": KIT_SLEWS} for grid in grids.values())


def test_each_table_its_own_grid(kitdata, cells_config):
    cell = dfrbp(cells_config)
    config = given(cell, **{"hold fall D": [KIT_SLEWS, INDEX_2]})
    grids = constraint_grids(config, kitdata["header"], cell)
    assert grids["hold fall D"] == {"index_1": KIT_SLEWS, "index_2": INDEX_2}
    assert grids["recovery rise RESET_B"] == {"index_1": INDEX_1, "index_2": INDEX_2}
    tables = constraint_tables(cell, grids)
    assert all(table["index"] == grids[table_name(table)] for table in tables)


@pytest.mark.parametrize("changed, message", [
    ({"hold fall D": None}, "grid.constraint_index.sg13g2_dfrbp_1 lacks hold fall D (its tables are "),
    ({"hold fall Q": [INDEX_1, INDEX_2]}, "grid.constraint_index.sg13g2_dfrbp_1 names no table of the cell: hold "
                                          "fall Q"),
    ({"setup rise D": [[0.0186, 0.1, 1.263, 2.5074], INDEX_2]},
     'grid.constraint_index.sg13g2_dfrbp_1."setup rise D" drops the kit\'s points 0.51636 ns of index_1'),
    ({"setup rise D": [INDEX_1, [0.0186, 0.51636, 1.263]]},
     'grid.constraint_index.sg13g2_dfrbp_1."setup rise D" drops the kit\'s points 2.5074 ns of index_2'),
])
def test_grid_refused(kitdata, cells_config, changed, message):
    cell = dfrbp(cells_config)
    with pytest.raises(RecoverfitError) as caught:
        constraint_grids(given(cell, **changed), kitdata["header"], cell)
    assert str(caught.value).startswith(message) and "\n" not in str(caught.value)


def with_hold_grid(value):
    """The configuration with the grid of hold of D falling of sg13g2_dfrbp_1 given as value."""
    text = (ROOT / "configs" / "sg13g2.toml").read_text()
    section = text[text.index(f"[grid.constraint_index.{CELL}]\n"):]
    line = next(line for line in section.splitlines() if line.startswith('"hold fall D" = '))
    return (line, f'"hold fall D" = {value}')


def test_configured_grids_read(tmp_path):
    path = configure(tmp_path, [with_hold_grid(f"[{INDEX_1}, {INDEX_2}]")])
    config, _ = load_config(path)
    assert config["grid"]["constraint_index"][CELL]["hold fall D"] == [INDEX_1, INDEX_2]


@pytest.mark.parametrize("value", ["[[0.0186, 0.51636, 0.2], [0.0186, 0.2]]", "[[0.0186, 0.2]]",
                                   '[["0.0186", "0.2"], [0.0186, 0.2]]', "[[0.0, 0.2], [0.0186, 0.2]]",
                                   "[[0.0186, 0.2], [0.0186, 0.2], [0.0186, 0.2]]"])
def test_bad_grid_refused(tmp_path, value):
    path = configure(tmp_path, [with_hold_grid(value)])
    with pytest.raises(ConfigError) as caught:
        load_config(path)
    assert str(caught.value).startswith(f'{path}: grid.constraint_index.{CELL}."hold fall D" must be two lists of '
                                        f"at least two positive slews in ns in increasing order")
    assert "\n" not in str(caught.value)


def test_grid_of_another_cell_refused(tmp_path):
    path = configure(tmp_path, [(GRID_TABLE, f'{GRID_TABLE}[grid.constraint_index.nokit_dff]\n'
                                             f'"hold fall D" = [{INDEX_1}, {INDEX_2}]\n')])
    with pytest.raises(ConfigError, match="grid.constraint_index.nokit_dff is not among the cells"):
        load_config(path)


# the written template

def test_second_grid_of_one_size_numbered(kitdata):
    header = kitdata["header"]
    kit = header["constraint_template"]
    other = [0.0186, 0.2, 0.51636, 1.263, 2.5074]
    found = constraint_templates(header, [(INDEX_1, INDEX_2), (KIT_SLEWS, KIT_SLEWS), (other, INDEX_2),
                                          (INDEX_1, INDEX_2)])
    assert [template["name"] for template in found.values()] == ["recoverfit_constraint_5x6", "CONSTRAINT_4x4",
                                                                 "recoverfit_constraint_5x6_2"]
    assert found[(tuple(other), tuple(INDEX_2))]["index_1"] == other


def test_kit_template_kept_on_the_kit_grid(kitdata, cells_config):
    header = kitdata["header"]
    kit = header["constraint_template"]
    assert constraint_template(header, kit["index_1"], kit["index_2"]) is kit
    text, _ = write_library(kitdata, [make_results(header)], cells_config, "lib")
    assert "recoverfit_constraint" not in text and text.count("lu_table_template (CONSTRAINT_4x4)") == 1


def test_template_with_added_points_read_back(kitdata, cells_config):
    header = kitdata["header"]
    text, fragments = write_library(kitdata, [on_grid(make_results(header))], cells_config, "lib")
    for written in (text, fragments[CELL]):
        library = parse_liberty(written)
        (template,) = [group for group in library.get_groups("lu_table_template")
                       if str(group.args[0]).strip('"') == "recoverfit_constraint_5x6"]
        assert [str(template[f"variable_{n}"]) for n in (1, 2)] == ["constrained_pin_transition",
                                                                    "related_pin_transition"]
        assert template.get_array("index_1")[0].tolist() == INDEX_1
        assert template.get_array("index_2")[0].tolist() == INDEX_2
        for kind, pin in (("recovery", "RESET_B"), ("removal", "RESET_B"), ("setup", "D"), ("hold", "D")):
            index_1, index_2, values = written_grid(written, CELL, pin, "CLK", f"{kind}_rising", "rise_constraint")
            assert index_1 == pytest.approx([point * NS for point in INDEX_1], rel=1e-9, abs=0)
            assert index_2 == pytest.approx([point * NS for point in INDEX_2], rel=1e-9, abs=0)
            for i, line in enumerate(values):
                assert line == pytest.approx([margin_of(kind, i, j) for j in range(6)], rel=0, abs=0.001 * PS)
    assert "rise_constraint (recoverfit_constraint_5x6)" in text
    # the kit's own template stays, as the header is written back as shipped
    assert "lu_table_template (CONSTRAINT_4x4)" in text


# the lookup between the points

def test_table_corners_all_differ():
    corners = [margin_of("setup", i, j) for i in range(5) for j in range(6)]
    assert len(set(corners)) == 30


def written(kind="setup"):
    return ([point * NS for point in INDEX_1], [point * NS for point in INDEX_2],
            [[margin_of(kind, i, j) for j in range(6)] for i in range(5)])


def weighted(weights, kind="setup"):
    return sum(weight * margin_of(kind, i, j) for (i, j), weight in weights.items())


@pytest.mark.parametrize("slews, weights", [
    # the first interval of both axes: u = (0.05 - 0.0186) / 0.0814, v = 0.5
    ((0.05, 0.0393), {(0, 0): (1 - 0.0314 / 0.0814) * 0.5, (1, 0): 0.0314 / 0.0814 * 0.5,
                     (0, 1): (1 - 0.0314 / 0.0814) * 0.5, (1, 1): 0.0314 / 0.0814 * 0.5}),
    # the last interval of both axes: u = 0.25, v = 0.75
    ((1.5741, 2.1963), {(3, 4): 0.75 * 0.25, (4, 4): 0.25 * 0.25, (3, 5): 0.75 * 0.75, (4, 5): 0.25 * 0.75}),
    # off the grid in one axis only, either one
    ((0.3, 0.2), {(1, 2): (0.51636 - 0.3) / 0.41636, (2, 2): 0.2 / 0.41636}),
    ((1.263, 0.13), {(3, 1): 0.5, (3, 2): 0.5}),
])
def test_lookup_by_hand(slews, weights):
    found = constraint_lookup(*written(), [slew * NS for slew in slews], "table")
    assert found == pytest.approx(weighted(weights), rel=0, abs=1e-6 * PS)


@pytest.mark.parametrize("slews, message", [
    ((0.0185, 0.2), "the constrained slew 0.0185 ns is outside the index of the table, 0.0186 to 2.5074 ns"),
    ((2.5075, 0.2), "the constrained slew 2.5075 ns is outside"),
    ((0.2, 0.0185), "the related slew 0.0185 ns is outside"),
    ((0.2, 2.5075), "the related slew 2.5075 ns is outside"),
    ((math.nan, 0.2), "the constrained slew nan is not a number"),
    ((0.2, "0.2"), "the related slew '0.2' is not a number"),
])
def test_lookup_outside_refused(slews, message):
    scaled = [slew * NS if isinstance(slew, float) else slew for slew in slews]
    with pytest.raises(RecoverfitError, match=message.replace(".", r"\.").replace("(", r"\(")):
        constraint_lookup(*written(), scaled, "table")


def test_lookup_on_the_last_points():
    found = constraint_lookup(*written(), [2.5074 * NS, 2.5074 * NS], "table")
    assert found == pytest.approx(margin_of("setup", 4, 5), rel=0, abs=1e-6 * PS)


# check-entry with two slews, refused before any run

@pytest.fixture
def library_file(kitdata, cells_config, tmp_path):
    text, _ = write_library(kitdata, [on_grid(make_results(kitdata["header"]))], cells_config, "lib")
    path = tmp_path / "lib.lib"
    path.write_text(text)
    return path


def never(*args, **keywords):
    raise AssertionError("the results were read, so a run would have started")


@pytest.mark.parametrize("kinds, slews, message", [
    (("setup",), (2.6, 0.2), "the constrained slew 2.6 ns is outside the index of the setup_rising "
                             "rise_constraint of sg13g2_dfrbp_1 D to CLK, 0.0186 to 2.5074 ns"),
    (("recovery", "min_pulse_width"), (0.1, 0.2), "two slews between the grid points are compared for the "
                                                  "constraint tables only"),
])
def test_check_entry_refused_before_a_run(kitdata, cells_config, library_file, tmp_path, kinds, slews, message):
    project = tomllib.loads((ROOT / "configs" / "sg13g2.toml").read_text())
    cell = Cell.from_config(CELL, cells_config[CELL])
    with pytest.raises(RecoverfitError, match=message.replace("(", r"\(").replace(".", r"\.")):
        check_entry(kitdata, cell, None, project, library_file, 0, 0, tmp_path, kinds, read_results=never,
                    slews=slews)


def test_check_entry_garbled_table_refused(kitdata, cells_config, library_file, tmp_path):
    project = tomllib.loads((ROOT / "configs" / "sg13g2.toml").read_text())
    cell = Cell.from_config(CELL, cells_config[CELL])
    text = library_file.read_text()
    # one row of the hold table cut short
    start = text.index("timing_type : hold_rising;")
    row = text.index('"', text.index("values", start))
    end = text.index(",", row)
    library_file.write_text(text[:row + 1] + text[end + 1:])
    with pytest.raises(RecoverfitError, match="values row 0 has 5 entries where index_2 has 6"):
        check_entry(kitdata, cell, None, project, library_file, 0, 0, tmp_path, ("hold",), read_results=never,
                    slews=(0.1, 0.2))


# the study's errors and report

FLOORS = {"recovery rise RESET_B": 5 * PS, "hold rise D": 2 * PS, "setup rise D": 2 * PS}
CELL_GRID = {"index_1": [0.0186, 0.51636], "index_2": [0.0186, 0.51636]}


def study_rows(measured):
    """One cell of the grid, [0.0186, 0.51636] by [0.0186, 0.51636] ns: centre lookups 60 ps for recovery, 20 ps
    for hold and 110 ps for setup."""
    tables = {"recovery rise RESET_B": [[50 * PS, 40 * PS], [90 * PS, 60 * PS]],
              "hold rise D": [[10 * PS, 30 * PS], [14 * PS, 26 * PS]],
              "setup rise D": [[100 * PS, 90 * PS], [140 * PS, 110 * PS]]}
    mid = {key: [[value * PS]] for key, value in measured.items()}
    return constraint_errors(tables, mid, {key: CELL_GRID for key in tables}, FLOORS)


@pytest.mark.parametrize("recovery, hold, setup, beyond", [
    (65.01, 20, 110, ["recovery rise RESET_B"]),   # the floor of 5 ps, just past above and below
    (64.99, 20, 110, []),
    (54.99, 20, 110, ["recovery rise RESET_B"]),
    (55.01, 20, 110, []),
    (60, 22.01, 110, ["hold rise D"]),             # the floor of 2 ps
    (60, 21.99, 110, []),
    (60, 17.99, 110, ["hold rise D"]),
    (60, 20, 115.79, ["setup rise D"]),            # 5% of 115.79 is 5.7895, and 5.79 off
    (60, 20, 115.78, []),
    (60, 20, 104.76, ["setup rise D"]),            # 5% of 104.76 is 5.238, and 5.24 off
    (60, 20, 104.77, []),
])
def test_study_bound_by_kind(recovery, hold, setup, beyond):
    rows = study_rows({"recovery rise RESET_B": recovery, "hold rise D": hold, "setup rise D": setup})
    centre = {row["table"]: row["table_value"] for row in rows}
    assert centre == pytest.approx({"recovery rise RESET_B": 60 * PS, "hold rise D": 20 * PS, "setup rise D": 110 * PS},
                                   rel=0, abs=1e-6 * PS)
    assert [row["table"] for row in rows if abs(row["error"]) > row["bound"]] == beyond
    assert all(row["interval"] == (0, 0) for row in rows)
    assert [value for row in rows for value in (row["constrained"], row["related"])] == pytest.approx(
        [0.26748] * 6, rel=1e-12, abs=0)


def report_results(first, second):
    """The hold table on two intervals of the related axis, its error larger in the first or in the second, and
    the setup table on one cell of the kit's first points, within its bound."""
    grids = {"hold rise D": {"index_1": [0.0186, 0.51636], "index_2": [0.0186, 0.51636, 2.5074]},
             "setup rise D": CELL_GRID}
    tables = {"hold rise D": [[10 * PS, 30 * PS, 50 * PS], [14 * PS, 26 * PS, 60 * PS]],
              "setup rise D": [[100 * PS, 90 * PS], [140 * PS, 110 * PS]]}
    # lookups at the centres: 20 ps and 41.5 ps for hold, 110 ps for setup
    measured = {"hold rise D": [[(20 - first) * PS, (41.5 - second) * PS]], "setup rise D": [[111 * PS]]}
    rows = constraint_errors(tables, measured, grids, FLOORS)
    results = {"cell": CELL, "corner": {"name": "tt"}, "run_id": "tt-1",
               "constraints": [{"kind": "hold", "edge": "rise", "pin": "D", **grids["hold rise D"]},
                               {"kind": "setup", "edge": "rise", "pin": "D", **grids["setup rise D"]}]}
    return results, rows


@pytest.mark.parametrize("first, second", [(9, 3), (3, 9)])
def test_report_takes_the_worst_point(first, second):
    results, rows = report_results(first, second)
    report = constraint_grid_report(results, rows, SimpleNamespace(runs=7))
    assert "made 7 ngspice runs, and 2 of 3 points were beyond the bound" in report
    worst = max(first, second)
    place = "0.2675, 0.2675" if first > second else "0.2675, 1.512"
    assert f"| hold rise D | 2 by 3 | {place} |" in report
    assert f"| +{worst:.1f} | {worst / 2:.2f} | 2 of 2 |" in report
    assert "| setup rise D | 2 by 2 | 0.2675, 0.2675 | 111.0 | 110.0 | -1.0 | 0.18 | 0 of 1 |" in report
    # every point beyond the bound is listed, in the order of the rows
    assert (f"| hold rise D | 0.2675, 0.2675 | {20 - first:.1f} | 20.0 | +{first:.1f} | {first / 2:.2f} |\n"
            f"| hold rise D | 0.2675, 1.512 | {41.5 - second:.1f} | 41.5 | +{second:.1f} | {second / 2:.2f} |") in report


def test_study_searches_the_centres(monkeypatch, kitdata, cells_config):
    """Each table's study grid is the centres of its own grid in the results, the bench keeps the kit's template
    (whose first slew is the store pulse's), and each centre search is compared with the lookup of its table."""
    cell = Cell.from_config(CELL, cells_config[CELL])
    seen = {}

    def wavefront(pool, context, tables, seeds):
        seen["header"] = context.header
        seen["tau"] = context.tau
        seen["grids"] = {table_name(table): table["index"] for table in tables}
        # each table's centre search 3 ps under its lookup, but setup 8 ps under
        return {table_name(table): {(i, j): {"margin": centre(table, i, j) - (8 if table["kind"] == "setup" else 3)
                                             * PS}
                                    for i in range(len(table["index"]["index_1"]))
                                    for j in range(len(table["index"]["index_2"]))}
                for table in tables}

    def centre(table, i, j):
        index_1, index_2 = grid_of(table["kind"])
        values = [[surface(table["kind"], x, y) for y in index_2] for x in index_1]
        return grid.bilinear(index_1, index_2, values, (index_1[i] + index_1[i + 1]) / 2,
                             (index_2[j] + index_2[j + 1]) / 2)

    def surface(kind, x, y):
        base = {"recovery": 300, "removal": -70, "setup": 60, "hold": -20}[kind]
        return (base + 150 * x - 40 * y + 30 * x * y + 11 * x * x - 7 * y * y) * PS

    def grid_of(kind):
        # hold on a grid of its own, the kit's related points, so that the study must take each table's
        return (INDEX_1, KIT_SLEWS) if kind == "hold" else (INDEX_1, INDEX_2)

    monkeypatch.setattr(grid, "Pool", ImmediatePool)
    monkeypatch.setattr(grid, "constraint_wavefront", wavefront)
    results = {**on_grid(make_results(kitdata["header"])), "tau": 181e-12}
    for record in results["constraints"]:
        record["index_1"], record["index_2"] = grid_of(record["kind"])
        record["entries"] = [{"row": r, "column": c, "margin": surface(record["kind"], x, y)}
                             for r, x in enumerate(record["index_1"]) for c, y in enumerate(record["index_2"])]
    planned = {table_name(table) for table in constraint_tables(cell)}
    assert planned == {table_name(record) for record in results["constraints"]}
    rows, _ = grid.constraint_grid_study(kitdata, cell, None, "", {}, "build", 1, results)
    assert seen["header"] is kitdata["header"] and seen["tau"] == 181e-12
    assert seen["grids"]["hold rise D"] == {"index_1": pytest.approx(grid.midpoints(INDEX_1), rel=1e-12, abs=0),
                                            "index_2": pytest.approx(grid.midpoints(KIT_SLEWS), rel=1e-12, abs=0)}
    assert seen["grids"]["setup fall D"]["index_2"] == pytest.approx(grid.midpoints(INDEX_2), rel=1e-12, abs=0)
    assert len(rows) == 2 * 4 * 3 + 4 * 4 * 5
    for row in rows:
        expected = 8 if row["table"].startswith("setup") else 3
        assert row["error"] == pytest.approx(expected * PS, rel=0, abs=1e-6 * PS)
