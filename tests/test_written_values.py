import json
import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

import recoverfit.characterise
import recoverfit.check
import recoverfit.cli
import recoverfit.grid
import recoverfit.report
from recoverfit.cli import library_path, main
from recoverfit.compare import compare_report
from recoverfit.errors import RecoverfitError
from recoverfit.kit import kit_stage, load_kit
from recoverfit.liberty import write_library
from tests.test_compare import OLD, library
from tests.test_environment import REFUSED, read_only  # noqa: F401, the fixture
from tests.test_inputs import complete
from tests.test_liberty import make_results
from tests.test_stages import fake_ngspice  # noqa: F401, the fixture

ROOT = Path(__file__).parents[1]
CONFIG = ROOT / "configs" / "sg13g2.toml"
CELL = "sg13g2_dfrbp_1"
OTHER = "sg13g2_dfrbp_2"
TT = {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temp": 25.0}
SS = {"name": "ss_1p08", "process": "ss", "section": "mos_ss", "vdd": 1.08, "temp": 125.0}
NOT_FINITE = [math.nan, math.inf, -math.inf]


@pytest.fixture(scope="module")
def cells_config():
    return tomllib.loads((ROOT / "configs" / "cells.toml").read_text())


@pytest.fixture(scope="module")
def built(tmp_path_factory, cells_config):
    """A build folder with the kit stage of two cells and the tt results of the first."""
    build = tmp_path_factory.mktemp("values") / "build"
    kit_stage(load_kit("ihp-sg13g2"), cells_config, [CELL, OTHER], build)
    put(build, "tt", CELL, results_of(build))
    return build


def kitdata_of(build):
    return json.loads((build / "kit.json").read_text())


def results_of(build, corner=TT, cell=CELL):
    return complete(make_results(kitdata_of(build)["header"], corner=corner, cell=cell))


def put(build, corner, cell, results):
    path = build / "results" / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results))
    return path


@pytest.fixture
def build(built, tmp_path):
    target = tmp_path / "build"
    shutil.copytree(built, target)
    return target


def run(build, capsys, *arguments):
    code = main(["--config", str(CONFIG), "--build", str(build), *arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def one_line(error):
    return error.count("\n") == 1 and "Traceback" not in error


# values that are not finite numbers, written

def constraint_entry(results, value):
    recovery = next(table for table in results["constraints"] if table["kind"] == "recovery")
    next(entry for entry in recovery["entries"] if (entry["row"], entry["column"]) == (1, 2))["margin"] = value


def delay_entry(results, value):
    results["edges"]["Q"]["rising_edge"]["fall"]["delay"][3][5] = value


def pulse_entry(results, value):
    table = next(table for table in results["pulses"] if (table["pin"], table["sense"]) == ("CLK", "low"))
    next(entry for entry in table["entries"] if entry["row"] == 2)["width"] = value


def capacitance(results, value):
    results["capacitance"]["D"]["fall"] = value


def supply(results, value):
    results["corner"]["vdd"] = value


@pytest.mark.parametrize("value", NOT_FINITE, ids=["nan", "inf", "-inf"])
@pytest.mark.parametrize("change, says", [
    (constraint_entry, r'pin \(RESET_B\), timing related_pin "CLK" timing_type recovery_rising, '
                       r'rise_constraint \(CONSTRAINT_4x4\): entry \(1, 2\) of values is '),
    (delay_entry, r'pin \(Q\), timing related_pin "CLK" timing_type rising_edge, '
                  r'cell_fall \(TIMING_DELAY_7x7ds1\): entry \(3, 5\) of values is '),
    (pulse_entry, r'pin \(CLK\), timing related_pin "CLK" timing_type min_pulse_width, '
                  r'fall_constraint \(\w+\): entry \(0, 2\) of values is '),
    (capacitance, r"pin \(D\): capacitance is "),
    (supply, r"library \(recoverfit_sg13g2_tt\): nom_voltage is "),
], ids=["constraint", "delay", "pulse width", "capacitance", "supply"])
def test_writer_refuses_a_value_that_is_not_finite(built, cells_config, change, says, value):
    results = results_of(built)
    change(results, value)
    with pytest.raises(RecoverfitError) as caught:
        write_library(kitdata_of(built), [results], cells_config, "recoverfit_sg13g2_tt")
    message = str(caught.value)
    assert re.search(says + re.escape(f"{value!r}, not a finite number"), message), message
    assert "\n" not in message
    if change is not supply:
        assert message.startswith(f"library (recoverfit_sg13g2_tt), cell ({CELL}), ")


def test_liberty_writes_nothing_from_a_nan_result(build, capsys):
    results = results_of(build)
    constraint_entry(results, math.nan)
    put(build, "tt", CELL, results)
    code, _, error = run(build, capsys, "liberty", "--cell", CELL)
    assert code == 2 and one_line(error)
    assert error == refusal(build / "results" / "tt" / f"{CELL}.json",
                            "constraints[0].entries[10].margin must be a number, not NaN")
    assert not (build / "liberty").exists()


# a value that is not finite in a library compared

def compared(tmp_path, old, new):
    paths = []
    for name, table in (("old.lib", old), ("new.lib", new)):
        paths.append(tmp_path / name)
        paths[-1].write_text(library(table))
    return compare_report(*paths, "t")


@pytest.mark.parametrize("value", NOT_FINITE, ids=["nan", "inf", "-inf"])
@pytest.mark.parametrize("side", ["new", "old"])
def test_entry_not_finite_counted_beyond_every_limit(tmp_path, side, value):
    broken = [[0.1, 0.05], [value, -0.03]]
    text, entries = compared(tmp_path, *((OLD, broken) if side == "new" else (broken, OLD)))
    entry, = [entry for entry in entries if entry["place"] == (1, 0) and entry["kind"] == "recovery"]
    assert entry["tenths"] == math.inf and not entry["finite"]
    row, = [line for line in text.splitlines() if line.startswith("| recovery")]
    assert row.split(" | ")[2:4] == ["1", "inf"]
    assert "rise_constraint (1, 0)" in row
    assert "1 of 5 entries lie more than a tenth of their bound" in text
    assert "1 of them is not a finite number in the old or the new library, and counted beyond every limit: " \
           "sg13g2_dfrbp_1 RESET_B CLK recovery_rising rise_constraint (1, 0): " in text


@pytest.mark.parametrize("broken_at, moved_at", [((0, 0), (1, 1)), ((1, 1), (0, 0))])
def test_entry_not_finite_is_the_largest_in_either_place(tmp_path, broken_at, moved_at):
    # 2 ps is 4 tenths of the 5 ps bound of either entry, well past a tenth but finite
    new = [row[:] for row in OLD]
    new[broken_at[0]][broken_at[1]] = math.nan
    new[moved_at[0]][moved_at[1]] += 0.002
    text, _ = compared(tmp_path, OLD, new)
    row, = [line for line in text.splitlines() if line.startswith("| recovery")]
    assert f"rise_constraint ({broken_at[0]}, {broken_at[1]}): " in row
    assert row.split(" | ")[2:4] == ["2", "inf"]
    assert "2 of 5 entries lie more than a tenth" in text


# tables and entries in one library only

EXTRA = ('pin (D) { direction : input; timing () { related_pin : "CLK"; timing_type : setup_rising; '
         'rise_constraint (constraint_template) { index_1 ("0.0186, 0.1"); index_2 ("0.0186, 0.1"); '
         'values ("0.09, 0.08", "0.07, 0.06"); } } }')


def one_library(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_entries_in_one_library_only_refused(tmp_path):
    narrow = library(OLD, extra=EXTRA.replace('index_2 ("0.0186, 0.1")', 'index_2 ("0.0186")')
                     .replace('"0.09, 0.08", "0.07, 0.06"', '"0.09", "0.07"'))
    old = one_library(tmp_path, "old.lib", library(OLD, extra=EXTRA))
    new = one_library(tmp_path, "new.lib", narrow)
    with pytest.raises(RecoverfitError, match=re.escape(
            "differ in their tables: sg13g2_dfrbp_1 D CLK setup_rising rise_constraint 2 by 2 in the old library "
            "and 2 by 1 in the new")):
        compare_report(old, new, "t")


def test_entries_on_another_index_refused(tmp_path):
    old = one_library(tmp_path, "old.lib", library(OLD, extra=EXTRA))
    new = one_library(tmp_path, "new.lib", library(OLD, extra=EXTRA.replace('index_1 ("0.0186, 0.1")',
                                                                             'index_1 ("0.0186, 0.2")')))
    with pytest.raises(RecoverfitError, match=re.escape(
            "differ in their tables: sg13g2_dfrbp_1 D CLK setup_rising rise_constraint on another index in each "
            "library")):
        compare_report(old, new, "t")


def test_tables_only_in_either_library_counted(tmp_path):
    extra = "".join(EXTRA.replace("pin (D)", f"pin (D{number})") for number in range(4))
    old = one_library(tmp_path, "old.lib", library(OLD, extra=extra))
    new = one_library(tmp_path, "new.lib", library(OLD, extra=EXTRA.replace("pin (D)", "pin (SCD)")))
    with pytest.raises(RecoverfitError, match=re.escape(
            "sg13g2_dfrbp_1 D0 CLK setup_rising rise_constraint only in the old library, ") + r".* and 2 more$"):
        compare_report(old, new, "t")


def test_table_written_twice_refused(tmp_path):
    old = one_library(tmp_path, "old.lib", library(OLD, extra=EXTRA))
    new = one_library(tmp_path, "new.lib", library(OLD, extra=EXTRA + EXTRA))
    with pytest.raises(RecoverfitError, match=re.escape(
            f"{new}: sg13g2_dfrbp_1 D CLK setup_rising rise_constraint is written twice")):
        compare_report(old, new, "t")


# results read by path: the cell of the name, the corner of the folder and its definition

def another_cell(results):
    results["cell"] = OTHER


def another_corner(results):
    results["corner"] = dict(SS)


def defined(key, value):
    def change(results):
        results["corner"][key] = value
    return change


def refusal(path, says):
    return (f"recoverfit: {path}: {says}: run 'recoverfit --build {path.parents[2]} characterise --corner tt --cell "
            f"{CELL}' again\n")


CHANGES = [
    (another_cell, f"cell is '{OTHER}', not '{CELL}' of its name"),
    (another_corner, "corner.name is 'ss_1p08', not 'tt' of its folder; corner.process is 'ss', not 'tt' of "
                     "corners.tt in the configuration; corner.vdd is 1.08, not 1.2 of corners.tt in the "
                     "configuration; corner.temp is 125.0, not 25 of corners.tt in the configuration"),
    (defined("process", "ss"), "corner.process is 'ss', not 'tt' of corners.tt in the configuration"),
    (defined("vdd", 1.08), "corner.vdd is 1.08, not 1.2 of corners.tt in the configuration"),
    (defined("temp", 125.0), "corner.temp is 125.0, not 25 of corners.tt in the configuration"),
    (defined("vdd", "1.2"), "corner.vdd is '1.2', not 1.2 of corners.tt in the configuration"),
]
CHANGE_IDS = ["another cell", "another corner", "another process", "another vdd", "another temp", "vdd as text"]


@pytest.fixture
def nothing_simulated(monkeypatch):
    def refuse(*args, **keywords):
        raise AssertionError("reached a simulation")

    for module, name in ((recoverfit.grid, "grid_study"), (recoverfit.grid, "pulse_grid_study"),
                         (recoverfit.check, "Runner"), (recoverfit.characterise, "characterise")):
        monkeypatch.setattr(module, name, refuse)


@pytest.mark.parametrize("change, says", CHANGES, ids=CHANGE_IDS)
@pytest.mark.parametrize("command", [["liberty"], ["report"], ["grid"], ["pulse-grid"],
                                     ["check-entry", "--row", "0"]], ids=lambda command: command[0])
def test_results_of_another_cell_or_corner_refused(build, capsys, fake_ngspice, nothing_simulated, change, says,
                                                    command):
    results = results_of(build)
    if command[0] == "check-entry":
        # check-entry reads the results after the written tables
        put(build, "tt", CELL, results)
        assert run(build, capsys, "liberty", "--cell", CELL)[0] == 0
        written = build / "liberty" / "tt"
        shutil.copy(written / "partial" / "recoverfit_sg13g2_tt_partial.lib", written / "recoverfit_sg13g2_tt.lib")
    change(results)
    path = put(build, "tt", CELL, results)
    code, _, error = run(build, capsys, *command, "--cell", CELL, *(["--workers", "1"] if "grid" in command[0]
                                                                      else []))
    assert code == 2 and one_line(error)
    assert error == refusal(path, says)
    if command[0] != "check-entry":
        assert not (build / "liberty").exists()
    assert not (build / "reports").exists()


@pytest.mark.parametrize("change, says", CHANGES, ids=CHANGE_IDS)
def test_seed_of_another_cell_or_corner_refused(build, capsys, fake_ngspice, nothing_simulated, change, says):
    results = results_of(build)
    change(results)
    path = put(build, "tt", CELL, results)
    code, _, error = run(build, capsys, "characterise", "--corner", "ss_1p08", "--seed-corner", "tt", "--cell", CELL,
                         "--workers", "1")
    assert code == 2 and one_line(error)
    assert error == refusal(path, says)
    assert not (build / "runs").exists()


def test_results_under_a_corner_not_configured_refused(build, capsys, fake_ngspice, nothing_simulated):
    path = put(build, "nocorner", CELL, {**results_of(build), "corner": {**TT, "name": "nocorner"}})
    code, _, error = run(build, capsys, "characterise", "--corner", "ss_1p08", "--seed-corner", "nocorner",
                         "--cell", CELL, "--workers", "1")
    assert code == 2 and one_line(error)
    assert error == (f"recoverfit: --seed-corner nocorner is not among the corners of {CONFIG} (tt, ss_1p08)\n")
    assert path.is_file()


def test_second_cell_refused_before_the_first_is_reported(build, capsys, monkeypatch):
    monkeypatch.setattr(recoverfit.report, "criteria_report", lambda results: "report\n")
    path = put(build, "tt", OTHER, results_of(build, cell=CELL))
    code, _, error = run(build, capsys, "report", "--cell", CELL, "--cell", OTHER)
    assert code == 2 and error.startswith(f"recoverfit: {path}: cell is '{CELL}', not '{OTHER}' of its name")
    assert not (build / "reports").exists()


# a library of chosen cells

def partial_library(build):
    return build / "liberty" / "tt" / "partial" / "recoverfit_sg13g2_tt_partial.lib"


def every_cell_and_sample(build):
    written = {}
    for sample in (False, True):
        path = library_path(build, "tt", sample)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"every cell, sample {sample}\n")
        written[path] = path.read_text()
    return written


@pytest.mark.parametrize("sample", [[], ["--sample"]], ids=["cell", "cell and sample"])
def test_chosen_cells_written_to_a_library_of_their_own(build, capsys, sample):
    before = every_cell_and_sample(build)
    code, out, _ = run(build, capsys, "liberty", "--cell", CELL, *sample)
    assert code == 0
    assert {path: path.read_text() for path in before} == before
    assert not (build / "liberty" / "tt" / "cells").exists()
    assert not (build / "liberty" / "tt" / "sample" / "cells").exists()
    partial = partial_library(build)
    assert "library (recoverfit_sg13g2_tt_partial)" in partial.read_text()
    assert (partial.parent / "cells" / f"{CELL}.lib").is_file()
    assert out == f"liberty tt: {partial}, and each cell alone in {partial.parent / 'cells'}\n"
    assert library_path(build, "tt", partial=True) == partial


def test_all_with_a_cell_writes_where_liberty_does(build, capsys, monkeypatch, fake_ngspice):
    before = every_cell_and_sample(build)
    monkeypatch.setattr(recoverfit.cli, "command_kit", lambda *args: None)
    monkeypatch.setattr(recoverfit.cli, "command_characterise", lambda *args: None)
    monkeypatch.setattr(recoverfit.cli, "command_report", lambda *args: None)
    code, out, _ = run(build, capsys, "all", "--cell", CELL, "--workers", "1")
    assert code == 0
    assert {path: path.read_text() for path in before} == before
    partial = partial_library(build)
    assert f"liberty tt: {partial}, and each cell alone in {partial.parent / 'cells'}\n" in out
    assert partial.is_file()


def test_all_with_a_cell_checks_the_folder_it_writes(build, capsys, monkeypatch, read_only, fake_ngspice):
    monkeypatch.setattr(recoverfit.cli, "command_kit", lambda *args: pytest.fail("ran"))
    partial = partial_library(build).parent
    read_only(partial)
    code, _, error = run(build, capsys, "all", "--cell", CELL, "--workers", "1")
    assert code == 2
    assert re.fullmatch(f"recoverfit: cannot write in {re.escape(str(partial))}: {REFUSED}\n", error)


@pytest.mark.parametrize("command", [["characterise"], ["liberty"], ["report"], ["grid"], ["pulse-grid"], ["all"],
                                     ["check-entry", "--row", "0"]], ids=lambda command: command[0])
def test_repeated_cell_refused(build, capsys, monkeypatch, fake_ngspice, nothing_simulated, command):
    monkeypatch.setattr(recoverfit.cli, "command_kit", lambda *args: pytest.fail("ran"))
    code, _, error = run(build, capsys, *command, "--cell", CELL, "--cell", OTHER, "--cell", CELL)
    assert code == 2
    assert error == f"recoverfit: --cell {CELL} is given more than once\n"
    assert not (build / "liberty").exists() and not (build / "reports").exists()


# garbled tables in a written library

GARBLES = [
    (lambda text: text.replace('"0.3, 0.31, 0.32, 0.33"', '"0.3, 0.31x, 0.32, 0.33"'),
     "values row 0 holds '0.31x', which is not a number"),
    (lambda text: text.replace('"0.3, 0.31, 0.32, 0.33"', '"0.3, 0.31, 0.32"'),
     "values row 0 has 3 entries where index_2 has 4"),
    (lambda text: text.replace('"0.3, 0.31, 0.32, 0.33"', '"0.3 0.31, 0.32, 0.33"'),
     "values row 0 holds '0.3 0.31', which is not a number"),
    (lambda text: text.replace('"0.3, 0.31, 0.32, 0.33", \\\n', ""),
     "it has 3 rows of values where index_1 has 4 points"),
]
GARBLE_IDS = ["letter", "short row", "no comma", "row missing"]


@pytest.fixture
def written(built, cells_config):
    text, _ = write_library(kitdata_of(built), [results_of(built)], cells_config, "recoverfit_sg13g2_tt")
    assert text.count('"0.3, 0.31, 0.32, 0.33"') == 1
    return text


def garble_recovery(text, garble):
    """The garble applied to the recovery table of RESET_B alone."""
    start = text.index("timing_type : recovery_rising;")
    end = text.index("}", text.index("values (", start))
    changed = garble(text[start:end])
    assert changed != text[start:end]
    return text[:start] + changed + text[end:]


@pytest.mark.parametrize("garble, says", GARBLES, ids=GARBLE_IDS)
@pytest.mark.parametrize("side", ["old", "new"])
def test_compare_names_a_garbled_table(build, capsys, written, garble, says, side):
    paths = {name: build / f"{name}.lib" for name in ("old", "new")}
    for name, path in paths.items():
        path.write_text(garble_recovery(written, garble) if name == side else written)
    code, _, error = run(build, capsys, "compare", "--old", str(paths["old"]), "--new", str(paths["new"]))
    assert code == 2 and one_line(error)
    assert error == (f"recoverfit: {paths[side]}: cell {CELL}, pin RESET_B, timing group recovery_rising of CLK, "
                     f"table rise_constraint: {says}\n")


@pytest.mark.parametrize("garble, says", GARBLES + [
    (lambda text: text.replace('"0.3, 0.31, 0.32, 0.33"', '"0.3, nan, 0.32, 0.33"'), "holds nan at entry 0, 1")],
    ids=GARBLE_IDS + ["nan"])
def test_check_entry_names_a_garbled_table(build, capsys, monkeypatch, fake_ngspice, written, garble, says):
    monkeypatch.setattr(recoverfit.check, "Runner", lambda *args: pytest.fail("ran"))
    path = build / "written.lib"
    path.write_text(garble_recovery(written, garble))
    code, _, error = run(build, capsys, "check-entry", "--row", "0", "--kind", "recovery", "--liberty", str(path))
    assert code == 2 and one_line(error)
    assert error.startswith(f"recoverfit: {path}: the recovery_rising rise_constraint of {CELL} RESET_B to CLK ")
    assert error.endswith(f"{says}\n")


# compare on a build folder that cannot be written

def test_compare_refuses_a_reports_folder_it_cannot_write(build, capsys, read_only):
    read_only(build / "reports")
    code, _, error = run(build, capsys, "compare", "--old", str(build / "absent.lib"), "--new",
                         str(build / "absent.lib"))
    assert code == 2
    assert re.fullmatch(f"recoverfit: cannot write in {re.escape(str(build / 'reports'))}: {REFUSED}\n", error)


def test_kit_report_refuses_a_reports_folder_it_cannot_write(build, capsys, read_only):
    read_only(build / "reports")
    code, _, error = run(build, capsys, "kit-report", "--reference", str(build / "absent.csv"))
    assert code == 2
    assert re.fullmatch(f"recoverfit: cannot write in {re.escape(str(build / 'reports'))}: {REFUSED}\n", error)
