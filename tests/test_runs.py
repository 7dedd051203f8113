import dataclasses
import re
from pathlib import Path

import pytest

import recoverfit.spice
from recoverfit.cli import main
from recoverfit.errors import KitError, RunError
from recoverfit.kit import load_kit
from recoverfit.raw import read_raw
from recoverfit.spice import Probes, Runner
from tests.conftest import kit_entry
from recoverfit.arcs.constraint import Prediction
from recoverfit.search import floor_for

CONFIG = Path(__file__).parents[1] / "configs" / "sg13g2.toml"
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
