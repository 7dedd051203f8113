import builtins
import errno
import io
import json
import os
import re
import subprocess
import sys
import tomllib
from multiprocessing import Queue
from pathlib import Path

import pytest

import recoverfit.characterise
import recoverfit.pool
from recoverfit import cache
from recoverfit.cache import SCHEMA, Cache, ngspice_version
from recoverfit.cli import main
from recoverfit.errors import KitError, RecoverfitError, RunError
from recoverfit.kit import kit_stage, load_kit, write_atomic
from recoverfit.spice import Probes, Run, Runner, RunStats, ngspice_faults

CONFIG = Path(__file__).parents[1] / "configs" / "sg13g2.toml"
CASES = Path(__file__).parent / "cases" / "ngspice"
CELL = "sg13g2_dfrbp_1"
KEY = "cd" + "0" * 62
# complete for the probes of plain_run: node q at the default levels
RECORD = {"schema": SCHEMA, "tstop": 4e-9, "final": {"q": 1.2}, "marks": {}, "windows": {},
          "crossings": {"q": {f"{edge}{level}": [] for level in (20, 50, 80) for edge in ("rise", "fall")}},
          "run_id": "tt-20261222T120000Z", "cpu_seconds": 0.5}
REFUSED = "(Read-only file system|Permission denied)"
# the real Popen, for a stand-in process started where a test has replaced it
POPEN = subprocess.Popen


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*args, **keywords):
        raise AssertionError(f"a process started: {args}")

    monkeypatch.setattr(subprocess, "Popen", refuse)


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """An ngspice on PATH that is never run, for the tests that stop short of a simulation."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def one_line(text):
    return text.count("\n") == 1 and "Traceback" not in text


def fake_kitdata(build, cells=(CELL,)):
    """The kit stage of the cells, whose record and netlists every simulating stage checks before it starts."""
    configs = tomllib.loads((CONFIG.parent / "cells.toml").read_text())
    kit_stage(load_kit("ihp-sg13g2"), configs, list(cells), build)


def plain_run(deck="* plain\n.end\n", name="plain"):
    return Run(name=name, deck=deck, probes=Probes(vdd=1.2, nodes=["q"]), tstop=4e-9)


# ngspice not on PATH

@pytest.fixture
def empty_path(monkeypatch, tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))


@pytest.mark.parametrize("command", ["characterise", "all"])
def test_ngspice_not_on_path(tmp_path, capsys, empty_path, command):
    build = tmp_path / "build"
    code = main(["--config", str(CONFIG), "--build", str(build), command, "--workers", "1"])
    assert code == 2
    assert capsys.readouterr().err == "recoverfit: ngspice is not on PATH\n"
    assert not build.exists()


def test_runner_without_ngspice(kit, tmp_path, empty_path):
    with pytest.raises(RunError, match="^ngspice is not on PATH$"):
        Runner(kit, tmp_path / "w00")
    assert not (tmp_path / "w00").exists()


def test_version_without_ngspice(empty_path):
    # a version read earlier in the test run stays cached until cleared
    ngspice_version.cache_clear()
    try:
        with pytest.raises(RunError, match="^ngspice is not on PATH$"):
            ngspice_version()
    finally:
        ngspice_version.cache_clear()


@pytest.mark.parametrize("output, version", [("******\n** ngspice-45.2 : Circuit level simulation program\n",
                                               "ngspice-45.2 : Circuit level simulation program"),
                                              ("no version here\n", None)], ids=["version line", "no version line"])
def test_version_read_from_ngspice(monkeypatch, tmp_path, output, version):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(f"#!/bin/sh\nprintf '{output}'\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    ngspice_version.cache_clear()
    try:
        if version is None:
            with pytest.raises(RunError, match="^cannot read the version of ngspice: 'no version here"):
                ngspice_version()
        else:
            assert ngspice_version() == version
    finally:
        ngspice_version.cache_clear()


# workers

@pytest.mark.parametrize("workers", ["0", "-1"])
def test_workers_below_one(tmp_path, capsys, no_ngspice, fake_ngspice, workers):
    build = tmp_path / "build"
    code = main(["--config", str(CONFIG), "--build", str(build), "all", "--workers", workers])
    assert code == 2
    assert capsys.readouterr().err == (f"recoverfit: --workers must be at least 1, not {workers} "
                                       f"(WORKERS when run through make)\n")
    assert not build.exists()


def test_one_worker_and_unreadable_count(tmp_path, capsys, monkeypatch, fake_ngspice):
    build = tmp_path / "build"
    fake_kitdata(build)
    calls = []

    def characterise(kitdata, cell, corner, options, criteria, build, workers, **keywords):
        calls.append(workers)
        stats = {**RunStats(runs=4, processes=3, cached=6, unreadable=3, cpu_seconds=8.0).as_dict(), "minutes": 0.5,
                 "workers": 1, "measured": {"runs": 10, "cpu_seconds": 7200.0, "run_ids": ["tt-a", "tt-b"]}}
        entry = {"runs_pass_fail": 5, "runs_margin": 2}
        return {"stats": stats, "run_id": "tt-b", "measured_by": {"tt-a": {"runs": 6, "cpu_seconds": 7192.0},
                                                                  "tt-b": {"runs": 4, "cpu_seconds": 8.0}},
                "constraints": [{"kind": "recovery", "entries": [entry]}],
                "pulses": [{"entries": [{"sides": {"stored 0": {"runs": 3}, "stored 1": {"runs": 4}}}]}]}

    monkeypatch.setattr(recoverfit.characterise, "characterise", characterise)
    code = main(["--config", str(CONFIG), "--build", str(build), "characterise", "--workers", "1", "--cell", CELL])
    assert (code, calls) == (0, [1])
    assert capsys.readouterr().out == (f"{CELL} tt: 4 ngspice runs in 3 processes, 6 from the cache, 2.00 CPU seconds "
                                       f"per run, 0.00 CPU hours, 0.5 minutes on 1 workers, 3 cache entries "
                                       f"unreadable and rerun\n"
                                       f"{CELL} tt: tt-b uses the records of 10 ngspice runs, 2.00 CPU hours, "
                                       f"measured by tt-a (6), tt-b (4)\n"
                                       f"{CELL} tt: runs per entry: recovery 7.0, all 7.0, min_pulse_width 7.0\n")


def test_configured_pulse_grid_for_every_cell(tmp_path, capsys, monkeypatch, fake_ngspice):
    build = tmp_path / "build"
    cells = [CELL, "sg13g2_dllrq_1"]
    fake_kitdata(build, cells)
    grids = {}

    def characterise(kitdata, cell, corner, options, criteria, build, workers, pulse_grid=None, **keywords):
        grids[cell.name] = pulse_grid
        raise RecoverfitError("stopped after the call")

    monkeypatch.setattr(recoverfit.characterise, "characterise", characterise)
    for name in cells:
        main(["--config", str(CONFIG), "--build", str(build), "characterise", "--workers", "1", "--cell", name])
    configured = tomllib.loads(CONFIG.read_text())["grid"]["pulse_index_1"]
    assert grids == {name: configured for name in cells}


# check-entry

def test_check_entry_unknown_cell(tmp_path, capsys, no_ngspice, fake_ngspice):
    build = tmp_path / "build"
    fake_kitdata(build)
    code = main(["--config", str(CONFIG), "--build", str(build), "check-entry", "--cell", "nokit", "--row", "0",
                 "--column", "0"])
    assert code == 2
    assert capsys.readouterr().err == (
        f"recoverfit: {CONFIG}: cells has no nokit (the cells are sg13g2_dfrbp_1, sg13g2_dfrbp_2, "
        f"sg13g2_dfrbpq_1, sg13g2_sdfbbp_1, sg13g2_dllrq_1, sg13g2_dlhrq_1, described in "
        f"{CONFIG.parent / 'cells.toml'})\n")


def test_check_entry_kit_cell_not_configured(tmp_path, capsys, no_ngspice, fake_ngspice):
    build = tmp_path / "build"
    fake_kitdata(build)
    code = main(["--config", str(CONFIG), "--build", str(build), "check-entry", "--cell", "sg13g2_dfrbpq_2",
                 "--row", "0"])
    assert code == 2
    assert capsys.readouterr().err.startswith(f"recoverfit: {CONFIG}: cells has no sg13g2_dfrbpq_2 (")


@pytest.mark.parametrize("slew", ["0.1ns", "nan", "inf", "-0.1", "0", ""],
                         ids=["unit", "nan", "infinite", "negative", "zero", "empty"])
def test_check_entry_garbled_slew(tmp_path, capsys, no_ngspice, fake_ngspice, slew):
    build = tmp_path / "build"
    fake_kitdata(build)
    with pytest.raises(SystemExit) as stopped:
        main(["--config", str(CONFIG), "--build", str(build), "check-entry", "--slew", slew])
    assert stopped.value.code == 2
    assert f"argument --slew: the slew must be a positive number of ns, not {slew!r}" in capsys.readouterr().err
    assert not (build / "runs").exists()


@pytest.mark.parametrize("where", [[], ["--row", "1", "--slew", "0.1"]], ids=["neither", "both"])
def test_check_entry_row_or_slew(tmp_path, capsys, no_ngspice, fake_ngspice, where):
    build = tmp_path / "build"
    fake_kitdata(build)
    with pytest.raises(SystemExit) as stopped:
        main(["--config", str(CONFIG), "--build", str(build), "check-entry", *where])
    assert stopped.value.code == 2
    assert "--row" in capsys.readouterr().err


# read-only build folder

def refuse_writes(monkeypatch, folder):
    """Every call that would change something under the folder fails with EROFS, as on a read-only mount."""
    root = os.path.abspath(folder)

    def under(path):
        if isinstance(path, int):
            return False
        path = os.path.abspath(os.fsdecode(path))
        return path == root or path.startswith(root + os.sep)

    def refuse(path):
        raise OSError(errno.EROFS, os.strerror(errno.EROFS), os.fsdecode(path))

    def guard(function, writes):
        def guarded(path, *args, **keywords):
            if under(path) and writes(path, *args, **keywords):
                refuse(path)
            return function(path, *args, **keywords)
        return guarded

    def opens_for_writing(path, mode="r", *args, **keywords):
        return bool(set(mode) & set("wax+"))

    def flags_write(path, flags, *args, **keywords):
        return bool(flags & (os.O_WRONLY | os.O_RDWR | os.O_CREAT | os.O_TRUNC))

    def always(*args, **keywords):
        return True

    # an existing folder answers EEXIST before EROFS, as the kernel does
    monkeypatch.setattr(os, "mkdir", guard(os.mkdir, lambda path, *args, **keywords: not os.path.exists(path)))
    monkeypatch.setattr(os, "open", guard(os.open, flags_write))
    monkeypatch.setattr(io, "open", guard(io.open, opens_for_writing))
    monkeypatch.setattr(builtins, "open", guard(builtins.open, opens_for_writing))
    for name in ("unlink", "remove", "rmdir"):
        monkeypatch.setattr(os, name, guard(getattr(os, name), always))
    for name in ("replace", "rename"):
        function = getattr(os, name)
        monkeypatch.setattr(os, name, lambda source, target, function=function, **keywords: (
            refuse(source) if under(source) or under(target) else function(source, target, **keywords)))


@pytest.fixture
def read_only(monkeypatch):
    """Makes a folder refuse writes: by its mode where that binds, else, as for root, by EROFS from every write."""
    folders = []

    def make(folder):
        folder.mkdir(parents=True, exist_ok=True)
        folder.chmod(0o555)
        folders.append(folder)
        probe = folder / "probe"
        try:
            probe.write_text("")
        except PermissionError:
            return
        probe.unlink()
        refuse_writes(monkeypatch, folder)

    yield make
    for folder in folders:
        folder.chmod(0o755)


def assert_clean(error):
    assert error.__cause__ is None and error.__suppress_context__


def test_write_atomic_read_only(tmp_path, read_only):
    build = tmp_path / "build"
    read_only(build)
    for target in (build / "kit.json", build / "netlist" / f"{CELL}.sp"):
        with pytest.raises(RecoverfitError, match=f"^cannot write {re.escape(str(target))}: {REFUSED}$") as caught:
            write_atomic(target, "text\n")
        assert_clean(caught.value)
    assert list(build.iterdir()) == []


def test_cache_put_read_only(tmp_path, read_only):
    store = Cache(tmp_path / "build" / "cache")
    read_only(tmp_path / "build")
    with pytest.raises(RunError, match=f"^cannot write the cache entry {re.escape(str(store.path(KEY)))}: "
                                       f"{REFUSED}$") as caught:
        store.put(KEY, {"schema": SCHEMA, "final": {}})
    assert_clean(caught.value)


def test_runner_read_only(kit, tmp_path, read_only, fake_ngspice):
    folder = tmp_path / "build" / "runs" / "w00"
    read_only(tmp_path / "build")
    with pytest.raises(RunError, match=f"^cannot set up the run folder {re.escape(str(folder))}: {REFUSED}$") as caught:
        Runner(kit, folder)
    assert_clean(caught.value)


def test_kit_stage_read_only(tmp_path, capsys, read_only):
    build = tmp_path / "build"
    read_only(build)
    assert main(["--config", str(CONFIG), "--build", str(build), "kit"]) == 2
    error = capsys.readouterr().err
    netlist = build.resolve() / "netlist" / f"{CELL}.sp"
    assert re.fullmatch(f"recoverfit: cannot write {re.escape(str(netlist))}: {REFUSED}\n", error)
    assert one_line(error)


def test_characterise_read_only(tmp_path, capsys, monkeypatch, read_only, no_ngspice, fake_ngspice):
    build = tmp_path / "build"
    fake_kitdata(build)
    read_only(build)
    monkeypatch.setattr(recoverfit.characterise, "characterise", lambda *args, **keywords: pytest.fail("ran"))
    assert main(["--config", str(CONFIG), "--build", str(build), "characterise", "--workers", "1"]) == 2
    error = capsys.readouterr().err
    assert re.fullmatch(f"recoverfit: cannot write in {re.escape(str(build))}: {REFUSED}\n", error)


@pytest.mark.parametrize("command", ["characterise", "all"])
def test_results_of_the_corner_read_only(tmp_path, capsys, monkeypatch, read_only, fake_ngspice, command):
    build = tmp_path / "build"
    fake_kitdata(build)
    read_only(build / "results" / "tt")
    monkeypatch.setattr(recoverfit.characterise, "characterise", lambda *args, **keywords: pytest.fail("ran"))
    monkeypatch.setattr("recoverfit.cli.command_kit", lambda *args: None)
    assert main(["--config", str(CONFIG), "--build", str(build), command, "--workers", "1", "--cell", CELL]) == 2
    error = capsys.readouterr().err
    assert re.fullmatch(f"recoverfit: cannot write in {re.escape(str(build / 'results' / 'tt'))}: {REFUSED}\n",
                        error)


def test_liberty_folder_read_only_before_any_run(tmp_path, capsys, monkeypatch, read_only, fake_ngspice):
    build = tmp_path / "build"
    fake_kitdata(build)
    read_only(build / "liberty" / "tt")
    monkeypatch.setattr(recoverfit.characterise, "characterise", lambda *args, **keywords: pytest.fail("ran"))
    assert main(["--config", str(CONFIG), "--build", str(build), "all", "--workers", "1"]) == 2
    error = capsys.readouterr().err
    assert re.fullmatch(f"recoverfit: cannot write in {re.escape(str(build / 'liberty' / 'tt'))}: {REFUSED}\n",
                        error)


# ngspice's own error lines

@pytest.mark.parametrize("case, faults", [
    ("timestep_too_small", ['doAnalyses: TRAN: Timestep too small; time = 2.70331e-09, timestep = 4.88737e-23: '
                            'trouble with node "xdut.net12"']),
    ("unknown_subckt", ["Error: unknown subckt: xdut q q_n clk d reset_b vdd vss nocell "
                        "in line no. 13 from file deck.sp"]),
    ("missing_model", ["Error on line 3 or its substitute: m1 vdd vdd 0 0 nomodel w=1u l=1u",
                       "could not find a valid modelname"]),
    ("singular_matrix", ["Warning: singular matrix: check node v1#branch",
                         "Error: Transient op failed, timestep too small",
                         "doAnalyses: TRAN: Timestep too small; initial timepoint: cause unrecorded."]),
    ("missing_osdi", ['Error opening osdi lib "/opt/pdk/nokit/libs.tech/ngspice/osdi/psp103.osdi": '
                      'No such file or directory!',
                      "Error: Library /opt/pdk/nokit/libs.tech/ngspice/osdi/psp103.osdi couldn't be loaded!",
                      'Error opening osdi lib "/opt/pdk/nokit/libs.tech/ngspice/osdi/psp103_nqs.osdi": '
                      'No such file or directory!']),
])
def test_fault_lines(case, faults):
    assert ngspice_faults((CASES / f"{case}.out").read_text()) == faults


def test_fault_lines_keep_carriage_returns():
    # ngspice ends its progress lines with a carriage return and prints the timestep error straight after
    text = (CASES / "timestep_too_small.out").read_bytes().decode()
    assert "\r" in text
    assert ngspice_faults(text)[0].startswith("doAnalyses: TRAN: Timestep too small")


def test_fault_lines_aftermath_only():
    text = "Circuit: * plain\n\nError: circuit not parsed.\n\nTotal DRAM available = 24103.855 MB.\n"
    assert ngspice_faults(text) == ["Error: circuit not parsed."]


def test_fault_lines_none():
    assert ngspice_faults("Total DRAM available = 24103.855 MB.\nStack = 0 bytes.\n") == []


def failed_process(output):
    """A child that prints `output` and exits with 1, in place of ngspice; the runner reaps it by its pid."""
    def start(*args, **keywords):
        return POPEN([sys.executable, "-c", "import sys; sys.stdout.write(sys.argv[1]); sys.exit(1)", output],
                     stdout=subprocess.PIPE, text=True)
    return start


@pytest.mark.parametrize("case, quoted", [
    ("timestep_too_small", "doAnalyses: TRAN: Timestep too small; time = 2.70331e-09"),
    ("unknown_subckt", "Error: unknown subckt: xdut q q_n clk d reset_b vdd vss nocell"),
])
def test_failed_run_quotes_ngspice(kit, tmp_path, monkeypatch, fake_ngspice, case, quoted):
    output = (CASES / f"{case}.out").read_text()
    runner = Runner(kit, tmp_path / "w00")
    monkeypatch.setattr(subprocess, "Popen", failed_process(output))
    with pytest.raises(RunError, match="^" + re.escape(f"deck plain: ngspice exited with 1: {quoted}")) as caught:
        runner.simulate(plain_run())
    assert "DRAM" not in str(caught.value)
    assert (tmp_path / "w00" / "ngspice.log").read_text() == output


def test_failed_run_without_error_line(kit, tmp_path, monkeypatch, fake_ngspice):
    runner = Runner(kit, tmp_path / "w00")
    monkeypatch.setattr(subprocess, "Popen", failed_process("Stack = 0 bytes.\n"))
    with pytest.raises(RunError, match="^deck plain: ngspice exited with 1: no error line in its output$"):
        runner.simulate(plain_run())


def edges_deck(kit, ports, load="1f", cell=CELL):
    nodes = " ".join(port.lower() for port in ports)
    return f"""* recoverfit edges Q with a {load} load
.lib {kit.corner_lib} mos_tt
.include ../../netlist/{CELL}.sp
.temp 25
.options method=gear reltol=1e-4 trtol=1

vvdd vdd 0 1.2
vvss vss 0 0
vreset_b reset_b 0 pwl(0 0 0.92n 0 0.951n 1.2)
vclk clk 0 pwl(0 0 1.4937n 0 1.5247n 1.2 2.0674n 1.2 2.0984n 0 2.6411n 0 2.6721n 1.2)
vd d 0 pwl(0 1.2 1.78055n 1.2 1.81155n 0)

xdut {nodes} {cell}
cload_q q 0 {load}

.save v(q)
.tran 4p 4n 0 40p

.control
set num_threads=1
.endc
.end
"""


@pytest.mark.spice
@pytest.mark.parametrize("load, cell, quoted", [
    ("-0.3p", CELL, "Timestep too small"),
    ("1f", "nocell", "Error: unknown subckt: xdut q q_n clk d reset_b vdd vss nocell"),
], ids=["negative load", "unknown cell"])
def test_ngspice_fault_quoted(testbed, folder, load, cell, quoted):
    runner = Runner(testbed.kit, folder)
    run = plain_run(edges_deck(testbed.kit, testbed.kitdata["cells"][CELL]["ports"], load, cell), "edges")
    with pytest.raises(RunError, match=re.escape(f"deck edges: ngspice exited with 1: ") + ".*" + re.escape(quoted)):
        runner.run(run)
    assert runner.stats.runs == 1


# unreadable cache entries

def test_unreadable_entry_counted(tmp_path):
    store = Cache(tmp_path)
    assert store.get(KEY) is None and store.unreadable == 0
    store.path(KEY).parent.mkdir(parents=True)
    store.path(KEY).write_text('{"schema": 2, "final": {"q"')
    assert store.get(KEY) is None and store.unreadable == 1
    store.put(KEY, RECORD)
    assert store.get(KEY) == RECORD and store.unreadable == 1


def test_stats_add_unreadable():
    total = RunStats(runs=1, unreadable=2)
    total.add(RunStats(cached=1, unreadable=3))
    assert (total.runs, total.cached, total.unreadable) == (1, 1, 5)
    assert total.as_dict()["unreadable"] == 5


@pytest.mark.parametrize("content", ['{"schema": 2, "final": {"q"', json.dumps({"schema": SCHEMA + 1}),
                                     json.dumps({"schema": SCHEMA})],
                         ids=["garbled", "other schema", "not a record"])
def test_unreadable_entry_rerun(kit, tmp_path, monkeypatch, fake_ngspice, content):
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-45")
    simulated = []

    def simulate(runner, run, folder=None):
        runner.stats.runs += 1
        simulated.append(run.name)
        return dict(RECORD)

    monkeypatch.setattr(Runner, "simulate", simulate)
    run = plain_run()
    Runner(kit, tmp_path / "w00", tmp_path / "cache").run(run)

    runner = Runner(kit, tmp_path / "w00", tmp_path / "cache")
    runner.cache.path(runner.key(run)).write_text(content)
    assert runner.run(run) == RECORD
    assert (runner.stats.runs, runner.stats.cached, runner.stats.unreadable) == (1, 0, 1)
    runner.run(run)
    assert (runner.stats.runs, runner.stats.cached, runner.stats.unreadable) == (1, 1, 1)
    assert simulated == ["plain", "plain"]


@pytest.mark.spice
def test_garbled_entry_rerun_by_ngspice(testbed, folder, tmp_path):
    run = plain_run(edges_deck(testbed.kit, testbed.kitdata["cells"][CELL]["ports"]), "edges")
    first = Runner(testbed.kit, folder, tmp_path / "cache").run(run)
    runner = Runner(testbed.kit, folder, tmp_path / "cache")
    path = runner.cache.path(runner.key(run))
    path.write_bytes(path.read_bytes()[:40])
    assert runner.run(run) == first
    assert (runner.stats.runs, runner.stats.cached, runner.stats.unreadable) == (1, 0, 1)


def test_worker_start_error_reaches_first_task(tmp_path):
    # a worker whose set-up fails keeps its error, so the task raises it rather than breaking the pool
    folders = Queue()
    folders.put(str(tmp_path / "w00"))
    recoverfit.pool._worker.clear()
    try:
        recoverfit.pool._start_worker(folders, "nokit", str(tmp_path), None)
        with pytest.raises(KitError, match="unknown kit 'nokit'"):
            recoverfit.pool._call("tt-20261222T120000Z", lambda kit, runner: None)
    finally:
        recoverfit.pool._worker.clear()


# progress lines

def test_progress_line_per_finished_table():
    lines = []
    progress = recoverfit.pool.Progress("sg13g2_dfrbp_1 tt", lambda text, **_: lines.append(text),
                                                terminal=False)
    progress.add("recovery", 2, searches=True)
    progress.add("capacitance", 1)
    progress.advance("recovery", 1, 12)
    assert lines == []
    progress.advance("recovery", 1, 9)
    progress.advance("capacitance", 1, 3)
    assert [line.rsplit(",", 1)[0] for line in lines] == [
        "sg13g2_dfrbp_1 tt: recovery finished, 2/2 searches, 1/2 tables, 21 ngspice runs",
        "sg13g2_dfrbp_1 tt: capacitance finished, 2/2 searches, 2/2 tables, 24 ngspice runs"]


def test_progress_on_a_terminal_rewrites_one_line():
    lines = []
    progress = recoverfit.pool.Progress("cell tt", lambda text, **_: lines.append(text), terminal=True)
    progress.add("removal", 2, searches=True)
    progress.advance("removal", 1, 5)
    progress.close()
    assert lines[0].startswith("\rcell tt: 1/2 searches, 0/1 tables, 5 ngspice runs") and lines[-1] == ""
