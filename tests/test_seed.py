import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

import recoverfit.characterise
from recoverfit.cli import main
from recoverfit.kit import kit_stage, load_kit
from tests.test_config import configure, refusal
from tests.test_liberty import make_results, with_constraint_grids, with_pulse_index
from tests.test_stages import fake_ngspice  # noqa: F401, the fixture

ROOT = Path(__file__).parents[1]
CONFIG = ROOT / "configs" / "sg13g2.toml"
CELL = "sg13g2_dfrbp_1"
TT = {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temp": 25.0}


@pytest.fixture(scope="module")
def seeded(tmp_path_factory):
    """A build folder with the kit stage and finished tt results of one cell to seed from."""
    build = tmp_path_factory.mktemp("seeded") / "build"
    cells = tomllib.loads((ROOT / "configs" / "cells.toml").read_text())
    kitdata = kit_stage(load_kit("ihp-sg13g2"), cells, [CELL], build)
    results = make_results(kitdata["header"], corner=TT)
    configured = tomllib.loads(CONFIG.read_text())
    with_constraint_grids(results, configured)
    if configured.get("grid", {}).get("pulse_index_1"):
        with_pulse_index(results, configured["grid"]["pulse_index_1"])
    results.update(tau=180.9e-12, stats={"runs": 1, "processes": 1, "cached": 0, "unreadable": 0,
                                         "cpu_seconds": 1.0, "workers": 1})
    path = build / "results" / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(results))
    return build


@pytest.fixture
def build(seeded, tmp_path):
    target = tmp_path / "build"
    shutil.copytree(seeded, target)
    return target


@pytest.fixture
def nothing_runs(monkeypatch, fake_ngspice):
    """An ngspice on PATH that no test may start, and a characterisation that fails the test if reached."""

    def refuse(*args, **keywords):
        raise AssertionError(f"a process started: {args}")

    monkeypatch.setattr(subprocess, "Popen", refuse)


def seed_path(build):
    return build / "results" / "tt" / f"{CELL}.json"


def edit(build, change):
    path = seed_path(build)
    results = json.loads(path.read_text())
    change(results)
    path.write_text(json.dumps(results))


def seeded_run(build, capsys, *extra):
    code = main(["--config", str(CONFIG), "--build", str(build), "characterise", "--cell", CELL, "--workers", "1",
                 "--corner", "ss_1p08", *extra])
    error = capsys.readouterr().err
    assert code == 2 and error.count("\n") == 1 and "Traceback" not in error, error
    assert not (build / "runs").exists()
    return error


def another_grid(results):
    results["constraints"][0]["index_1"] = results["constraints"][0]["index_1"][:-1] + [2.0]


# refused before the first run

@pytest.fixture
def unreached(monkeypatch):
    monkeypatch.setattr(recoverfit.characterise, "characterise", lambda *args, **keywords: pytest.fail("ran"))


def test_seed_missing(build, capsys, nothing_runs, unreached):
    seed_path(build).unlink()
    error = seeded_run(build, capsys, "--seed-corner", "tt")
    assert error == (f"recoverfit: {seed_path(build)} is missing: run 'recoverfit --build {build} characterise "
                     f"--corner tt --cell {CELL}' first\n")


def test_seed_truncated(build, capsys, nothing_runs, unreached):
    text = seed_path(build).read_text()
    seed_path(build).write_text(text[: len(text) // 2])
    error = seeded_run(build, capsys, "--seed-corner", "tt")
    assert error.startswith(f"recoverfit: {seed_path(build)} cannot be read (")


def another_pulse_grid(results):
    for record in results["pulses"]:
        record["index_1"] = record["index_1"][:1] + [0.04] + record["index_1"][2:]


# a seed of another cell is refused where the results are read (tests/test_written_values.py)
@pytest.mark.parametrize("change, says", [(another_grid, "its recovery table of RESET_B has another grid"),
                                          (another_pulse_grid, "its high pulse width table of CLK has another grid")],
                         ids=["another grid", "another pulse grid"])
def test_seed_of_another_cell_or_grid(build, capsys, nothing_runs, unreached, change, says):
    edit(build, change)
    error = seeded_run(build, capsys, "--seed-corner", "tt")
    assert error == f"recoverfit: {seed_path(build)}: cannot seed {CELL}: {says}\n"


def test_seed_corner_is_the_corner(build, capsys, nothing_runs, unreached):
    error = seeded_run(build, capsys, "--seed-corner", "ss_1p08")
    assert error == "recoverfit: --seed-corner ss_1p08 is the corner being characterised\n"


def not_tables(results):
    results["constraints"] = [1, 2]


def entries_without_row(results):
    for record in results["constraints"]:
        for entry in record["entries"]:
            del entry["row"]


@pytest.mark.parametrize("change", [not_tables, entries_without_row],
                         ids=["records not tables", "entries without row"])
def test_seed_of_wrong_shape(build, capsys, nothing_runs, change):
    edit(build, change)
    error = seeded_run(build, capsys, "--seed-corner", "tt")
    assert error.startswith(f"recoverfit: {seed_path(build)}")


# the cost table

@pytest.mark.parametrize("old, new, problem", [
    ("prune = true", "prune = true\nfast = true", "cost.fast is not a known key (predict, secant, trials, prune)"),
    ("trials = 3", "trials = 0", "cost.trials must be a whole number of trials to one ngspice process from 1 to 8, "
                                 "not 0"),
    ("trials = 3", "trials = 9", "cost.trials must be a whole number of trials to one ngspice process from 1 to 8, "
                                 "not 9"),
    ("trials = 3", "trials = true", "cost.trials must be a whole number of trials to one ngspice process from 1 to "
                                    "8, not true"),
    ("predict = true", 'predict = "yes"', "cost.predict must be true or false, not 'yes'"),
    ("secant = true", "secant = 1", "cost.secant must be true or false, not 1"),
])
def test_cost_refused(tmp_path, old, new, problem):
    path = configure(tmp_path, [(old, new)])
    assert refusal(path) == f"{path}: {problem}"
