import fcntl
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

import recoverfit.characterise
import recoverfit.lock
import recoverfit.pool
from recoverfit.cli import library_path, main
from recoverfit.errors import RecoverfitError
from recoverfit.kit import kit_stage, load_kit
from recoverfit.lock import build_lock
from tests.test_liberty import make_results

ROOT = Path(__file__).parents[1]
CONFIG = ROOT / "configs" / "sg13g2.toml"
CELL = "sg13g2_dfrbp_1"


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A build folder with the kit stage and the results of one cell, as the characterisation writes them."""
    import tomllib
    build = tmp_path_factory.mktemp("stages") / "build"
    cells = tomllib.loads((ROOT / "configs" / "cells.toml").read_text())
    kitdata = kit_stage(load_kit("ihp-sg13g2"), cells, [CELL], build)
    results = make_results(kitdata["header"], corner={"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2,
                                                        "temp": 25.0})
    results.update(tau=180.9e-12, stats={"runs": 1, "cached": 0, "unreadable": 0, "cpu_seconds": 1.0, "workers": 1})
    for table in results["constraints"]:
        table["criterion"] = {"name": "glitch"}
    path = build / "results" / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(results))
    return build


def copy_of(built, tmp_path):
    target = tmp_path / "build"
    subprocess.run(["cp", "-r", str(built), str(target)], check=True)
    return target


# two characterisations on one build folder

HOLDER = """
import sys, time
from recoverfit.lock import build_lock
with build_lock(sys.argv[1], "recoverfit characterise --cell sg13g2_dlhrq_1"):
    print("held", flush=True)
    time.sleep(60)
"""


def test_second_characterisation_refused(tmp_path, capsys, monkeypatch, fake_ngspice):
    build = tmp_path / "build"
    monkeypatch.setattr(recoverfit.characterise, "characterise", lambda *args, **keywords: pytest.fail("ran"))
    holder = subprocess.Popen([sys.executable, "-c", HOLDER, str(build)], stdout=subprocess.PIPE, text=True,
                              cwd=ROOT)
    try:
        assert holder.stdout.readline() == "held\n"
        code = main(["--config", str(CONFIG), "--build", str(build), "characterise", "--workers", "1"])
        error = capsys.readouterr().err
    finally:
        holder.kill()
        holder.wait()
    assert code == 2
    assert error == (f"recoverfit: {build} is in use by process {holder.pid} (recoverfit characterise --cell "
                     f"sg13g2_dlhrq_1, started {error.split('started ')[1].split(')')[0]}); wait for it to finish or "
                     f"give another --build\n")


def test_lock_freed_when_the_holder_ends(tmp_path):
    build = tmp_path / "build"
    holder = subprocess.Popen([sys.executable, "-c", HOLDER, str(build)], stdout=subprocess.PIPE, text=True,
                              cwd=ROOT)
    assert holder.stdout.readline() == "held\n"
    holder.kill()
    holder.wait()
    with build_lock(build, "recoverfit characterise"):
        assert f"process {os.getpid()} (recoverfit characterise, started " in (build / "lock").read_text()


def held_unnamed(build):
    """The lock of a build folder taken by another open file that has not yet written its holder's name."""
    build.mkdir(parents=True, exist_ok=True)
    handle = open(build / "lock", "a+")
    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    return handle


def test_holder_named_once_it_has_written(tmp_path, monkeypatch):
    handle = held_unnamed(tmp_path / "build")
    reads = []

    def sleep(seconds):
        # the holder writes its name after the second empty read
        reads.append(seconds)
        if len(reads) == 2:
            handle.write("process 4242 (recoverfit all, started 2026-12-21 22:00 UTC)\n")
            handle.flush()

    monkeypatch.setattr(recoverfit.lock.time, "sleep", sleep)
    with pytest.raises(RecoverfitError, match="is in use by process 4242 \\(recoverfit all"):
        with build_lock(tmp_path / "build", "recoverfit characterise"):
            pass
    assert len(reads) == 2
    handle.close()


def test_holder_named_at_the_last_read(tmp_path, monkeypatch):
    handle = held_unnamed(tmp_path / "build")
    reads = []

    def sleep(seconds):
        reads.append(seconds)
        if len(reads) == recoverfit.lock.LOCK_READS - 1:
            handle.write("process 4242 (recoverfit all, started 2026-12-21 22:00 UTC)\n")
            handle.flush()

    monkeypatch.setattr(recoverfit.lock.time, "sleep", sleep)
    with pytest.raises(RecoverfitError, match="is in use by process 4242 "):
        with build_lock(tmp_path / "build", "recoverfit characterise"):
            pass
    handle.close()


def test_holder_that_never_writes(tmp_path, monkeypatch):
    handle = held_unnamed(tmp_path / "build")
    reads = []
    monkeypatch.setattr(recoverfit.lock.time, "sleep", reads.append)
    with pytest.raises(RecoverfitError, match="is in use by another process;"):
        with build_lock(tmp_path / "build", "recoverfit characterise"):
            pass
    assert len(reads) == recoverfit.lock.LOCK_READS - 1
    handle.close()


def test_two_at_once_one_refused(tmp_path, fake_ngspice):
    """Two real command lines started together on one fresh folder: one holds it, the other is refused."""
    build = tmp_path / "build"
    script = ("import sys, time, recoverfit.cli as cli\n"
              "cli.command_characterise = lambda *args: time.sleep(5)\n"
              "sys.exit(cli.main(sys.argv[1:]))\n")
    command = [sys.executable, "-c", script, "--config", str(CONFIG), "--build", str(build), "characterise",
               "--workers", "1"]
    first, second = (subprocess.Popen(command, stderr=subprocess.PIPE, text=True, cwd=ROOT) for _ in range(2))
    outcomes = sorted((process.wait(timeout=60), process.stderr.read()) for process in (first, second))
    assert outcomes[0] == (0, "")
    assert outcomes[1][0] == 2 and f"{build} is in use by process " in outcomes[1][1]


# the sample has a library of its own

def test_sample_beside_the_library(built, tmp_path):
    build = copy_of(built, tmp_path)
    full = library_path(build, "tt")
    full.parent.mkdir(parents=True)
    full.write_text("every cell\n")
    assert main(["--config", str(CONFIG), "--build", str(build), "liberty", "--sample"]) == 0
    assert full.read_text() == "every cell\n"
    sample = build / "liberty" / "tt" / "sample" / "recoverfit_sg13g2_tt_sample.lib"
    assert "library (recoverfit_sg13g2_tt_sample)" in sample.read_text()
    assert (sample.parent / "cells" / f"{CELL}.lib").is_file()
    assert not (full.parent / "cells").exists()


def test_signoff_judges_the_sample_library():
    import tomllib
    sample = tomllib.loads((ROOT / "signoff" / "sample.toml").read_text())
    assert sample["corner"][0]["lib"] == [str(library_path("build", "tt", sample=True))]
    assert sample["rebuilt"][0]["built"] == str(library_path("build", "tt", sample=True).parent / "cells" /
                                                 f"{CELL}.lib")


# damaged build files

@pytest.mark.parametrize("command", ["liberty", "report"])
@pytest.mark.parametrize("damage, says", [
    (lambda text: text[: len(text) // 2], "cannot be read"),
    (lambda text: "", "cannot be read"),
    (lambda text: '{"schema": 2}', "lacks "),
    (lambda text: "[1, 2]", "lacks "),
], ids=["cut", "empty", "not results", "a list"])
def test_damaged_results_named(built, tmp_path, capsys, command, damage, says):
    build = copy_of(built, tmp_path)
    path = build / "results" / "tt" / f"{CELL}.json"
    path.write_text(damage(path.read_text()))
    assert main(["--config", str(CONFIG), "--build", str(build), command, "--cell", CELL]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"recoverfit: {path} {says}") and error.count("\n") == 1
    assert error.endswith(f"run 'recoverfit --build {build} characterise --corner tt --cell {CELL}' again\n")


@pytest.mark.parametrize("command", ["liberty", "report"])
def test_cut_kit_record_named(built, tmp_path, capsys, command):
    build = copy_of(built, tmp_path)
    path = build / "kit.json"
    path.write_text(path.read_text()[:100])
    assert main(["--config", str(CONFIG), "--build", str(build), command]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"recoverfit: {path} cannot be read (") and error.endswith(
        f"run 'recoverfit --build {build} kit' again\n") and error.count("\n") == 1


# progress lines away from a terminal

def test_progress_line_while_nothing_finishes():
    lines = []
    progress = recoverfit.pool.Progress("cell tt", lambda text, **_: lines.append(text), terminal=False,
                                                interval=0.05)
    progress.add("recovery", 4, searches=True)
    time.sleep(0.4)
    progress.close()
    assert len(lines) >= 2
    assert all(line.startswith("cell tt: 0/4 searches, 0/1 tables, 0 ngspice runs") for line in lines)
    count = len(lines)
    time.sleep(0.2)
    assert len(lines) == count


def test_no_timed_line_on_a_terminal():
    lines = []
    progress = recoverfit.pool.Progress("cell tt", lambda text, **_: lines.append(text), terminal=True,
                                                interval=0.05)
    time.sleep(0.2)
    progress.close()
    assert lines == [""]


def test_lines_flushed_into_a_pipe(tmp_path, fake_ngspice):
    script = ("import sys, time, recoverfit.cli as cli\n"
              "cli.command_characterise = lambda *args: (print('sg13g2_dfrbp_1 tt: tau 180.9 ps'), time.sleep(20))\n"
              "sys.exit(cli.main(sys.argv[1:]))\n")
    process = subprocess.Popen([sys.executable, "-c", script, "--config", str(CONFIG), "--build",
                                str(tmp_path / "build"), "characterise"], stdout=subprocess.PIPE, text=True, cwd=ROOT)
    try:
        assert process.stdout.readline() == "sg13g2_dfrbp_1 tt: tau 180.9 ps\n"
        assert process.poll() is None
    finally:
        process.kill()
        process.wait()
