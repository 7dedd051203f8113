import json
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from recoverfit.arcs.constraint import AsyncBench
from recoverfit.arcs.delay import ClockedBench
from recoverfit.check import check_entry, disagrees, written_entry
from recoverfit.errors import RecoverfitError, RunError, StimulusError
from recoverfit.liberty import write_library
from tests.test_liberty import make_results

PS = 1e-12
VDD = 1.2
RELAXED = 200 * PS


class FakeRunner:
    """Hands each deck a record made by `shape`, from the clock time the bench chose."""

    def __init__(self, shape):
        self.shape = shape

    def run(self, run):
        return self.shape(run)


def record(q_final=0.0, q_start=0.0, q_rise=None, q_high=0.0):
    rise = [q_rise] if q_rise is not None else []
    return {"final": {"q": q_final}, "marks": {"start": {"q": q_start}},
            "crossings": {"q": {"rise50": rise}}, "windows": {"after": {"q": [0.0, q_high]}}}


def outcome(testbed, kind, criterion, **levels):
    asynchronous = testbed.asynchronous(None)
    entry = testbed.entry(kind, 0, 0)
    value = 100 * PS
    _, clock, _, _ = asynchronous.times(entry, value)
    delay = levels.pop("delay", None)
    shaped = record(q_rise=clock + delay if delay is not None else None, **levels)
    asynchronous.runner = FakeRunner(lambda run: shaped)
    return asynchronous.outcome(entry, value, criterion, RELAXED).passed


# recovery: captured level and pushout

@pytest.mark.parametrize("final, passed", [(VDD * 0.9 + 1e-3, True), (VDD * 0.9 - 1e-3, False)])
def test_recovery_capture_limit(testbed, final, passed):
    assert outcome(testbed, "recovery", "pass_fail", q_final=final) is passed


@pytest.mark.parametrize("pushout, passed", [(1.099, True), (1.101, False)])
def test_recovery_pushout_limit(testbed, pushout, passed):
    assert outcome(testbed, "recovery", "margin", q_final=VDD, delay=RELAXED * pushout) is passed


def test_recovery_margin_without_output_edge_fails(testbed):
    assert outcome(testbed, "recovery", "margin", q_final=VDD) is False


# removal: reset level and glitch

@pytest.mark.parametrize("final, passed", [(VDD * 0.1 - 1e-3, True), (VDD * 0.1 + 1e-3, False)])
def test_removal_reset_limit(testbed, final, passed):
    assert outcome(testbed, "removal", "pass_fail", q_final=final) is passed


@pytest.mark.parametrize("glitch, passed", [(VDD * 0.1 - 1e-3, True), (VDD * 0.1 + 1e-3, False)])
def test_removal_glitch_limit(testbed, glitch, passed):
    assert outcome(testbed, "removal", "margin", q_high=glitch) is passed


def test_wrong_start_is_not_an_outcome(testbed):
    with pytest.raises(StimulusError, match="starting state wrong, Q at 1.200 V"):
        outcome(testbed, "recovery", "pass_fail", q_start=VDD, q_final=VDD)


# clock-to-output windows

def edge_record(crossings):
    return {"crossings": {"q": crossings}}


def test_transition_orders_levels_by_direction(testbed):
    clocked = ClockedBench(testbed.bench(), None, "CLK", "D", "RESET_B", ["Q", "Q_N"])
    run = SimpleNamespace(name="edges")
    rising = {"rise20": [1.0e-9], "rise50": [1.1e-9], "rise80": [1.3e-9]}
    falling = {"fall80": [2.0e-9], "fall50": [2.1e-9], "fall20": [2.4e-9]}
    middle, transition = clocked.transition(run, edge_record(rising), "q", 0.5e-9, 1.5e-9, "rise")
    assert (middle, transition) == (1.1e-9, pytest.approx(0.3e-9, abs=1e-18))
    middle, transition = clocked.transition(run, edge_record(falling), "q", 1.5e-9, 2.5e-9, "fall")
    assert (middle, transition) == (2.1e-9, pytest.approx(0.4e-9, abs=1e-18))


def test_transition_outside_window_fails(testbed):
    clocked = ClockedBench(testbed.bench(), None, "CLK", "D", "RESET_B", ["Q", "Q_N"])
    run = SimpleNamespace(name="edges")
    late = {"rise20": [3.0e-9], "rise50": [3.1e-9], "rise80": [3.3e-9]}
    with pytest.raises(RunError, match="deck edges: no 50% rise of Q between"):
        clocked.transition(run, edge_record(late), "q", 0.5e-9, 1.5e-9, "rise")


# direct run against a written table

@pytest.mark.parametrize("kind, written, measured, result", [
    ("recovery", 105.01 * PS, 100 * PS, True),
    ("recovery", 104.99 * PS, 100 * PS, False),
    ("removal", -5.01 * PS, 0.0, True),
    ("removal", 4.99 * PS, 0.0, False),
    ("recovery", 300 * PS, 316 * PS, True),
    ("recovery", 316 * PS, 300 * PS, True),
    ("recovery", 300 * PS, 314 * PS, False),
    ("recovery", 314 * PS, 300 * PS, False),
])
def test_disagreement_just_past_bound(kind, written, measured, result):
    assert disagrees(written, measured, kind) is result


@pytest.fixture(scope="module")
def library_text(testbed):
    cells = tomllib.loads((Path(__file__).parents[1] / "configs" / "cells.toml").read_text())
    return write_library(testbed.kitdata, [make_results(testbed.kitdata["header"])], cells, "lib", "test")


def test_written_entry_by_row_and_column(library_text):
    # make_results writes 300 + 100 row + 10 column ps for recovery
    assert written_entry(library_text, "sg13g2_dfrbp_1", "RESET_B", "CLK", "recovery", 2, 1) == \
        pytest.approx(510 * PS, abs=1e-18)
    assert written_entry(library_text, "sg13g2_dfrbp_1", "RESET_B", "CLK", "removal", 1, 2) == \
        pytest.approx(160 * PS, abs=1e-18)


def test_written_entry_missing_table(library_text):
    with pytest.raises(RecoverfitError, match="no recovery_rising table"):
        written_entry(library_text, "sg13g2_dfrbp_1", "RESET_B", "GATE", "recovery", 0, 0)


@pytest.mark.parametrize("row, column", [(4, 0), (0, 4), (-1, 0)])
def test_written_entry_outside_table(library_text, row, column):
    with pytest.raises(RecoverfitError, match=f"no entry {row}, {column}"):
        written_entry(library_text, "sg13g2_dfrbp_1", "RESET_B", "CLK", "recovery", row, column)


def test_written_entry_last_row_and_column(library_text):
    assert written_entry(library_text, "sg13g2_dfrbp_1", "RESET_B", "CLK", "recovery", 3, 3) == \
        pytest.approx(630 * PS, abs=1e-18)


def test_written_entry_garbled_library():
    with pytest.raises(RecoverfitError, match="cannot parse the written library"):
        written_entry("library (x) { cell (", "sg13g2_dfrbp_1", "RESET_B", "CLK", "recovery", 0, 0)


# check-entry refuses an entry it cannot compare before it runs a search

@pytest.fixture
def check_inputs(testbed, library_text, tmp_path, monkeypatch):
    def no_search(self, entry):
        raise AssertionError("check-entry searched before reading the written tables")

    monkeypatch.setattr(AsyncBench, "search", no_search)
    results = tmp_path / "results" / "tt"
    results.mkdir(parents=True)
    (results / "sg13g2_dfrbp_1.json").write_text(json.dumps({"tau": 180.9e-12}))
    project = tomllib.loads((Path(__file__).parents[1] / "configs" / "sg13g2.toml").read_text())

    def check(text, row, column):
        library = tmp_path / "written.lib"
        library.write_text(text)
        return check_entry(testbed.kitdata, "sg13g2_dfrbp_1", testbed.cell, testbed.corner, project, library,
                           row, column, tmp_path)

    return check


@pytest.mark.parametrize("row, column", [(4, 0), (0, 4), (-1, 0)])
def test_check_entry_outside_template(check_inputs, library_text, row, column):
    with pytest.raises(RecoverfitError, match=f"entry {row}, {column} is outside the 4 by 4"):
        check_inputs(library_text, row, column)


def test_check_entry_missing_table_before_search(check_inputs, library_text):
    without_removal = library_text.replace("removal_rising", "non_seq_setup_rising")
    with pytest.raises(RecoverfitError, match="no removal_rising table"):
        check_inputs(without_removal, 0, 0)
