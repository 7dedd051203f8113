import sys
from pathlib import Path

import pytest

import recoverfit.spice
from recoverfit.cache import PROVENANCE, Cache
from recoverfit.spice import TRIAL_DONE, Probes, Run, Runner, merge_decks

CASES = Path(__file__).parent / "cases" / "runner"
PS = 1e-12
OFFSETS = (90, 110, 300)


def deck(title="* recoverfit a", clock="0 0 1n 1.2", data="0 0 2n 1.2", tran=".tran 1p 4n 0 20p",
         temp=".temp 25", data_source=None):
    data_source = data_source or f"vd d 0 pwl({data})"
    return (f"{title}\n.include cell.sp\n{temp}\n\nvclk clk 0 pwl({clock})\n{data_source}\n\nxdut clk d q cell\n"
            f".save v(q)\n{tran}\n\n.control\nset num_threads=1\n.endc\n.end\n")


def same_crossings(first, second):
    assert first["crossings"].keys() == second["crossings"].keys()
    for node, edges in first["crossings"].items():
        for edge, times in edges.items():
            assert times == pytest.approx(second["crossings"][node][edge], rel=0, abs=0.01 * PS), (node, edge)


def cut_middle(merge):
    """A merge whose second trial stops at half its tstop."""
    def merged(decks):
        text = merge(decks)
        lines = text.splitlines()
        analyses = [number for number, line in enumerate(lines) if line.startswith("tran ")]
        words = lines[analyses[1]].split()
        words[2] = f"{float(words[2]) / 2:.6e}"
        lines[analyses[1]] = " ".join(words)
        return "\n".join(lines) + "\n"
    return merged


@pytest.fixture(scope="module")
def trials(testbed, tmp_path_factory):
    """Recovery decks at three offsets and their records, each run alone in a runner without a cache."""
    bench = testbed.asynchronous(None)
    entry = testbed.entry("recovery", 0, 0)
    runs = [bench.build(entry, offset * PS)[0] for offset in OFFSETS]
    return runs, [Runner(testbed.kit, testbed.folder(tmp_path_factory.mktemp("single"))).run(run) for run in runs]


# merged decks

def test_merge_alters_every_changed_source():
    decks = [deck(), deck("* recoverfit b", clock="0 0 3n 1.2", tran=".tran 1p 5n 0 25p"),
             deck("* recoverfit c", data="0 0 4n 0", tran=".tran 1p 6n 0 30p")]
    merged = merge_decks(decks)
    head, block = merged.split(".control\n")
    assert head == decks[0].split(".control")[0].replace(".tran 1p 4n 0 20p\n", "")
    assert block.splitlines() == [
        "set num_threads=1",
        "alter @vclk[pwl] = [ 0 0 1n 1.2 ]", "alter @vd[pwl] = [ 0 0 2n 1.2 ]", "tran 1p 4n 0 20p",
        "write t0.raw", f"echo {TRIAL_DONE} 0",
        "alter @vclk[pwl] = [ 0 0 3n 1.2 ]", "alter @vd[pwl] = [ 0 0 2n 1.2 ]", "tran 1p 5n 0 25p",
        "write t1.raw", f"echo {TRIAL_DONE} 1",
        "alter @vclk[pwl] = [ 0 0 1n 1.2 ]", "alter @vd[pwl] = [ 0 0 4n 0 ]", "tran 1p 6n 0 30p",
        "write t2.raw", f"echo {TRIAL_DONE} 2",
        ".endc", ".end"]


@pytest.mark.parametrize("other", [
    deck(temp=".temp 125"),
    deck(data_source="vd d 0 1.2"),
    deck(title="recoverfit a"),
    deck() + "* one more line\n",
], ids=["another line", "a source without pwl", "a title not a comment", "another length"])
def test_merge_refused(other):
    assert merge_decks([deck(clock="0 0 3n 1.2"), other]) is None


def test_merge_with_more_in_the_control_block_refused():
    # a command beside the thread setting would be lost from the merged control block
    extra = [text.replace("set num_threads=1\n", "set num_threads=1\noption rshunt=1e12\n")
             for text in (deck(), deck(clock="0 0 3n 1.2"))]
    assert merge_decks(extra) is None


def test_merge_without_tran_refused():
    assert merge_decks([deck(tran="* no tran"), deck(tran="* no tran", clock="0 0 3n 1.2")]) is None


def test_bench_decks_merge(testbed):
    bench = testbed.asynchronous(None)
    entry = testbed.entry("recovery", 0, 0)
    runs = [bench.build(entry, offset * PS)[0] for offset in OFFSETS]
    block = merge_decks([run.deck for run in runs]).split(".control\n")[1].splitlines()
    assert [line.split("[")[0] for line in block if line.startswith("alter")] == ["alter @vclk"] * 3


# trials in one process against one process each

@pytest.mark.spice
def test_merged_trials_match_single_runs(testbed, trials, tmp_path):
    runs, singles = trials
    runner = Runner(testbed.kit, testbed.folder(tmp_path))
    records = runner.run_many(runs, most=3)
    for record, single in zip(records, singles):
        same_crossings(record, single)
    assert (runner.stats.runs, runner.stats.processes) == (3, 1)


@pytest.mark.spice
def test_trial_alone_and_after_another(testbed, trials, tmp_path):
    runs, singles = trials
    runner = Runner(testbed.kit, testbed.folder(tmp_path))
    keys = [runner.key(run) for run in runs[:2]]
    alone, = runner.simulate_trials(merge_decks([runs[1].deck]), runs[1:2], keys[1:])
    _, after = runner.simulate_trials(merge_decks([run.deck for run in runs[:2]]), runs[:2], keys)
    assert alone == after
    same_crossings(alone, singles[1])


@pytest.mark.spice
def test_trial_cut_short_rerun_alone(testbed, trials, tmp_path, monkeypatch):
    runs, singles = trials
    monkeypatch.setattr(recoverfit.spice, "merge_decks", cut_middle(merge_decks))
    runner = Runner(testbed.kit, testbed.folder(tmp_path))
    records = runner.run_many(runs, most=3)
    for record, single in zip(records, singles):
        same_crossings(record, single)
    assert records[1]["tstop"] == pytest.approx(runs[1].tstop, rel=1e-9, abs=0)
    assert (runner.stats.runs, runner.stats.processes) == (4, 2)


@pytest.mark.spice
def test_each_merged_trial_cached_under_its_own_key(testbed, trials, tmp_path):
    runs, singles = trials
    runner = Runner(testbed.kit, testbed.folder(tmp_path), tmp_path / "cache")
    records = runner.run_many(runs, most=3)
    cache = Cache(tmp_path / "cache")
    for run, record, single in zip(runs, records, singles):
        entry = cache.get(runner.key(run))
        assert {part: value for part, value in entry.items() if part not in PROVENANCE} == record
        assert entry["run_id"] == runner.run_id
        same_crossings(record, single)

    # a later characterisation reads every trial back and starts no ngspice
    again = Runner(testbed.kit, runner.folder, tmp_path / "cache")
    assert again.run_many(runs, most=3) == records
    assert (again.stats.runs, again.stats.processes, again.stats.cached) == (0, 0, 3)


@pytest.mark.spice
def test_each_merged_trial_read_with_its_own_probes(testbed, trials, tmp_path):
    """The longest trial first, so that a shorter one read with its stop time would seem cut and be run again."""
    runs, singles = trials
    runner = Runner(testbed.kit, testbed.folder(tmp_path))
    records = runner.run_many(runs[::-1], most=3)
    assert (runner.stats.runs, runner.stats.processes) == (3, 1)
    for run, record, single in zip(runs[::-1], records, singles[::-1]):
        same_crossings(record, single)
        assert record["tstop"] == pytest.approx(run.tstop, rel=1e-9, abs=0)
        assert record["marks"].keys() == single["marks"].keys() and record["windows"].keys() == single["windows"].keys()
        for node, level in record["marks"]["start"].items():
            assert level == pytest.approx(single["marks"]["start"][node], rel=0, abs=1e-3), node
        for node, extremes in record["windows"]["after"].items():
            assert extremes == pytest.approx(single["windows"]["after"][node], rel=0, abs=1e-3), node


# the runner alone, with a stand-in for ngspice

@pytest.fixture
def fake_spice(tmp_path):
    executable = tmp_path / "fake-ngspice"
    executable.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    executable.chmod(0o755)
    return str(executable)


def fake_runs():
    decks = [deck(), deck("* recoverfit b", clock="0 0 3n 1.2", tran=".tran 1p 5n 0 25p")]
    return [Run(f"trial {number}", text, Probes(vdd=1.2, nodes=["q"]), tstop)
            for number, (text, tstop) in enumerate(zip(decks, (4e-9, 5e-9)))]


def test_two_word_lines_of_ngspice_are_not_trial_markers(testbed, fake_spice, tmp_path):
    runner = Runner(testbed.kit, tmp_path / "w00", executable=fake_spice)
    runs = fake_runs()
    records = runner.simulate_trials(merge_decks([run.deck for run in runs]), runs, ["first", "second"])
    assert [record["tstop"] for record in records] == [pytest.approx(run.tstop, rel=1e-9, abs=0) for run in runs]
    assert [record["crossings"]["q"]["rise50"] for record in records] == [
        [pytest.approx(run.tstop / 2 + 5e-12, rel=0, abs=1e-15)] for run in runs]


@pytest.mark.parametrize("given", [False, True], ids=["none given", "one given"])
def test_run_folder_is_the_runner_own_unless_one_is_given(testbed, fake_spice, tmp_path, given):
    runner = Runner(testbed.kit, tmp_path / "w00", executable=fake_spice)
    other = tmp_path / "other"
    other.mkdir()
    folder = other if given else None
    runs = fake_runs()
    runner.simulate(runs[0], folder)
    runner.simulate_trials(merge_decks([run.deck for run in runs]), runs, ["first", "second"], folder)
    used, unused = (other, runner.folder) if given else (runner.folder, other)
    assert len((used / "ran.txt").read_text().splitlines()) == 2
    assert not (unused / "ran.txt").exists()
