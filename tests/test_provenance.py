import json
import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

from recoverfit import cache
from recoverfit.arcs.bench import Corner
from recoverfit.cache import Cache
from recoverfit.cell import Cell
from recoverfit.characterise import Context, characterise, edge_bench
from recoverfit.cli import main
from recoverfit.errors import RecoverfitError
from recoverfit.kit import kit_stage, load_kit
from recoverfit.liberty import library_comment
from recoverfit.report import criteria_report
from recoverfit.spice import Probes, Run, Runner, RunStats
from tests.test_liberty import make_results
from tests.test_report import results as hand_report_results
from tests.test_trials import CASES, OFFSETS, PS, deck

ROOT = Path(__file__).parents[1]
CONFIG = ROOT / "configs" / "sg13g2.toml"
RUN_A = "tt-20261222T101500Z"
RUN_B = "tt-20261222T113000Z"
RUN_ID = re.compile(r"^tt-\d{8}T\d{6}Z$")


def provenance(entry):
    return entry["run_id"], entry["cpu_seconds"]


def measurement(entry):
    return {part: value for part, value in entry.items() if part not in ("run_id", "cpu_seconds")}


# the runner with a stand-in for ngspice

@pytest.fixture
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture
def fake_spice(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-45")
    executable = tmp_path / "fake-ngspice"
    executable.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    executable.chmod(0o755)
    return str(executable)


def runner_of(kit, tmp_path, executable, run_id):
    folder = tmp_path / "w00"
    folder.mkdir(exist_ok=True)
    (folder / "cell.sp").write_text("* stand-in cell\n")
    return Runner(kit, folder, tmp_path / "cache", executable=executable, run_id=run_id)


def fake_runs(count):
    clocks = ["0 0 1n 1.2", "0 0 3n 1.2", "0 0 2n 1.2", "0 0 4n 1.2"]
    return [Run(f"trial {number}", deck(f"* recoverfit {number}", clock=clocks[number], tran=f".tran 1p {4 + number}n"),
                Probes(vdd=1.2, nodes=["q"]), (4 + number) * 1e-9)
            for number in range(count)]


def test_record_names_its_run_and_cpu_share(kit, tmp_path, fake_spice):
    runner = runner_of(kit, tmp_path, fake_spice, RUN_A)
    run, = fake_runs(1)
    record = runner.run(run)
    entry = runner.cache.get(runner.key(run))
    assert provenance(entry) == (RUN_A, runner.stats.cpu_seconds) and runner.stats.cpu_seconds > 0
    assert measurement(entry) == record and "run_id" not in record and "cpu_seconds" not in record
    assert runner.stats.by_run() == {RUN_A: {"runs": 1, "cpu_seconds": round(runner.stats.cpu_seconds, 3)}}


def test_deck_and_key_free_of_the_run_id(kit, tmp_path, fake_spice):
    first = runner_of(kit, tmp_path, fake_spice, RUN_A)
    second = Runner(kit, first.folder, tmp_path / "cache", executable=fake_spice, run_id=RUN_B)
    run, = fake_runs(1)
    assert first.key(run) == second.key(run)
    first.run(run)
    assert (first.folder / "deck.sp").read_text() == run.deck and RUN_A not in run.deck


def test_merged_trials_share_the_process_cpu_evenly(kit, tmp_path, fake_spice, monkeypatch):
    runner = runner_of(kit, tmp_path, fake_spice, RUN_A)
    runs = fake_runs(2)
    puts = []
    put = Cache.put
    monkeypatch.setattr(Cache, "put", lambda store, key, entry: (puts.append((key, entry["cpu_seconds"])),
                                                                 put(store, key, entry)))
    records = runner.run_many(runs, most=3)
    assert (runner.stats.runs, runner.stats.processes) == (2, 1)
    cpu = runner.stats.cpu_seconds
    entries = [runner.cache.get(runner.key(run)) for run in runs]
    assert [provenance(entry) for entry in entries] == [(RUN_A, cpu / 2)] * 2
    assert sum(entry["cpu_seconds"] for entry in entries) == pytest.approx(cpu, rel=0, abs=1e-9)
    assert [measurement(entry) for entry in entries] == records

    # each trial is put at its marker, then again with its share once the process is reaped
    keys = [runner.key(run) for run in runs]
    assert [key for key, _ in puts] == keys + keys
    assert [share for _, share in puts[2:]] == [cpu / 2] * 2


@pytest.mark.spice
def test_merged_recovery_trials_share_the_process_cpu(testbed, tmp_path):
    bench = testbed.asynchronous(None)
    entry = testbed.entry("recovery", 0, 0)
    runs = [bench.build(entry, offset * PS)[0] for offset in OFFSETS]
    runner = Runner(testbed.kit, testbed.folder(tmp_path), tmp_path / "cache", run_id=RUN_A)
    runner.run_many(runs, most=3)
    assert (runner.stats.runs, runner.stats.processes) == (3, 1)
    shares = [runner.cache.get(runner.key(run))["cpu_seconds"] for run in runs]
    assert shares == [runner.stats.cpu_seconds / 3] * 3 and runner.stats.cpu_seconds > 0
    assert sum(shares) == pytest.approx(runner.stats.cpu_seconds, rel=0, abs=1e-9)


def test_cache_hits_counted_by_the_run_that_measured_them(kit, tmp_path, fake_spice):
    runs = fake_runs(3)
    first = runner_of(kit, tmp_path, fake_spice, RUN_A)
    first.run(runs[0])
    first.run(runs[1])
    shares = [first.stats.measured[RUN_A][first.key(run)] for run in runs[:2]]

    second = runner_of(kit, tmp_path, fake_spice, RUN_B)
    second.run(runs[0])
    second.run_many(runs, most=3)
    # three hits, one of them a record read twice, and one run of its own
    assert (second.stats.runs, second.stats.processes, second.stats.cached) == (1, 1, 3)
    assert second.stats.counts() == {RUN_A: 2, RUN_B: 1}
    parts = second.stats.by_run()
    assert [(run_id, part["runs"]) for run_id, part in parts.items()] == [(RUN_A, 2), (RUN_B, 1)]
    assert parts[RUN_A]["cpu_seconds"] == pytest.approx(first.stats.cpu_seconds, rel=0, abs=1e-3)
    assert parts[RUN_B]["cpu_seconds"] == pytest.approx(second.stats.cpu_seconds, rel=0, abs=1e-3)
    assert sum(shares) == pytest.approx(first.stats.cpu_seconds, rel=0, abs=1e-9)


def test_stats_add_counts_a_record_once():
    total = RunStats(runs=1, cpu_seconds=0.5, measured={RUN_A: {"a": 0.5}})
    total.add(RunStats(cached=2, measured={RUN_A: {"a": 0.5, "b": 0.75}, RUN_B: {"c": 1.25}}))
    assert (total.runs, total.cached, total.cpu_seconds) == (1, 2, 0.5)
    assert total.by_run() == {RUN_A: {"runs": 2, "cpu_seconds": 1.25}, RUN_B: {"runs": 1, "cpu_seconds": 1.25}}


def test_old_record_not_found_nor_unreadable(kit, tmp_path, fake_spice, monkeypatch):
    runner = runner_of(kit, tmp_path, fake_spice, RUN_A)
    run, = fake_runs(1)
    monkeypatch.setattr(cache, "SCHEMA", 2)
    old_key = runner.key(run)
    monkeypatch.undo()
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-45")
    old = {"schema": 2, "tstop": 4e-9, "crossings": {}, "final": {"q": 1.2}, "marks": {}, "windows": {}}
    runner.cache.put(old_key, old)

    assert runner.key(run) != old_key
    runner.run(run)
    assert (runner.stats.runs, runner.stats.cached, runner.stats.unreadable) == (1, 0, 0)


def test_record_without_its_run_unreadable(kit, tmp_path, fake_spice):
    runner = runner_of(kit, tmp_path, fake_spice, RUN_A)
    run, = fake_runs(1)
    runner.run(run)
    path = runner.cache.path(runner.key(run))
    path.write_text(json.dumps(measurement(json.loads(path.read_text()))))
    again = runner_of(kit, tmp_path, fake_spice, RUN_B)
    again.run(run)
    assert (again.stats.runs, again.stats.cached, again.stats.unreadable) == (1, 0, 1)
    assert provenance(again.cache.get(again.key(run)))[0] == RUN_B


# the Liberty comment and the report

def hand_results(measured_by, cell="sg13g2_dfrbp_1", run_id=RUN_B):
    return {"cell": cell, "run_id": run_id, "measured_by": measured_by}


def test_comment_names_the_measuring_runs_of_every_cell():
    results = [hand_results({RUN_A: {"runs": 120, "cpu_seconds": 90.0}}),
               hand_results({RUN_A: {"runs": 30, "cpu_seconds": 20.0}, RUN_B: {"runs": 7, "cpu_seconds": 5.5}},
                            cell="sg13g2_dlhrq_1")]
    assert library_comment(results) == (f"generated by recoverfit (recoverfit liberty) from 157 of its own ngspice "
                                        f"runs (150 in run {RUN_A}, 7 in run {RUN_B}); regenerate rather than edit")
    # the run that wrote the results and only read the cache is not named
    assert RUN_B not in library_comment(results[:1])


def test_comment_without_measuring_runs_refused():
    with pytest.raises(RecoverfitError, match="the results of sg13g2_dfrbp_1 name no run that measured them"):
        library_comment([hand_results({})])


def report_results(measured_by, stats):
    results = hand_report_results()
    results.update(run_id=RUN_B, measured_by=measured_by, stats=stats)
    return results


def test_report_gives_own_figures_and_the_parts():
    stats = {"runs": 12, "processes": 10, "cached": 150, "unreadable": 0, "cpu_seconds": 9.0, "workers": 2}
    text = criteria_report(report_results({RUN_A: {"runs": 150, "cpu_seconds": 120.0},
                                           RUN_B: {"runs": 12, "cpu_seconds": 9.0}}, stats))
    # 162 runs and (120 + 9) / 60 = 2.15 CPU minutes in all
    assert text.splitlines()[-1] == (
        f"The run made 12 ngspice runs in 10 processes (150 more came from the cache, and 0 cache entries could not "
        f"be read and were rerun) in 0.1 CPU minutes on 2 workers. The results use the records of 162 ngspice runs "
        f"in 2.1 CPU minutes: 150 in 2.0 CPU minutes of run {RUN_A} and 12 in 0.1 CPU minutes of run {RUN_B}.")


def test_report_of_a_run_wholly_from_the_cache():
    stats = {"runs": 0, "processes": 0, "cached": 150, "unreadable": 0, "cpu_seconds": 0.0, "workers": 2,
             "measured": {"runs": 150, "cpu_seconds": 120.0, "run_ids": [RUN_A]}}
    text = criteria_report(report_results({RUN_A: {"runs": 150, "cpu_seconds": 120.0}}, stats))
    assert text.splitlines()[-1].endswith(
        f"in 0.0 CPU minutes on 2 workers. The results use the records of run {RUN_A}, 150 ngspice runs in 2.0 CPU "
        f"minutes.")
    # 120 CPU seconds over the 150 runs that measured the records
    assert "| CPU seconds per run | 0.80 |" in text.splitlines()


@pytest.mark.parametrize("command", ["liberty", "report"])
def test_results_without_measuring_runs_refused(tmp_path, capsys, command):
    build = tmp_path / "build"
    cells = tomllib.loads((ROOT / "configs" / "cells.toml").read_text())
    kitdata = kit_stage(load_kit("ihp-sg13g2"), cells, ["sg13g2_dfrbp_1"], build)
    results = make_results(kitdata["header"], corner={"name": "tt", "process": "tt", "section": "mos_tt",
                                                      "vdd": 1.2, "temp": 25.0})
    del results["measured_by"]
    path = build / "results" / "tt" / "sg13g2_dfrbp_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({**results, "tau": 180.9e-12, "stats": {"runs": 0, "cached": 1}}))
    assert main(["--config", str(CONFIG), "--build", str(build), command, "--cell", "sg13g2_dfrbp_1"]) == 2
    assert capsys.readouterr().err == (f"recoverfit: {path} lacks measured_by: run 'recoverfit --build {build} "
                                       f"characterise --corner tt --cell sg13g2_dfrbp_1' again\n")


# characterisations of one latch at a few entries

LATCH = "sg13g2_dlhrq_1"
GRID = {"index_1": [0.0186, 0.0966], "index_2": [0.001]}


def quiet(*args, **keywords):
    pass


class Setting:
    """One latch on a 1 by 1 constraint grid, one pulse width slew and two delay entries."""

    def __init__(self, build):
        self.project = tomllib.loads(CONFIG.read_text())
        cells = tomllib.loads((ROOT / "configs" / "cells.toml").read_text())
        self.kit = load_kit(self.project["kit"])
        kitdata = kit_stage(self.kit, cells, [LATCH], build)
        constraint = {**kitdata["header"]["constraint_template"], "index_1": [0.0186], "index_2": [0.0186]}
        self.kitdata = {**kitdata, "header": {**kitdata["header"], "constraint_template": constraint}}
        self.cell = Cell.from_config(LATCH, cells[LATCH])
        self.corner = Corner("tt", "tt", "mos_tt", 1.2, 25)

    def characterise(self, build, workers=1, scheduler=None):
        return characterise(self.kitdata, self.cell, self.corner, self.project["simulation"]["options"],
                            self.project["criteria"], build, workers, pdk_root=os.environ.get("PDK_ROOT"), log=quiet,
                            grid=GRID, pulse_grid=[0.0186], scheduler=scheduler)

    def edge_keys(self, build, tau):
        """The cache keys of the output edge decks, by (slew, load) index."""
        header = {**self.kitdata["header"], "delay_template": {**self.kitdata["header"]["delay_template"], **GRID}}
        context = Context(self.kitdata["kit"], header, self.cell, tuple(self.kitdata["cells"][LATCH]["ports"]),
                          self.corner, self.project["simulation"]["options"], self.project["criteria"], tau=tau)
        runner = Runner(self.kit, Path(build) / "runs" / "w00")
        bench = edge_bench(context.bench(self.kit), None, self.cell)
        return {(i, j): runner.key(bench.build(slew * 1e-9, load * 1e-12, "Q")[0])
                for i, slew in enumerate(GRID["index_1"]) for j, load in enumerate(GRID["index_2"])}


@pytest.fixture(scope="module")
def first(tmp_path_factory):
    """A cold characterisation, run A, and its build folder."""
    build = tmp_path_factory.mktemp("first") / "build"
    setting = Setting(build)
    return setting, build, setting.characterise(build)


def copy_of(build, tmp_path):
    target = tmp_path / "build"
    shutil.copytree(build, target)
    return target


def every_entry(results):
    """The measuring runs of every constraint, pulse width and output edge entry."""
    found = [entry["measured_by"] for table in results["constraints"] for entry in table["entries"]]
    found += [entry["measured_by"] for table in results["pulses"] for entry in table["entries"]]
    found += [cell for rows in results["edges_measured_by"].values() for row in rows for cell in row]
    return found


def cached_entries(build):
    return [json.loads(path.read_text()) for path in (build / "cache").rglob("*.json")]


@pytest.mark.spice
def test_first_run_names_itself(first):
    _, build, results = first
    run_id, stats = results["run_id"], results["stats"]
    assert RUN_ID.match(run_id)
    assert stats["runs"] > 0 and stats["cached"] == 0

    # a cold run measured every record itself, each once
    assert list(results["measured_by"]) == [run_id] and results["measured_by"][run_id]["runs"] == stats["runs"]
    assert results["measured_by"][run_id]["cpu_seconds"] == pytest.approx(stats["cpu_seconds"], rel=0, abs=2e-3)
    assert (stats["measured"]["runs"], stats["measured"]["run_ids"]) == (stats["runs"], [run_id])
    assert stats["measured"]["cpu_seconds"] == pytest.approx(stats["cpu_seconds"], rel=0, abs=2e-3)
    entries = cached_entries(build)
    assert len(entries) == stats["runs"] and {entry["run_id"] for entry in entries} == {run_id}
    assert run_id not in (build / "runs" / "w00" / "deck.sp").read_text()
    assert sum(entry["cpu_seconds"] for entry in entries) == pytest.approx(stats["cpu_seconds"], rel=0, abs=2e-3)

    measured = every_entry(results)
    assert len(measured) == 6 + 2 + 2
    assert all(list(entry) == [run_id] and entry[run_id] > 0 for entry in measured)
    assert results["edges_measured_by"] == {"Q": [[{run_id: 1}], [{run_id: 1}]]}
    assert library_comment([results]) == (f"generated by recoverfit (recoverfit liberty) from {stats['runs']} of "
                                          f"its own ngspice runs ({stats['runs']} in run {run_id}); regenerate "
                                          f"rather than edit")


@pytest.mark.spice
def test_second_run_from_the_cache_names_the_first(first, tmp_path):
    setting, build, earlier = first
    build = copy_of(build, tmp_path)
    results = setting.characterise(build)
    first_id, stats = earlier["run_id"], results["stats"]
    assert RUN_ID.match(results["run_id"]) and results["run_id"] != first_id

    # no run of its own: every request of run A is a hit, and every record is run A's
    assert (stats["runs"], stats["processes"], stats["cpu_seconds"]) == (0, 0, 0.0)
    assert stats["cached"] == earlier["stats"]["runs"] + earlier["stats"]["cached"]
    assert results["measured_by"] == earlier["measured_by"]
    assert stats["measured"] == earlier["stats"]["measured"]
    assert every_entry(results) == every_entry(earlier)

    runs = earlier["stats"]["runs"]
    assert library_comment([results]) == (f"generated by recoverfit (recoverfit liberty) from {runs} of its own "
                                          f"ngspice runs ({runs} in run {first_id}); regenerate rather than edit")
    minutes = earlier["stats"]["cpu_seconds"] / 60
    assert criteria_report(results).splitlines()[-1].endswith(
        f"The results use the records of run {first_id}, {runs} ngspice runs in {minutes:.1f} CPU minutes.")


@pytest.mark.spice
def test_resumed_run_sums_both_parts(first, tmp_path):
    setting, build, earlier = first
    build = copy_of(build, tmp_path)
    store = Cache(build / "cache")
    keys = setting.edge_keys(build, earlier["tau"])
    lost = [provenance(store.get(key))[1] for key in keys.values()]
    for key in keys.values():
        store.path(key).unlink()

    results = setting.characterise(build)
    first_id, own_id, stats = earlier["run_id"], results["run_id"], results["stats"]
    runs, cpu = earlier["stats"]["runs"], earlier["stats"]["cpu_seconds"]

    # the two edge decks run again, the rest from run A
    assert (stats["runs"], stats["processes"]) == (2, 2)
    assert stats["cached"] == runs + earlier["stats"]["cached"] - 2
    parts = results["measured_by"]
    assert list(parts) == [first_id, own_id]
    assert parts[first_id]["runs"] == runs - 2
    assert parts[first_id]["cpu_seconds"] == pytest.approx(cpu - sum(lost), rel=0, abs=2e-3)
    assert parts[own_id]["runs"] == 2
    assert parts[own_id]["cpu_seconds"] == pytest.approx(stats["cpu_seconds"], rel=0, abs=2e-3)
    assert stats["measured"]["runs"] == runs and stats["measured"]["run_ids"] == [first_id, own_id]
    assert stats["measured"]["cpu_seconds"] == pytest.approx(cpu - sum(lost) + stats["cpu_seconds"], rel=0,
                                                             abs=3e-3)

    assert results["edges_measured_by"] == {"Q": [[{own_id: 1}], [{own_id: 1}]]}
    assert every_entry(results)[:8] == every_entry(earlier)[:8]
    assert library_comment([results]) == (f"generated by recoverfit (recoverfit liberty) from {runs} of its own "
                                          f"ngspice runs ({runs - 2} in run {first_id}, 2 in run {own_id}); "
                                          f"regenerate rather than edit")
    report = criteria_report(results)
    assert f"The results use the records of {runs} ngspice runs in " in report
    assert f": {runs - 2} in " in report and f"CPU minutes of run {first_id} and 2 in " in report
    assert report.rstrip().endswith(f"CPU minutes of run {own_id}.")


@pytest.mark.spice
def test_cluster_run_gives_its_threads_and_its_id(first, tmp_path):
    try:
        from distributed import LocalCluster
    except ImportError:
        pytest.fail("dask.distributed is not installed, so the cluster pool cannot be tested: "
                    "install it into the project's environment")
    setting, build, earlier = first
    build = copy_of(build, tmp_path)
    store = Cache(build / "cache")
    key = setting.edge_keys(build, earlier["tau"])[(1, 0)]
    store.path(key).unlink()

    with LocalCluster(n_workers=1, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        results = setting.characterise(build, workers=2, scheduler=cluster.scheduler_address)
    stats = results["stats"]
    assert stats["workers"] == 1
    assert (stats["runs"], results["measured_by"][results["run_id"]]["runs"]) == (1, 1)
    assert provenance(store.get(key))[0] == results["run_id"]
    assert results["edges_measured_by"]["Q"][1] == [{results["run_id"]: 1}]
