import json
import math
import shutil
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

import recoverfit.characterise
from recoverfit.cli import main, stage_command
from recoverfit.errors import RecoverfitError
from recoverfit.kit import kit_stage, load_kit
from tests.test_config import configure
from tests.test_liberty import make_results, with_constraint_grids, with_pulse_index

ROOT = Path(__file__).parents[1]
CONFIG = ROOT / "configs" / "sg13g2.toml"
CELL = "sg13g2_dfrbp_1"
LATCH = "sg13g2_dlhrq_1"
TT = {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temp": 25.0}
PS = 1e-12
# the rows of the configured grid of the first constraint table of CELL
RECOVERY_ROWS = len(tomllib.loads(CONFIG.read_text())["grid"]["constraint_index"][CELL]["recovery rise RESET_B"][0])


def complete(results):
    """make_results with every part that a criteria report and a seeded characterisation read: the runs and
    bounds of each entry, two side states on the recovery entries, a pruned one on the removal entries, a checked
    history on the hold entries, and the side states of the pulse widths."""
    for record in results["constraints"]:
        record["criterion"] = {"name": "glitch"}
        for entry in record["entries"]:
            entry.update(bound_pass_fail=["Q"], bound_margin=["Q_N"], runs_pass_fail=7, runs_margin=4)
            if record["kind"] == "recovery":
                entry["sides"] = {"from 0": {"pass_fail": entry["pass_fail"], "margin": entry["margin"]},
                                  "from 1": {"pass_fail": entry["pass_fail"] - 3 * PS,
                                             "margin": entry["margin"] - 3 * PS}}
            elif record["kind"] == "removal":
                entry["sides"] = {"from 0": {"pass_fail": entry["pass_fail"], "margin": entry["margin"]},
                                  "from 1": {"pruned": True, "lead": 2.5, "runs_pass_fail": 1, "runs_margin": 1}}
            elif record["kind"] == "hold":
                entry["conditioning"] = {"measure": "excursion", "output": "Q", "slope": None, "estimate": 0.0,
                                         "ill_conditioned": False}
                values = {"pass_fail": entry["pass_fail"], "margin": entry["margin"]}
                entry["sides"] = {"opened stored": values,
                                  "opened other": {"checked": True, "passed_at": values, "runs_pass_fail": 1,
                                                   "runs_margin": 1}}
    for record in results["pulses"]:
        for entry in record["entries"]:
            entry["sides"] = {f"stored {state}": {"width": entry["width"] - state * PS, "slew_limited": False,
                                                  "runs": 9} for state in (0, 1)}
    results.update(tau=180.9e-12, stats={"runs": 120, "processes": 40, "cached": 3, "unreadable": 0,
                                         "cpu_seconds": 96.0, "minutes": 1.5, "workers": 1})
    return results


@pytest.fixture(scope="module")
def finished(tmp_path_factory):
    """A build folder with the kit stage of two cells and complete tt results of one."""
    build = tmp_path_factory.mktemp("inputs") / "build"
    cells = tomllib.loads((ROOT / "configs" / "cells.toml").read_text())
    kitdata = kit_stage(load_kit("ihp-sg13g2"), cells, [CELL, LATCH], build)
    configured = tomllib.loads(CONFIG.read_text())
    results = complete(with_pulse_index(with_constraint_grids(make_results(kitdata["header"], corner=TT), configured),
                                        configured["grid"]["pulse_index_1"]))
    path = build / "results" / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(results))
    return build


@pytest.fixture
def build(finished, tmp_path):
    target = tmp_path / "build"
    shutil.copytree(finished, target)
    return target


@pytest.fixture
def nothing_runs(monkeypatch, tmp_path):
    """An ngspice on PATH that no test may start, and a characterisation that fails the test if reached."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")

    def refuse(*args, **keywords):
        raise AssertionError(f"a process started: {args}")

    monkeypatch.setattr(subprocess, "Popen", refuse)
    monkeypatch.setattr(recoverfit.characterise, "characterise", lambda *args, **keywords: pytest.fail("ran"))


def results_path(build, cell=CELL, corner="tt"):
    return build / "results" / corner / f"{cell}.json"


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def refused(capsys, *arguments, config=CONFIG):
    """The one error line of a command that must stop with status 2."""
    code = main(["--config", str(config), *map(str, arguments)])
    error = capsys.readouterr().err
    assert code == 2 and error.count("\n") == 1 and "Traceback" not in error, error
    return error


def seeded(build, capsys):
    error = refused(capsys, "--build", build, "characterise", "--cell", CELL, "--workers", "1", "--corner",
                    "ss_1p08", "--seed-corner", "tt")
    assert not (build / "runs").exists()
    return error


def again(build, stage):
    return f"run 'recoverfit --build {build} {stage}' again\n"


def rerun_tt(build, cell=CELL):
    return again(build, f"characterise --corner tt --cell {cell}")


# damaged values of a seed, refused before the first run

def test_complete_seed_accepted(build, capsys, monkeypatch, nothing_runs):
    seeds = []

    def characterise(*args, seed=None, **keywords):
        seeds.append(seed)
        raise RecoverfitError("stopped after the call")

    monkeypatch.setattr(recoverfit.characterise, "characterise", characterise)
    error = refused(capsys, "--build", build, "characterise", "--cell", CELL, "--workers", "1", "--corner",
                    "ss_1p08", "--seed-corner", "tt")
    assert error == "recoverfit: stopped after the call\n"
    assert seeds == [json.loads(results_path(build).read_text())]


def set_key(*keys, value):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        data[keys[-1]] = value
    return change


def drop_key(*keys):
    def change(data):
        for key in keys[:-1]:
            data = data[key]
        del data[keys[-1]]
    return change


@pytest.mark.parametrize("change, says", [
    (set_key("stats", value={}), "stats.runs is missing; stats.cpu_seconds is missing"),
    (drop_key("stats", "cpu_seconds"), "stats.cpu_seconds is missing"),
    (set_key("stats", "minutes", value=-1.0), "stats.minutes must be a number of 0 or more, not -1.0"),
    (drop_key("constraints", 2, "entries", 0, "runs_pass_fail"), "constraints[2].entries[0].runs_pass_fail is missing"),
    (drop_key("pulses", 1, "entries", 4, "sides", "stored 1", "runs"),
     'pulses[1].entries[4].sides["stored 1"].runs is missing'),
    (drop_key("pulses", 2, "entries", 3, "sides"), "pulses[2].entries[3].sides is missing"),
], ids=["stats empty", "stats without cpu_seconds", "negative minutes", "runs missing", "pulse runs missing",
        "pulse sides missing"])
def test_seed_values_refused(build, capsys, nothing_runs, change, says):
    edit(results_path(build), change)
    assert seeded(build, capsys) == f"recoverfit: {results_path(build)}: cannot seed {CELL}: {says}\n"


@pytest.mark.parametrize("change, says", [
    (set_key("tau", value=math.nan), "tau is NaN"),
    (set_key("tau", value=-180e-12), "tau must be a positive number, not -1.8e-10"),
    (set_key("tau", value=math.inf), "tau is Infinity"),
    (set_key("constraints", 0, "entries", 3, "pass_fail", value="-30e-12"),
     'constraints[0].entries[3].pass_fail must be a number, not "-30e-12"'),
    (set_key("constraints", 0, "entries", 3, "sides", "from 1", "margin", value="-30e-12"),
     'constraints[0].entries[3].sides["from 1"].margin must be a number, not "-30e-12"'),
    (set_key("constraints", 1, "entries", 2, "sides", "from 1", "lead", value=math.nan),
     'constraints[1].entries[2].sides["from 1"].lead must be a positive number, not NaN'),
    (set_key("constraints", 4, "entries", 0, "margin", value=-math.inf),
     "constraints[4].entries[0].margin must be a number, not -Infinity"),
    (set_key("constraints", 4, "entries", 1, "sides", "opened other", "passed_at", "margin", value="-30e-12"),
     'constraints[4].entries[1].sides["opened other"].passed_at.margin must be a number, not "-30e-12"'),
    (set_key("pulses", 0, "entries", 0, "sides", "stored 0", "width", value="81e-12"),
     'pulses[0].entries[0].sides["stored 0"].width must be a positive number, not "81e-12"'),
    (set_key("pulses", 2, "entries", 1, "width", value=-81e-12),
     "pulses[2].entries[1].width must be a positive number, not -8.1e-11"),
    (set_key("constraints", 0, "entries", 5, "runs_margin", value=None),
     "constraints[0].entries[5].runs_margin must be a whole number of 0 or more, not null"),
    (set_key("pulses", 0, "entries", 0, "sides", "stored 0", "runs", value=1.5),
     'pulses[0].entries[0].sides["stored 0"].runs must be a whole number of 0 or more, not 1.5'),
    (drop_key("pulses", 1, "entries", 4, "sides", "stored 1"), 'pulses[1].entries[4].sides["stored 1"] is missing'),
], ids=["nan tau", "negative tau", "infinite tau", "text pass_fail", "text side margin", "nan lead",
        "infinite margin", "text checked margin", "text width", "negative width", "null runs", "runs not whole", "pulse side missing"])
def test_seed_tables_refused(build, capsys, nothing_runs, change, says):
    edit(results_path(build), change)
    assert seeded(build, capsys) == f"recoverfit: {results_path(build)}: {says}: {rerun_tt(build)}"


def test_seed_corner_not_configured(build, capsys, nothing_runs):
    error = refused(capsys, "--build", build, "characterise", "--cell", CELL, "--workers", "1", "--corner",
                    "ss_1p08", "--seed-corner", "ff")
    assert error == f"recoverfit: --seed-corner ff is not among the corners of {CONFIG} (tt, ss_1p08)\n"


# kit.json and results that a stage reads

def test_kit_record_with_empty_header(build, capsys, nothing_runs):
    edit(build / "kit.json", set_key("header", value={}))
    error = refused(capsys, "--build", build, "characterise", "--cell", CELL, "--workers", "1")
    assert error == (f"recoverfit: {build / 'kit.json'}: header.input_threshold_pct_rise is missing; "
                     f"header.input_threshold_pct_fall is missing; header.output_threshold_pct_rise is missing and "
                     f"13 more: {again(build, 'kit')}")


@pytest.mark.parametrize("change, says", [
    (set_key("header", value=None), "header is null"),
    (set_key("header", "slew_derate_from_library", value=math.nan),
     "header.slew_derate_from_library must be a positive number, not NaN"),
    (set_key("header", "constraint_template", "index_2", value=[0.0186, None, 1.263]),
     "header.constraint_template.index_2 must be a list of at least two positive numbers in increasing order, "
     "not [0.0186, null, 1.263]"),
    (drop_key("header", "pulse_template"), "header.pulse_template is missing"),
    (set_key("cells", CELL, "load_index", value=None),
     "cells.sg13g2_dfrbp_1.load_index must be a list of at least two positive numbers in increasing order, "
     "not null"),
    (set_key("cells", CELL, "area", value=math.inf), "cells.sg13g2_dfrbp_1.area must be a positive number, "
                                                     "not Infinity"),
], ids=["null header", "nan derate", "null index point", "no pulse template", "null load index", "infinite area"])
@pytest.mark.parametrize("command", ["liberty", "characterise"])
def test_kit_record_values_refused(build, capsys, nothing_runs, command, change, says):
    edit(build / "kit.json", change)
    error = refused(capsys, "--build", build, command, "--cell", CELL)
    assert error == f"recoverfit: {build / 'kit.json'}: {says}: {again(build, 'kit')}"


@pytest.mark.parametrize("change, says", [
    (set_key("pulses", 1, "entries", 3, "width", value=None),
     "pulses[1].entries[3].width must be a positive number, not null"),
    (set_key("constraints", 3, "entries", 7, "margin", value=None),
     "constraints[3].entries[7].margin must be a number, not null"),
    (set_key("edges", "Q", "rising_edge", "fall", "delay", 2, 5, value=math.nan),
     "edges.Q.rising_edge.fall.delay[2][5] must be a number, not NaN"),
    (set_key("edges", "Q_N", "clear", "rise", "transition", 0, 0, value=0.0),
     "edges.Q_N.clear.rise.transition[0][0] must be a positive number, not 0.0"),
    (set_key("edges", "Q", "rising_edge", "rise", "delay", value=[[1e-10]]),
     "edges.Q.rising_edge.rise.delay must be 7 rows of 7 values, the size of edges_index"),
    (set_key("capacitance", "D", "rise", value=None), "capacitance.D.rise must be a positive number, not null"),
    (drop_key("pulses", 0, "entries", 2), "pulses[0].entries has no entry at row 2"),
    (set_key("constraints", 0, "entries", 0, "row", value=RECOVERY_ROWS),
     f"constraints[0].entries[0].row must be a whole number below {RECOVERY_ROWS}, not {RECOVERY_ROWS}; "
     f"constraints[0].entries has no entry at row and column 0, 0"),
    (set_key("criteria", "pushout_pct", value=None), "criteria.pushout_pct must be a positive number, not null"),
    (set_key("pulses", 0, "sense", value="rise"), 'pulses[0].sense must be high or low, not "rise"'),
    (set_key("stats", "workers", value=None), "stats.workers must be a whole number of 0 or more, not null"),
    (set_key("constraints", 5, "entries", 2, "conditioning", "estimate", value=math.nan),
     "constraints[5].entries[2].conditioning.estimate must be a number of 0 or more, not NaN"),
    (set_key("constraints", 0, "criterion", value={"name": "pushout"}), "constraints[0].criterion.from is missing"),
    (set_key("seed", value={"corner": "tt", "run_id": "tt-x", "runs_per_entry": {"all": 12.5},
                            "stats": {"runs": None, "cpu_seconds": 1.0}}),
     "seed.stats.runs must be a whole number of 0 or more, not null"),
    (set_key("pulses", 1, "entries", 0, "sides", "stored 2", value={"width": 1e-10, "runs": 1, "slew_limited": False}),
     'pulses[1].entries[1].sides["stored 2"] is missing; pulses[1].entries[2].sides["stored 2"] is missing; '
     'pulses[1].entries[3].sides["stored 2"] is missing and 7 more'),
    (set_key("measured_by", "tt-test", "runs", value="40"),
     'measured_by["tt-test"].runs must be a whole number of 0 or more, not "40"'),
    (set_key("measured_by", value={}), "measured_by names no run"),
], ids=["null width", "null margin", "nan delay", "zero transition", "cut table", "null capacitance",
        "pulse entry missing", "row outside", "null criterion", "unknown sense", "null workers", "nan estimate",
        "pushout from nothing", "seed of null runs", "side state only in the first", "runs as text",
        "no measuring run"])
@pytest.mark.parametrize("command", ["liberty", "report"])
def test_results_values_refused(build, capsys, nothing_runs, command, change, says):
    edit(results_path(build), change)
    error = refused(capsys, "--build", build, command, "--cell", CELL)
    assert error == f"recoverfit: {results_path(build)}: {says}: {rerun_tt(build)}"


@pytest.mark.parametrize("change, says", [
    (drop_key("constraints", 0, "entries", 1, "bound_margin"), "constraints[0].entries[1].bound_margin is missing"),
    (drop_key("pulses", 2, "entries", 0, "sides"), "pulses[2].entries[0].sides is missing"),
    (drop_key("stats", "workers"), "stats.workers is missing"),
], ids=["bound missing", "sides missing", "workers missing"])
def test_report_parts_refused(build, capsys, nothing_runs, change, says):
    edit(results_path(build), change)
    error = refused(capsys, "--build", build, "report", "--cell", CELL)
    assert error == f"recoverfit: {results_path(build)}: {says}: {rerun_tt(build)}"
    assert main(["--config", str(CONFIG), "--build", str(build), "liberty", "--cell", CELL]) == 0


def test_complete_results_pass_both_stages(build, capsys):
    for command in ("liberty", "report"):
        assert main(["--config", str(CONFIG), "--build", str(build), command, "--cell", CELL]) == 0
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("command", ["grid", "pulse-grid"])
def test_study_of_results_with_null_tau(build, capsys, nothing_runs, command):
    edit(results_path(build), set_key("tau", value=None))
    error = refused(capsys, "--build", build, command, "--cell", CELL, "--workers", "1")
    assert error == f"recoverfit: {results_path(build)}: tau is null: {rerun_tt(build)}"


@pytest.fixture
def library(build):
    """A written library of the cell, which check-entry compares with."""
    path = build / "liberty" / "tt" / "recoverfit_sg13g2_tt.lib"
    assert main(["--config", str(CONFIG), "--build", str(build), "liberty", "--cell", CELL]) == 0
    shutil.copy(build / "liberty" / "tt" / "partial" / "recoverfit_sg13g2_tt_partial.lib", path)
    return path


@pytest.mark.parametrize("tau, says", [(math.nan, "tau is NaN"), (None, "tau is null"),
                                       (-1.8e-10, "tau must be a positive number, not -1.8e-10"),
                                       ("1.8e-10", 'tau must be a positive number, not "1.8e-10"')],
                         ids=["nan", "null", "negative", "text"])
def test_check_entry_tau_refused(build, library, capsys, nothing_runs, tau, says):
    edit(results_path(build), set_key("tau", value=tau))
    error = refused(capsys, "--build", build, "check-entry", "--cell", CELL, "--row", "0", "--kind", "recovery")
    assert error == f"recoverfit: {results_path(build)}: {says}: {rerun_tt(build)}"


# netlists that the kit stage writes

def test_netlist_folder_missing(build, capsys, nothing_runs):
    shutil.rmtree(build / "netlist")
    error = refused(capsys, "--build", build, "characterise", "--cell", CELL, "--workers", "1")
    assert error == f"recoverfit: {build / 'netlist'} is missing: {again(build, 'kit')}"


@pytest.mark.parametrize("command", [["characterise"], ["grid"], ["pulse-grid"],
                                     ["check-entry", "--row", "0", "--kind", "recovery"]],
                         ids=["characterise", "grid", "pulse-grid", "check-entry"])
def test_netlist_of_the_cell_missing(build, library, capsys, nothing_runs, command):
    netlist = build / "netlist" / f"{CELL}.sp"
    netlist.unlink()
    workers = [] if command[0] == "check-entry" else ["--workers", "1"]
    error = refused(capsys, "--build", build, *command, "--cell", CELL, *workers)
    assert error == f"recoverfit: {netlist} is missing: {again(build, 'kit')}"


def test_netlists_of_two_cells_missing(build, capsys, nothing_runs):
    for cell in (CELL, LATCH):
        (build / "netlist" / f"{cell}.sp").unlink()
    error = refused(capsys, "--build", build, "characterise", "--cell", CELL, "--cell", LATCH, "--workers", "1")
    assert error == (f"recoverfit: {build / 'netlist' / f'{CELL}.sp'}, {build / 'netlist' / f'{LATCH}.sp'} are "
                     f"missing: {again(build, 'kit')}")


# cells whose ports differ from the kit's

INPUTS = 'inputs = ["CLK", "D", "RESET_B"]'


@pytest.fixture
def enable_pin(tmp_path):
    """A configuration whose first two cells, sg13g2_dfrbp_1 and sg13g2_dfrbp_2, have an input EN that the
    kit's cells lack."""
    return configure(tmp_path, cells=[(INPUTS, 'inputs = ["CLK", "D", "RESET_B", "EN"]')] * 2)


def test_kit_stage_fails_on_cells_that_differ(tmp_path, capsys, enable_pin):
    build = tmp_path / "build"
    code = main(["--config", str(enable_pin), "--build", str(build), "kit"])
    error = capsys.readouterr().err
    cdl = load_kit("ihp-sg13g2").cdl
    cells = enable_pin.parent / "cells.toml"
    assert code == 2
    assert error == (f"recoverfit: {cdl}: sg13g2_dfrbp_1 does not match {cells}: ports differ: missing EN\n"
                     f"recoverfit: {cdl}: sg13g2_dfrbp_2 does not match {cells}: ports differ: missing EN\n")


def test_all_stops_at_a_chosen_cell_that_differs(tmp_path, capsys, enable_pin, nothing_runs):
    build = tmp_path / "build"
    error = refused(capsys, "--build", build, "all", "--cell", CELL, "--workers", "1", config=enable_pin)
    assert error.startswith(f"recoverfit: {load_kit('ihp-sg13g2').cdl}: {CELL} does not match ")
    assert not (build / "results").exists()


def test_all_goes_on_past_a_cell_not_chosen(tmp_path, capsys, monkeypatch, enable_pin, nothing_runs):
    reached = []

    def characterise(kitdata, cell, *args, **keywords):
        reached.append(cell.name)
        raise RecoverfitError("stopped after the call")

    monkeypatch.setattr(recoverfit.characterise, "characterise", characterise)
    code = main(["--config", str(enable_pin), "--build", str(tmp_path / "build"), "all", "--cell", LATCH,
                 "--workers", "1"])
    output = capsys.readouterr()
    assert (code, reached, output.err) == (2, [LATCH], "recoverfit: stopped after the call\n")
    assert "kit ihp-sg13g2: sg13g2_dfrbp_1 does not match: ports differ: missing EN\n" in output.out


# messages of check-entry

@pytest.mark.parametrize("cell, kind, pin, says", [
    (CELL, "non_seq_setup", None, "sg13g2_dfrbp_1 has no non_seq_setup table"),
    (LATCH, "non_seq_hold", None, "sg13g2_dlhrq_1 has no non_seq_hold table"),
    (LATCH, "setup", "GATE", "sg13g2_dlhrq_1 has no setup table on GATE"),
    (CELL, "min_pulse_width", "D", "sg13g2_dfrbp_1 has no min_pulse_width table on D"),
], ids=["non-sequential on a flip-flop", "non-sequential on a latch", "setup on the gate", "pulse on the data"])
def test_check_entry_without_the_table(build, capsys, nothing_runs, cell, kind, pin, says):
    library = build / "liberty" / "tt" / "recoverfit_sg13g2_tt.lib"
    library.parent.mkdir(parents=True)
    library.write_text("")
    error = refused(capsys, "--build", build, "check-entry", "--cell", cell, "--row", "0", "--kind", kind,
                    *(["--pin", pin] if pin else []))
    clock = "CLK" if cell == CELL else "GATE"
    assert error == (f"recoverfit: {says}; its tables are recovery (RESET_B), removal (RESET_B), setup (D), "
                     f"hold (D), min_pulse_width ({clock}, RESET_B)\n")


@pytest.mark.parametrize("where", [["--row", "1", "--kind", "min_pulse_width"], ["--row", "1"],
                                   ["--slew", "0.1"]], ids=["pulse width", "every kind", "slew"])
def test_check_entry_column_of_a_pulse_width(build, library, capsys, nothing_runs, where):
    error = refused(capsys, "--build", build, "check-entry", "--cell", CELL, *where, "--column", "3")
    assert error == ("recoverfit: min_pulse_width tables have one axis, so --column must be 0, not 3 (give --kind "
                     "without min_pulse_width to compare column 3)\n")


def test_check_entry_column_of_a_constraint(build, library, capsys, nothing_runs):
    results_path(build).unlink()
    error = refused(capsys, "--build", build, "check-entry", "--cell", CELL, "--row", "1", "--column", "3",
                    "--kind", "recovery", "--kind", "removal")
    assert error == (f"recoverfit: {results_path(build)} is missing: run 'recoverfit --build {build} characterise "
                     f"--corner tt --cell {CELL}' first\n")


# commands suggested by the messages

def test_cells_file_of_another_configuration(tmp_path, capsys, build, nothing_runs):
    other = tmp_path / "other" / "project.toml"
    other.parent.mkdir()
    shutil.copy(CONFIG, other)
    shutil.copy(CONFIG.parent / "cells.toml", other.parent)
    error = refused(capsys, "--build", build, "characterise", "--cell", "nokit", config=other)
    assert error == (f"recoverfit: {other}: cells has no nokit (the cells are sg13g2_dfrbp_1, sg13g2_dfrbp_2, "
                     f"sg13g2_dfrbpq_1, sg13g2_sdfbbp_1, sg13g2_dllrq_1, sg13g2_dlhrq_1, described in "
                     f"{other.parent / 'cells.toml'})\n")


@pytest.mark.parametrize("command", ["characterise", "liberty", "report", "grid", "pulse-grid"])
def test_missing_kit_record_with_both_options(tmp_path, capsys, nothing_runs, command):
    other = configure(tmp_path)
    build = tmp_path / "elsewhere"
    error = refused(capsys, "--build", build, command, config=other)
    assert error == (f"recoverfit: {build / 'kit.json'} is missing: run 'recoverfit --config {other} --build "
                     f"{build} kit' first\n")


def test_missing_results_of_another_configuration(tmp_path, capsys, build, nothing_runs):
    other = configure(tmp_path)
    error = refused(capsys, "--build", build, "liberty", "--cell", LATCH, config=other)
    assert error == (f"recoverfit: {results_path(build, LATCH)} is missing: run 'recoverfit --config {other} "
                     f"--build {build} characterise --corner tt --cell {LATCH}' first\n")


def test_missing_netlist_of_another_configuration(tmp_path, capsys, build, nothing_runs):
    other = configure(tmp_path)
    (build / "netlist" / f"{LATCH}.sp").unlink()
    error = refused(capsys, "--build", build, "characterise", "--cell", LATCH, "--workers", "1", config=other)
    assert error == (f"recoverfit: {build / 'netlist' / f'{LATCH}.sp'} is missing: run 'recoverfit --config "
                     f"{other} --build {build} kit' again\n")


def test_check_entry_suggests_the_options_given(tmp_path, capsys, build, library, nothing_runs):
    other = configure(tmp_path)
    results_path(build).unlink()
    error = refused(capsys, "--build", build, "check-entry", "--cell", CELL, "--row", "0", "--kind", "recovery",
                    config=other)
    assert error == (f"recoverfit: {results_path(build)} is missing: run 'recoverfit --config {other} --build "
                     f"{build} characterise --corner tt --cell {CELL}' first\n")


def test_suggestion_leaves_out_the_defaults(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert stage_command("build", SimpleNamespace(config="configs/sg13g2.toml"), "kit") == "kit"
    assert stage_command(tmp_path / "build", SimpleNamespace(config=tmp_path / "configs" / "sg13g2.toml"),
                         "kit") == "kit"
    assert stage_command("build", None, "characterise", "--corner", "tt") == "characterise --corner tt"
    assert stage_command("my build", SimpleNamespace(config="my configs/x.toml"), "kit") == (
        "--config 'my configs/x.toml' --build 'my build' kit")


# tables and pins of the cell's configuration

def moved(key, number, field, value):
    def change(data):
        data[key].append({**data[key][number], field: value})
    return change


@pytest.mark.parametrize("change, says", [
    (drop_key("capacitance", "D"), "capacitance has no D"),
    (drop_key("edges", "Q_N"), "edges has no Q_N"),
    (lambda data: data["constraints"].pop(1), "constraints has no removal rise RESET_B"),
    (lambda data: data["pulses"].pop(2), "pulses has no pulse low RESET_B"),
    (moved("constraints", 0, "pin", "SET_B"), f"constraints holds recovery rise SET_B, which {CELL} does not have"),
    (set_key("capacitance", "SCE", value={"rise": 1e-15, "fall": 1e-15}),
     f"capacitance holds SCE, which {CELL} does not have"),
], ids=["capacitance of an input", "edges of an output", "removal table", "pulse table", "another pin's table",
        "another pin's capacitance"])
@pytest.mark.parametrize("command", ["liberty", "report"])
def test_results_without_a_table_of_the_cell_refused(build, capsys, nothing_runs, command, change, says):
    edit(results_path(build), change)
    error = refused(capsys, "--build", build, command, "--cell", CELL)
    assert error == f"recoverfit: {results_path(build)}: {says}: {rerun_tt(build)}"
    assert not (build / "liberty").exists()
