import dataclasses
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

import recoverfit.spice
from recoverfit.cli import main
from recoverfit.errors import KitError, RunError
from recoverfit.kit import load_kit
from recoverfit.raw import read_raw
from recoverfit.spice import Probes, Run, Runner, merge_decks
from tests.conftest import kit_entry
from recoverfit.arcs.constraint import Prediction
from recoverfit.search import floor_for

CONFIG = Path(__file__).parents[1] / "configs" / "sg13g2.toml"
CASES = Path(__file__).parent / "cases" / "runs"
CELL = "sg13g2_dfrbp_1"
RELAXED = 200e-12


def release_run(testbed, value=RELAXED):
    run, _ = testbed.asynchronous(None).build(testbed.entry("recovery", 0, 0), value)
    return run


def names_deck(run):
    return re.escape(f"deck {run.name}")


def cache_files(folder):
    return [path for path in folder.rglob("*") if path.is_file()]


# threads and cpu time

@pytest.mark.spice
def test_one_thread_a_run(testbed, folder):
    runner = Runner(testbed.kit, folder)
    runner.run(release_run(testbed))
    assert runner.stats.runs == 1

    # without num_threads=1 in the deck ngspice runs two OpenMP threads, whatever OMP_NUM_THREADS says
    assert runner.last_cpu <= 1.3 * runner.last_wall + 0.05, (runner.last_cpu, runner.last_wall)


def ladder_run():
    return Run("rc ladder", (CASES / "rc_ladder.sp").read_text(), Probes(vdd=1.2, nodes=["out"]), 4e-9)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@pytest.mark.spice
def test_runs_in_threads_count_their_own_cpu(testbed, tmp_path):
    runners = [Runner(testbed.kit, tmp_path / f"w{number:02d}") for number in range(4)]
    together = threading.Barrier(len(runners))
    spans, errors = [None] * len(runners), []

    def simulate(number):
        try:
            together.wait()
            start = time.monotonic()
            # simulate and not run, so that the ngspice -v of the cache key is not among the children
            runners[number].simulate(ladder_run())
            spans[number] = (start, time.monotonic())
        except Exception as error:
            errors.append(error)

    before = children_cpu()
    threads = [threading.Thread(target=simulate, args=(number,)) for number in range(len(runners))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    used = children_cpu() - before
    assert not errors, errors

    # the four runs must overlap, or the check says nothing about threads
    assert max(start for start, _ in spans) < min(end for _, end in spans), spans
    counted = [runner.stats.cpu_seconds for runner in runners]
    assert used - 0.01 <= sum(counted) <= used + 0.01, (counted, used)
    for runner in runners:
        assert runner.last_cpu <= 1.3 * runner.last_wall + 0.05, (runner.last_cpu, runner.last_wall)


@pytest.mark.parametrize("method", ["simulate", "simulate_trials"])
def test_cpu_of_another_threads_child_not_counted(testbed, tmp_path, method):
    # a stand-in for ngspice is held open while this thread runs and reaps a child of its own, whose CPU time
    # the process's RUSAGE_CHILDREN takes in and a run's own rusage must not
    folder = tmp_path / "w00"
    runner = Runner(testbed.kit, folder, executable=str(CASES / "held_ngspice.sh"))
    run = ladder_run()
    found = []

    def simulate():
        try:
            if method == "simulate":
                runner.simulate(run)
            else:
                found.append(runner.simulate_trials(merge_decks([run.deck]), [run], [None]))
        except RunError as error:
            found.append(error)

    thread = threading.Thread(target=simulate)
    thread.start()
    for _ in range(1000):
        if (folder / "started").exists():
            break
        time.sleep(0.01)
    else:
        (folder / "release").touch()
        thread.join()
        pytest.fail("the held stand-in for ngspice never started")
    before = children_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(2 * 10 ** 7))"], check=True)
    other = children_cpu() - before
    (folder / "release").touch()
    thread.join()

    assert other > 0.1, other
    assert runner.stats.processes == 1
    assert runner.stats.cpu_seconds < other / 2, (runner.stats.cpu_seconds, other)
    if method == "simulate":
        error, = found
        assert re.search(r"deck rc ladder: ngspice exited with 3", str(error)), error
        assert runner.last_cpu == runner.stats.cpu_seconds
    else:
        assert found == [[None]]


# failed runs

def assert_fails_uncached(testbed, folder, tmp_path, run, pattern, runs=1):
    cache = tmp_path / "cache"
    cache.mkdir()
    runner = Runner(testbed.kit, folder, cache)
    with pytest.raises(RunError, match=names_deck(run) + pattern):
        runner.run(run)
    assert runner.stats.runs == runs
    assert cache_files(cache) == []


@pytest.mark.spice
def test_unknown_cell_names_deck(testbed, folder, tmp_path):
    run = release_run(testbed)
    dut = testbed.bench().dut()
    run = dataclasses.replace(run, deck=run.deck.replace(dut, dut.replace(CELL, "nocell")))
    assert_fails_uncached(testbed, folder, tmp_path, run, ".*exited with")


@pytest.mark.spice
def test_missing_include_names_deck(testbed, folder, tmp_path):
    run = release_run(testbed)
    run = dataclasses.replace(run, deck=run.deck.replace(f"{CELL}.sp", "absent.sp"))
    # the cache key reads every included file, so the deck fails before ngspice starts
    assert_fails_uncached(testbed, folder, tmp_path, run, "", runs=0)


def cut(path):
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


def garble(path):
    data = path.read_bytes()
    path.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))


@pytest.mark.spice
@pytest.mark.parametrize("damage, fragment", [(cut, "cut short"), (garble, "No. Points")])
def test_damaged_raw_names_deck(testbed, folder, tmp_path, monkeypatch, damage, fragment):
    def damaged(path):
        damage(Path(path))
        return read_raw(path)

    monkeypatch.setattr(recoverfit.spice, "read_raw", damaged)
    run = release_run(testbed)
    assert_fails_uncached(testbed, folder, tmp_path, run, ".*" + fragment)


@pytest.mark.spice
def test_missing_vector_names_deck(testbed, folder, tmp_path):
    run = release_run(testbed)
    probes = Probes(vdd=run.probes.vdd, nodes=[*run.probes.nodes, "unsaved"])
    run = dataclasses.replace(run, probes=probes)
    assert_fails_uncached(testbed, folder, tmp_path, run, ".*unsaved")


# cache

@pytest.mark.spice
def test_second_run_from_cache(testbed, folder, tmp_path):
    run = release_run(testbed)
    runner = Runner(testbed.kit, folder, tmp_path / "cache")
    first = runner.run(run)
    second = runner.run(run)
    assert (runner.stats.runs, runner.stats.cached) == (1, 1)
    assert second == first

    key = runner.key(run)
    netlist = folder.parents[1] / "netlist" / f"{CELL}.sp"
    with open(netlist, "a") as stream:
        stream.write("* changed\n")
    changed = runner.key(run)
    assert changed != key
    assert runner.cache.get(changed) is None


# wrong kit

def test_wrong_kit(tmp_path, capsys):
    code = main(["--config", str(CONFIG), "--build", str(tmp_path), "kit", "--kit", "nokit"])
    assert code == 2
    error = capsys.readouterr().err
    assert error.startswith("recoverfit: unknown kit 'nokit'")
    assert not (tmp_path / "kit.json").exists()
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


# constraint signs against the kit

def sign(value):
    return (value > 0) - (value < 0)


@pytest.mark.spice
@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_constraint_signs(testbed, folder, recovery_search, kind):
    """Both criteria at entries (0,0) and (0,3) carry the signs of the kit's tables.

    Column 3 starts from the pass-fail value of column 0, as the characterisation does along a row.
    """
    asynchronous = testbed.asynchronous(Runner(testbed.kit, folder))
    if kind == "recovery":
        first = recovery_search[1]
    else:
        first = asynchronous.search(testbed.entry(kind, 0, 0))
    warm = Prediction.around(first["pass_fail"], floor_for(kind), asynchronous.tau)
    last = asynchronous.search(testbed.entry(kind, 0, 3), warm)

    for column, result in ((0, first), (3, last)):
        shipped = kit_entry(testbed.kit, "RESET_B", f"{kind}_rising", "rise_constraint", 0, column)
        measured = (result["pass_fail"], result["margin"])
        assert [sign(value) for value in measured] == [sign(shipped)] * 2, (kind, column, shipped, measured)
