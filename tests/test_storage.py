import copy
import errno
import json
import os
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

import recoverfit.characterise
import recoverfit.spice
from recoverfit import cache
from recoverfit.cache import SCHEMA, Cache
from recoverfit.cli import main
from recoverfit.errors import RawError, RunError
from recoverfit.kit import kit_stage, load_kit
from recoverfit.raw import read_raw
from recoverfit.spice import Probes, Run, Runner, RunStats
from recoverfit.storage import CACHE_BYTES_PER_CELL, RAW_BYTES, SpaceError, require_space

CONFIG = Path(__file__).parents[1] / "configs" / "sg13g2.toml"
RC = Path(__file__).parent / "cases" / "raw" / "rc.bin"
CELL = "sg13g2_dfrbp_1"
PLENTY = 10**12
CUTS = {"empty": 0, "in the header": 100, "in the data": 1000}


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(autouse=True)
def version(monkeypatch):
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-45")


def free_space(monkeypatch, space, inodes=10**6):
    """statvfs of every folder as `space` bytes and `inodes` inodes free to this user."""
    def statvfs(path):
        return SimpleNamespace(f_bavail=space, f_frsize=1, f_files=10**7, f_favail=inodes)

    monkeypatch.setattr(os, "statvfs", statvfs)


def failing_write(monkeypatch, name, code):
    """Path.write_text raising `code` for files called `name` and writing every other file."""
    write_text = Path.write_text

    def write(path, text, *arguments, **keywords):
        if path.name == name:
            raise OSError(code, os.strerror(code), str(path))
        return write_text(path, text, *arguments, **keywords)

    monkeypatch.setattr(Path, "write_text", write)


def cut_raw(folder, size):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.raw"
    path.write_bytes(RC.read_bytes()[:size])
    return path


def one_line(text):
    return "\n" not in text.strip()


def stand_in(tmp_path, size):
    """An ngspice that writes the first `size` bytes of a good raw file to its -r argument and exits 0."""
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir(exist_ok=True)
    script.write_text(f"#!/bin/sh\nhead -c {size} {RC} > \"$3\"\necho stand-in\n")
    script.chmod(0o755)
    return str(script)


def plain_run(name="plain"):
    return Run(name=name, deck=f"* {name}\n.end\n", probes=Probes(vdd=1.2, nodes=["out"]), tstop=5e-9)


# a full device

@pytest.mark.parametrize("size", CUTS.values(), ids=CUTS.keys())
def test_cut_raw_file_on_a_full_device(tmp_path, monkeypatch, size):
    path = cut_raw(tmp_path / "w00", size)
    free_space(monkeypatch, 0)
    with pytest.raises(SpaceError) as error:
        read_raw(path)
    message = str(error.value)
    assert message.startswith(f"no space left on the device of {path.parent}: the raw file run.raw ")
    assert one_line(message) and "deck" not in message


@pytest.mark.parametrize("size", CUTS.values(), ids=CUTS.keys())
def test_cut_raw_file_with_space_is_a_format_error(tmp_path, monkeypatch, size):
    path = cut_raw(tmp_path / "w00", size)
    free_space(monkeypatch, PLENTY)
    with pytest.raises(RawError, match=f"^{re.escape(str(path))}: ") as error:
        read_raw(path)
    assert "no space left" not in str(error.value)


def test_space_just_below_one_raw_file(tmp_path, monkeypatch):
    path = cut_raw(tmp_path / "w00", 1000)
    free_space(monkeypatch, RAW_BYTES - 1)
    with pytest.raises(SpaceError):
        read_raw(path)
    free_space(monkeypatch, RAW_BYTES)
    with pytest.raises(RawError):
        read_raw(path)


def test_cut_raw_file_without_a_free_inode(tmp_path, monkeypatch):
    path = cut_raw(tmp_path / "w00", 0)
    free_space(monkeypatch, PLENTY, inodes=0)
    with pytest.raises(SpaceError, match=r"\(no free inode\)$"):
        read_raw(path)


def test_missing_raw_file_on_a_full_device(tmp_path, monkeypatch):
    free_space(monkeypatch, 0)
    with pytest.raises(SpaceError, match=f"^no space left on the device of {re.escape(str(tmp_path))}: "):
        read_raw(tmp_path / "run.raw")


def test_ngspice_exits_0_with_a_cut_raw_file(kit, tmp_path, monkeypatch):
    runner = Runner(kit, tmp_path / "w00", executable=stand_in(tmp_path, 1000))
    free_space(monkeypatch, 0)
    with pytest.raises(SpaceError) as error:
        runner.run(plain_run())
    message = str(error.value)
    assert message.startswith(f"no space left on the device of {tmp_path / 'w00'}: the raw file run.raw ")
    assert one_line(message) and "deck" not in message

    free_space(monkeypatch, PLENTY)
    with pytest.raises(RunError, match=f"^deck plain: {re.escape(str(tmp_path / 'w00' / 'run.raw'))}: "
                                       "plot 'Transient Analysis' is cut short"):
        runner.run(plain_run())


def test_cut_trial_raw_file_is_not_rerun(kit, tmp_path, monkeypatch):
    # a trial of a merged deck that is short for want of space fails at once rather than being rerun alone
    runner = Runner(kit, tmp_path / "w00")
    path = cut_raw(tmp_path / "w00", 1000).rename(tmp_path / "w00" / "t0.raw")
    free_space(monkeypatch, 0)
    with pytest.raises(SpaceError, match="the raw file t0.raw "):
        runner.read_trial(path, plain_run())
    free_space(monkeypatch, PLENTY)
    assert runner.read_trial(path, plain_run()) is None


@pytest.mark.parametrize("code", [errno.ENOSPC, errno.EDQUOT], ids=["ENOSPC", "EDQUOT"])
@pytest.mark.parametrize("name", ["deck.sp", "ngspice.log"])
def test_unwritten_file_of_a_run(kit, tmp_path, monkeypatch, name, code):
    runner = Runner(kit, tmp_path / "w00", executable=stand_in(tmp_path, 10**6))
    failing_write(monkeypatch, name, code)
    free_space(monkeypatch, PLENTY)
    with pytest.raises(SpaceError) as error:
        runner.simulate(plain_run())
    assert str(error.value) == (f"no space left on the device of {tmp_path / 'w00'}: cannot write {name} "
                                f"({os.strerror(code)})")


@pytest.mark.parametrize("name", ["deck.sp", "ngspice.log"])
def test_unwritten_file_of_a_merged_deck(kit, tmp_path, monkeypatch, name):
    runner = Runner(kit, tmp_path / "w00", executable=stand_in(tmp_path, 10**6))
    failing_write(monkeypatch, name, errno.ENOSPC)
    with pytest.raises(SpaceError, match=f"^no space left on the device of {re.escape(str(tmp_path / 'w00'))}: "
                                         f"cannot write {name} "):
        runner.simulate_trials("* merged\n.end\n", [plain_run(), plain_run("second")], ["first", "second"])


@pytest.mark.parametrize("name", ["deck.sp", "ngspice.log"])
def test_unwritten_file_for_another_reason(kit, tmp_path, monkeypatch, name):
    # the write's own errno decides, even on a device that is nearly full
    runner = Runner(kit, tmp_path / "w00", executable=stand_in(tmp_path, 10**6))
    failing_write(monkeypatch, name, errno.EACCES)
    free_space(monkeypatch, 0)
    with pytest.raises(RunError, match="Permission denied") as error:
        runner.simulate(plain_run())
    assert not isinstance(error.value, SpaceError)


def test_unwritten_run_folder(kit, tmp_path, monkeypatch):
    def copyfile(source, target):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    monkeypatch.setattr(recoverfit.spice.shutil, "copyfile", copyfile)
    with pytest.raises(SpaceError, match=f"^no space left on the device of {re.escape(str(tmp_path / 'w00'))}: "
                                         "cannot set up the run folder"):
        Runner(kit, tmp_path / "w00")


@pytest.mark.parametrize("code", [errno.ENOSPC, errno.EDQUOT], ids=["ENOSPC", "EDQUOT"])
def test_unwritten_cache_entry(tmp_path, monkeypatch, code):
    def dump(record, stream, **keywords):
        raise OSError(code, os.strerror(code))

    monkeypatch.setattr(cache.json, "dump", dump)
    store = Cache(tmp_path / "cache")
    key = "ab" + "0" * 62
    with pytest.raises(SpaceError) as error:
        store.put(key, {"schema": SCHEMA})
    assert str(error.value) == (f"no space left on the device of {tmp_path / 'cache'}: cannot write the cache entry "
                                f"{key}.json ({os.strerror(code)})")
    assert list(store.path(key).parent.iterdir()) == []


def test_space_needed_before_a_characterisation(tmp_path, monkeypatch):
    for folder in ("runs", "cache"):
        (tmp_path / folder).mkdir()
    need = 4 * 3 * RAW_BYTES + 6 * CACHE_BYTES_PER_CELL
    free_space(monkeypatch, need)
    require_space(tmp_path, 4, 6, 2)
    free_space(monkeypatch, need - 1)
    with pytest.raises(SpaceError, match=f"^too little space on the device of {re.escape(str(tmp_path))}: "):
        require_space(tmp_path, 4, 6, 2)


def test_cache_on_a_device_of_its_own(tmp_path, monkeypatch):
    for folder in ("runs", "cache"):
        (tmp_path / folder).mkdir()
    stat = os.stat

    def device(path, *arguments, **keywords):
        found = stat(path, *arguments, **keywords)
        if Path(path) == tmp_path / "cache":
            return SimpleNamespace(st_dev=found.st_dev + 1, st_mode=found.st_mode)
        return found

    def statvfs(path):
        space = 6 * CACHE_BYTES_PER_CELL - (Path(path) == tmp_path / "cache")
        return SimpleNamespace(f_bavail=space, f_frsize=1, f_files=10**7, f_favail=10**6)

    monkeypatch.setattr(os, "stat", device)
    monkeypatch.setattr(os, "statvfs", statvfs)
    require_space(tmp_path, 4, 5, 2)
    with pytest.raises(SpaceError, match=f"^too little space on the device of {re.escape(str(tmp_path / 'cache'))}: "):
        require_space(tmp_path, 4, 6, 2)


@pytest.mark.parametrize("space, refused", [(0, True), (PLENTY, False)], ids=["full", "plenty"])
def test_characterisation_refused_before_its_first_run(tmp_path, capsys, monkeypatch, space, refused):
    build = tmp_path / "build"
    cells = tomllib.loads((CONFIG.parent / "cells.toml").read_text())
    kit_stage(load_kit("ihp-sg13g2"), cells, [CELL], build)
    started = []

    def characterise(*arguments, **keywords):
        started.append(arguments[1].name)
        raise RunError("stopped after the check")

    monkeypatch.setattr(recoverfit.characterise, "characterise", characterise)
    free_space(monkeypatch, space)
    code = main(["--config", str(CONFIG), "--build", str(build), "characterise", "--workers", "2", "--cell", CELL])
    error = capsys.readouterr().err
    assert code == 2 and one_line(error)
    if refused:
        assert started == []
        assert error.startswith(f"recoverfit: too little space on the device of {build}: ")
        assert "0 kB free" in error
    else:
        assert started == [CELL]


# damaged cache entries

PROBES = Probes(vdd=1.2, nodes=["q", "clk"], currents=["vclk"], marks={"start": 1e-9},
                windows={"after": [1e-9, 4e-9]}, levels=[20.0, 50.0, 80.0])
COMPLETE = {
    "schema": SCHEMA, "tstop": 4e-9,
    "crossings": {node: {f"{edge}{level:g}": [2e-9] for level in (20, 50, 80) for edge in ("rise", "fall")}
                  for node in ("q", "clk")},
    "final": {"q": 1.2, "clk": 0.0},
    "marks": {"start": {"q": 0.0, "clk": 0.0}},
    "windows": {"after": {"q": [0.0, 1.2], "clk": [0.0, 1.2], "charge:vclk": -1e-15}},
}
# the same record as the cache holds it, with the run that measured it
ENTRY = {**COMPLETE, "run_id": "tt-20261222T120000Z", "cpu_seconds": 0.5}


def emptied():
    """The complete record with each inner part that the measurements read emptied or left out in turn."""
    cases = {}

    def case(name, change):
        record = copy.deepcopy(ENTRY)
        change(record)
        cases[name] = record

    case("no crossings of a node", lambda record: record["crossings"].pop("clk"))
    case("crossings of a node empty", lambda record: record["crossings"].update(q={}))
    case("one crossing left out", lambda record: record["crossings"]["q"].pop("fall50"))
    case("crossing times not a list", lambda record: record["crossings"]["q"].update(rise50=2e-9))
    case("no final level of a node", lambda record: record["final"].pop("q"))
    case("final level not a number", lambda record: record["final"].update(q="1.2"))
    case("marks empty", lambda record: record["marks"].clear())
    case("mark empty", lambda record: record["marks"].update(start={}))
    case("mark without a node", lambda record: record["marks"]["start"].pop("clk"))
    case("windows empty", lambda record: record["windows"].clear())
    case("window empty", lambda record: record["windows"].update(after={}))
    case("window without a node", lambda record: record["windows"]["after"].pop("q"))
    case("window without its charge", lambda record: record["windows"]["after"].pop("charge:vclk"))
    case("window extremes not a pair", lambda record: record["windows"]["after"].update(q=[0.0]))
    return cases


EMPTIED = emptied()


def runner_with(kit, tmp_path, monkeypatch, record=COMPLETE):
    """A runner whose every simulation gives `record` and is counted in `simulated`."""
    simulated = []

    def simulate(runner, run, folder=None):
        runner.stats.runs += 1
        simulated.append(run.name)
        return copy.deepcopy(record)

    monkeypatch.setattr(Runner, "simulate", simulate)
    runner = Runner(kit, tmp_path / "w00", tmp_path / "cache")
    return runner, simulated


def probed_run(name="probed"):
    return Run(name=name, deck=f"* {name}\n.end\n", probes=PROBES, tstop=4e-9)


def plant(runner, run, record):
    path = runner.cache.path(runner.key(run))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))


def test_complete_entry_is_read(kit, tmp_path, monkeypatch):
    runner, simulated = runner_with(kit, tmp_path, monkeypatch)
    plant(runner, probed_run(), ENTRY)
    assert runner.run(probed_run()) == COMPLETE
    assert (simulated, runner.stats.cached, runner.stats.unreadable) == ([], 1, 0)


@pytest.mark.parametrize("record", EMPTIED.values(), ids=EMPTIED.keys())
def test_entry_with_an_emptied_part_is_rerun(kit, tmp_path, monkeypatch, record):
    runner, simulated = runner_with(kit, tmp_path, monkeypatch)
    plant(runner, probed_run(), record)
    assert runner.run(probed_run()) == COMPLETE
    assert (simulated, runner.stats.cached, runner.stats.unreadable) == (["probed"], 0, 1)
    assert json.loads(runner.cache.path(runner.key(probed_run())).read_text()) == {
        **COMPLETE, "run_id": runner.run_id, "cpu_seconds": 0.0}


@pytest.mark.parametrize("name", ["crossing times not a list", "final level not a number",
                                  "window extremes not a pair"])
def test_entry_of_wrong_inner_types_without_probes(tmp_path, name):
    store = Cache(tmp_path)
    key = "ab" + "0" * 62
    store.put(key, EMPTIED[name])
    assert store.get(key) is None and store.unreadable == 1
    store.put(key, ENTRY)
    assert store.get(key) == ENTRY and store.unreadable == 1


# unreadable count

DAMAGED = '{"schema": 2, "final": {"q"'


def merged_runner(kit, tmp_path, monkeypatch, failing):
    """A runner whose merged decks finish every trial but those named in `failing`, each of which is then rerun
    alone; a trial that finishes is cached as the real runner caches it."""
    runner, simulated = runner_with(kit, tmp_path, monkeypatch)

    def simulate_trials(runner, deck, runs, keys, folder=None):
        runner.stats.runs += len(runs)
        records = [None if run.name in failing else copy.deepcopy(COMPLETE) for run in runs]
        for key, record in zip(keys, records):
            if record is not None:
                runner.keep(key, record, 0.5)
        return records

    monkeypatch.setattr(recoverfit.spice, "merge_decks", lambda decks: "* merged\n.end\n")
    monkeypatch.setattr(Runner, "simulate_trials", simulate_trials)
    return runner, simulated


def test_each_damaged_entry_counted_once(kit, tmp_path, monkeypatch):
    runs = [probed_run(f"trial {number}") for number in range(6)]
    runner, simulated = merged_runner(kit, tmp_path, monkeypatch, failing={"trial 1", "trial 4"})
    for number in (0, 1, 3, 4):
        plant(runner, runs[number], DAMAGED)
    plant(runner, runs[5], ENTRY)

    assert runner.run_many(runs, most=3) == [COMPLETE] * 6
    # trials 1 and 4 were read by run_many and again by the retry alone
    assert simulated == ["trial 1", "trial 4"]
    assert (runner.stats.runs, runner.stats.cached, runner.stats.unreadable) == (7, 1, 4)


def test_damaged_entry_read_by_two_tasks(kit, tmp_path, monkeypatch):
    # a failing rerun leaves the entry damaged, so every later task reads it again
    def simulate(runner, run, folder=None):
        runner.stats.runs += 1
        raise RunError(f"deck {run.name}: failed")

    monkeypatch.setattr(Runner, "simulate", simulate)
    total = RunStats()
    runners = [Runner(kit, tmp_path / f"w{number:02d}", tmp_path / "cache") for number in range(2)]
    plant(runners[0], probed_run("damaged"), DAMAGED)
    plant(runners[0], probed_run("other"), DAMAGED)
    for runner, names in ((runners[0], ["damaged"]), (runners[0], ["damaged", "other"]), (runners[1], ["damaged"])):
        # each task starts with stats of its own, as in a worker of the pool
        runner.stats = RunStats()
        for name in names:
            with pytest.raises(RunError):
                runner.run(probed_run(name))
        total.add(runner.stats)
    assert (total.runs, total.unreadable) == (4, 2)
    assert total.as_dict()["unreadable"] == 2


def test_counts_without_keys_still_add():
    total = RunStats(unreadable=2)
    total.add(RunStats(unreadable=3))
    assert total.unreadable == 5
