import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from recoverfit.arcs.constraint import ConstraintBench, Prediction
from tests.conftest import TAU
from recoverfit.arcs.pulse import PulseBench
from recoverfit.arcs.delay import ClockedBench
from recoverfit.check import KINDS, check_entry, disagrees, written_entry
from recoverfit.errors import RecoverfitError, RunError, StimulusError
from recoverfit.liberty import write_library
from recoverfit.waveform import crossings
from tests.test_liberty import make_results
from tests.test_pulse import source

PS = 1e-12
VDD = 1.2
# relaxed clock-to-output of each output, unequal as at tt, 1.2 V (Q 176.0 ps, Q_N 127.9 ps)
RELAXED = {"Q": 176 * PS, "Q_N": 128 * PS}


class FakeRunner:
    """Hands each deck a record made by `shape`, from the clock time the bench chose."""

    def __init__(self, shape):
        self.shape = shape

    def run(self, run):
        return self.shape(run)

    def run_many(self, runs, most=3):
        return [self.shape(run) for run in runs]


def trace(start, final, edge=None, direction="rise", window=None):
    """One output's part of a record: its starting and final levels, one output edge and its window extremes."""
    return {"start": start, "final": final, "crossings": {f"{direction}50": [edge] if edge is not None else []},
            "window": window if window is not None else [min(start, final), max(start, final)]}


def recovery_traces(clock, q_pushout=1.0, q_n_pushout=1.0):
    return {"q": trace(0.0, VDD, clock + RELAXED["Q"] * q_pushout, "rise"),
            "q_n": trace(VDD, 0.0, clock + RELAXED["Q_N"] * q_n_pushout, "fall")}


def removal_traces():
    return {"q": trace(0.0, 0.0), "q_n": trace(VDD, VDD)}


def shape(traces):
    return {"final": {node: part["final"] for node, part in traces.items()},
            "marks": {"start": {node: part["start"] for node, part in traces.items()}},
            "crossings": {node: part["crossings"] for node, part in traces.items()},
            "windows": {"after": {node: part["window"] for node, part in traces.items()}}}


def judge(testbed, kind, criterion, change=None):
    """Outcome of one trial at 100 ps on a synthetic record; `change` edits the traces first."""
    asynchronous = testbed.asynchronous(None)
    entry = testbed.entry(kind, 0, 0)
    value = 100 * PS
    _, clock, _, _ = asynchronous.times(entry, value)
    traces = recovery_traces(clock) if kind == "recovery" else removal_traces()
    if change:
        change(traces, clock)
    asynchronous.runner = FakeRunner(lambda run: shape(traces))
    return asynchronous.outcome(entry, value, criterion, RELAXED)


def setter(node, **values):
    def change(traces, clock):
        traces[node].update(values)
    return change


# recovery: captured level and pushout, every output

@pytest.mark.parametrize("node, final, passed", [
    ("q", VDD * 0.9 + 1e-3, True), ("q", VDD * 0.9 - 1e-3, False),
    ("q_n", VDD * 0.1 - 1e-3, True), ("q_n", VDD * 0.1 + 1e-3, False),
])
def test_recovery_capture_limit(testbed, node, final, passed):
    assert judge(testbed, "recovery", "pass_fail", setter(node, final=final)).passed is passed


@pytest.mark.parametrize("pushout, passed", [(1.099, True), (1.101, False)])
def test_recovery_pushout_limit(testbed, pushout, passed):
    def change(traces, clock):
        traces.update(recovery_traces(clock, pushout, pushout))
    assert judge(testbed, "recovery", "margin", change).passed is passed


@pytest.mark.parametrize("q, q_n, failed", [(1.05, 1.12, ["Q_N"]), (1.12, 1.05, ["Q"]), (1.12, 1.12, ["Q", "Q_N"])],
                         ids=["Q passes, Q_N fails", "Q fails, Q_N passes", "both fail"])
def test_recovery_pushout_every_output(testbed, q, q_n, failed):
    def change(traces, clock):
        traces.update(recovery_traces(clock, q, q_n))
    result = judge(testbed, "recovery", "margin", change)
    assert not result.passed and result.detail["failed"] == failed


def test_recovery_pushout_against_own_relaxed_delay(testbed):
    # 1.12 times Q_N's relaxed 128 ps is 143 ps, inside 110% of Q's 176 ps but not of its own
    def change(traces, clock):
        traces.update(recovery_traces(clock, 1.0, 1.12))
    result = judge(testbed, "recovery", "margin", change)
    assert result.detail["delay"]["Q_N"] == pytest.approx(1.12 * 128 * PS, rel=1e-9, abs=0)
    assert result.detail["failed"] == ["Q_N"]


@pytest.mark.parametrize("node, final", [("q", 0.0), ("q_n", VDD)])
def test_pushout_trial_with_an_output_left_unswitched_has_no_measure(testbed, node, final):
    # the other output switches well inside its limit, and a measure from it alone would read as a pass
    result = judge(testbed, "recovery", "margin", setter(node, final=final))
    assert not result.passed and result.detail["failed"] == [node.upper()]
    assert result.measure is None


def test_pushout_measure_of_the_latest_output(testbed):
    def change(traces, clock):
        traces.update(recovery_traces(clock, 1.05, 1.12))
    result = judge(testbed, "recovery", "margin", change)
    assert result.measure == pytest.approx(math.log(1.12 / 1.1), rel=1e-9, abs=0)


@pytest.mark.parametrize("node", ["q", "q_n"])
def test_recovery_margin_without_output_edge_fails(testbed, node):
    result = judge(testbed, "recovery", "margin", setter(node, crossings={"rise50": [], "fall50": []}))
    assert not result.passed and result.detail["failed"] == [node.upper()]


# removal: reset level and glitch, every output

@pytest.mark.parametrize("node, final, passed", [
    ("q", VDD * 0.1 - 1e-3, True), ("q", VDD * 0.1 + 1e-3, False),
    ("q_n", VDD * 0.9 + 1e-3, True), ("q_n", VDD * 0.9 - 1e-3, False),
])
def test_removal_reset_limit(testbed, node, final, passed):
    assert judge(testbed, "removal", "pass_fail", setter(node, final=final)).passed is passed


@pytest.mark.parametrize("node, window, passed", [
    ("q", [0.0, VDD * 0.1 - 1e-3], True), ("q", [0.0, VDD * 0.1 + 1e-3], False),
    ("q_n", [VDD * 0.9 + 1e-3, VDD], True), ("q_n", [VDD * 0.9 - 1e-3, VDD], False),
])
def test_removal_glitch_limit(testbed, node, window, passed):
    assert judge(testbed, "removal", "margin", setter(node, window=window)).passed is passed


@pytest.mark.parametrize("glitched, failed", [("q", ["Q"]), ("q_n", ["Q_N"])])
def test_removal_glitch_every_output(testbed, glitched, failed):
    window = [0.0, 0.3 * VDD] if glitched == "q" else [0.7 * VDD, VDD]
    result = judge(testbed, "removal", "margin", setter(glitched, window=window))
    assert not result.passed and result.detail["failed"] == failed


@pytest.mark.parametrize("node, failed", [("q", ["Q"]), ("q_n", ["Q_N"])])
def test_pass_fail_every_output(testbed, node, failed):
    # the other output ends where it should, so only this one can fail the entry
    final = VDD if node == "q" else 0.0
    result = judge(testbed, "removal", "pass_fail", setter(node, final=final))
    assert not result.passed and result.detail["failed"] == failed


@pytest.mark.parametrize("node, level, shown", [("q", VDD, "Q at 1.200 V"), ("q_n", 0.0, "Q_N at 0.000 V")])
def test_wrong_start_is_not_an_outcome(testbed, node, level, shown):
    with pytest.raises(StimulusError, match=f"starting state wrong before the release, {shown}"):
        judge(testbed, "recovery", "pass_fail", setter(node, start=level))


# the output that bounds an entry

def boundary_runner(asynchronous, entry, capture, boundaries):
    """Every output captures from `capture` up, and meets the pushout limit from its own boundary up."""
    def shape_at(run):
        value = float(re.search(r"at (-?[\d.]+)ps$", run.name)[1]) * PS
        _, clock, _, _ = asynchronous.times(entry, value)
        if value < capture:
            return shape({"q": trace(0.0, 0.0), "q_n": trace(VDD, VDD)})
        pushout = {node: 1.0 if value >= boundary else 1.2 for node, boundary in boundaries.items()}
        return shape(recovery_traces(clock, pushout["q"], pushout["q_n"]))
    return FakeRunner(shape_at)


@pytest.mark.parametrize("q, q_n, bound", [(120, 133, ["Q_N"]), (133, 120, ["Q"])],
                         ids=["Q_N later", "Q later"])
def test_search_names_binding_output(testbed, q, q_n, bound):
    asynchronous = testbed.asynchronous(None)
    entry = testbed.entry("recovery", 0, 0)
    asynchronous.runner = boundary_runner(asynchronous, entry, 100 * PS, {"q": q * PS, "q_n": q_n * PS})
    result = asynchronous.search(entry, Prediction(100 * PS, max(5 * PS, TAU / 4)))
    assert result["bound_margin"] == bound
    assert result["bound_pass_fail"] == ["Q", "Q_N"]
    assert max(q, q_n) * PS <= result["margin"] < max(q, q_n) * PS + 0.5 * PS
    assert 100 * PS <= result["pass_fail"] < 100.5 * PS


def test_margin_found_far_above_pass_fail(testbed):
    # a first upward step of a quarter tau reaches 3.75 tau above pass-fail in five trials
    asynchronous = testbed.asynchronous(None)
    entry = testbed.entry("recovery", 0, 0)
    asynchronous.runner = boundary_runner(asynchronous, entry, 100 * PS, {"q": 300 * PS, "q_n": 280 * PS})
    result = asynchronous.search(entry, Prediction(100 * PS, max(5 * PS, TAU / 4)))
    assert 300 * PS <= result["margin"] < 301.5 * PS and result["bound_margin"] == ["Q"]
    assert 100 * PS <= result["pass_fail"] < 100.5 * PS


# clock-to-output windows

def edge_record(crossings):
    return {"crossings": {"q": crossings}}


def test_transition_orders_levels_by_direction(testbed):
    clocked = ClockedBench(testbed.bench(), None, testbed.cell)
    run = SimpleNamespace(name="edges")
    rising = {"rise20": [1.0e-9], "rise50": [1.1e-9], "rise80": [1.3e-9]}
    falling = {"fall80": [2.0e-9], "fall50": [2.1e-9], "fall20": [2.4e-9]}
    middle, transition = clocked.transition(run, edge_record(rising), "q", 0.5e-9, 1.5e-9, "rise")
    assert (middle, transition) == (1.1e-9, pytest.approx(0.3e-9, abs=1e-18))
    middle, transition = clocked.transition(run, edge_record(falling), "q", 1.5e-9, 2.5e-9, "fall")
    assert (middle, transition) == (2.1e-9, pytest.approx(0.4e-9, abs=1e-18))


def test_transition_outside_window_fails(testbed):
    clocked = ClockedBench(testbed.bench(), None, testbed.cell)
    run = SimpleNamespace(name="edges")
    late = {"rise20": [3.0e-9], "rise50": [3.1e-9], "rise80": [3.3e-9]}
    with pytest.raises(RunError, match="deck edges: no 50% rise of Q between"):
        clocked.transition(run, edge_record(late), "q", 0.5e-9, 1.5e-9, "rise")


def test_first_clock_rise_a_step_after_the_release(testbed):
    clocked = ClockedBench(testbed.bench(), None, testbed.cell)
    template = testbed.kitdata["header"]["delay_template"]
    slew, load = template["index_1"][0] * 1e-9, template["index_2"][0] * 1e-12
    run, events, _, _ = clocked.build(slew, load, "Q")
    clock = crossings(*source(run, "CLK"), VDD / 2, "rise")[0]
    release = crossings(*source(run, "RESET_B"), VDD / 2, "rise")[0]
    assert clock == pytest.approx(events["clock_rise_q_rise"][0], rel=1e-6, abs=0)
    assert clock - release == pytest.approx(clocked.spacing(slew, load), rel=1e-6, abs=0)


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
    return write_library(testbed.kitdata, [make_results(testbed.kitdata["header"])], cells, "lib")[0]


def entry_of(text, pin, timing_type, group, row, column=None, related="CLK"):
    return written_entry(text, "sg13g2_dfrbp_1", pin, related, timing_type, group, row, column)


def test_written_entry_by_row_and_column(library_text):
    # make_results writes the base + 100 row + 10 column ps
    assert entry_of(library_text, "RESET_B", "recovery_rising", "rise_constraint", 2, 1) == \
        pytest.approx(510 * PS, rel=1e-9, abs=0)
    assert entry_of(library_text, "RESET_B", "removal_rising", "rise_constraint", 1, 2) == \
        pytest.approx(160 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("group, value", [("rise_constraint", 60 + 310), ("fall_constraint", 80 + 310)])
def test_written_entry_by_edge(library_text, group, value):
    assert entry_of(library_text, "D", "setup_rising", group, 3, 1) == pytest.approx(value * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("group, value", [("rise_constraint", 110 + 800), ("fall_constraint", 130 + 800)])
def test_written_pulse_width(library_text, group, value):
    assert entry_of(library_text, "CLK", "min_pulse_width", group, 2, related="CLK") == \
        pytest.approx(value * PS, rel=1e-9, abs=0)


def test_written_pulse_width_last_and_past(library_text):
    assert entry_of(library_text, "RESET_B", "min_pulse_width", "fall_constraint", 3, related="RESET_B") == \
        pytest.approx((95 + 1200) * PS, rel=1e-9, abs=0)
    with pytest.raises(RecoverfitError, match="no entry 4 in the min_pulse_width"):
        entry_of(library_text, "RESET_B", "min_pulse_width", "fall_constraint", 4, related="RESET_B")
    with pytest.raises(RecoverfitError, match="no min_pulse_width rise_constraint of sg13g2_dfrbp_1 RESET_B"):
        entry_of(library_text, "RESET_B", "min_pulse_width", "rise_constraint", 0, related="RESET_B")


def test_written_entry_missing_table(library_text):
    with pytest.raises(RecoverfitError, match="no recovery_rising rise_constraint"):
        entry_of(library_text, "RESET_B", "recovery_rising", "rise_constraint", 0, 0, related="GATE")


@pytest.mark.parametrize("row, column", [(4, 0), (0, 4), (-1, 0)])
def test_written_entry_outside_table(library_text, row, column):
    with pytest.raises(RecoverfitError, match=f"no entry {row}, {column}"):
        entry_of(library_text, "RESET_B", "recovery_rising", "rise_constraint", row, column)


def test_written_entry_last_row_and_column(library_text):
    assert entry_of(library_text, "RESET_B", "recovery_rising", "rise_constraint", 3, 3) == \
        pytest.approx(630 * PS, rel=1e-9, abs=0)


def test_written_entry_garbled_library():
    with pytest.raises(RecoverfitError, match="cannot parse the written library"):
        written_entry("library (x) { cell (", "sg13g2_dfrbp_1", "RESET_B", "CLK", "recovery_rising",
                      "rise_constraint", 0, 0)


# check-entry refuses an entry it cannot compare before it runs a search

@pytest.fixture
def check_inputs(testbed, library_text, tmp_path, monkeypatch):
    def no_search(self, *arguments):
        raise AssertionError("check-entry searched before reading the written tables")

    monkeypatch.setattr(ConstraintBench, "search", no_search)
    monkeypatch.setattr(PulseBench, "search", no_search)
    project = tomllib.loads((Path(__file__).parents[1] / "configs" / "sg13g2.toml").read_text())
    # the library of make_results is on the kit's constraint grid
    project["grid"].pop("constraint_index", None)

    def check(text, row, column, kinds=KINDS, pin=None):
        library = tmp_path / "written.lib"
        library.write_text(text)
        return check_entry(testbed.kitdata, testbed.cell, testbed.corner, project, library, row, column, tmp_path,
                           kinds, pin, read_results=lambda: {"tau": 180.9e-12})

    return check


@pytest.mark.parametrize("row, column", [(4, 0), (0, 4), (-1, 0)])
def test_check_entry_outside_template(check_inputs, library_text, row, column):
    with pytest.raises(RecoverfitError, match=f"entry {row}, {column} is outside the 4 by 4"):
        check_inputs(library_text, row, column)


def test_check_entry_pulse_outside_template(check_inputs, library_text):
    with pytest.raises(RecoverfitError, match="entry 4 is outside the 4-point pulse width template"):
        check_inputs(library_text, 4, 0, ("min_pulse_width",))


@pytest.mark.parametrize("kind, timing_type", [("removal", "removal_rising"), ("hold", "hold_rising"),
                                               ("min_pulse_width", "min_pulse_width")])
def test_check_entry_missing_table_before_search(check_inputs, library_text, kind, timing_type):
    without = library_text.replace(f"timing_type : {timing_type};", "timing_type : non_seq_setup_rising;")
    with pytest.raises(RecoverfitError, match=f"no {timing_type} "):
        check_inputs(without, 0, 0, (kind,))


def test_check_entry_pin_without_kind(check_inputs, library_text):
    with pytest.raises(RecoverfitError, match="has no setup table on RESET_B"):
        check_inputs(library_text, 0, 0, ("setup",), "RESET_B")


# check-entry at a slew between the points of the pulse width index

@pytest.fixture
def pulse_check(testbed, library_text, tmp_path, monkeypatch):
    """check-entry at a slew, with each side state's search handing back a width from `found`: (table, slew) and
    the searched slews."""
    searched = []
    found = {}

    def search(self, pulse, guess=None):
        searched.append((pulse.pin, pulse.sense, pulse.state, pulse.clock_level, pulse.slew))
        return {"width": found[(pulse.sense, pulse.state, pulse.clock_level)], "slew_limited": False}

    monkeypatch.setattr(PulseBench, "search", search)
    project = tomllib.loads((Path(__file__).parents[1] / "configs" / "sg13g2.toml").read_text())
    library = tmp_path / "written.lib"
    library.write_text(library_text)

    def check(slew, widths, pin=None, kinds=("min_pulse_width",)):
        found.clear()
        found.update(widths)
        failures = check_entry(testbed.kitdata, testbed.cell, testbed.corner, project, library, None, 0, tmp_path,
                               kinds, pin, slew, read_results=lambda: {"tau": 180.9e-12})
        return failures, searched

    check.searched = searched
    return check


def table_line(output, group):
    (line,) = [line for line in output.splitlines() if f" {group} " in line]
    return float(re.search(r"table (-?[\d.]+) ps", line)[1])


# make_results writes the pulse widths base + 400 ps a row: CLK high 110 ps, CLK low 130 ps, RESET_B low 95 ps
@pytest.mark.parametrize("slew, high, low", [
    (0.1, 110 + 400 * (0.1 - 0.0186) / (0.51636 - 0.0186), 130 + 400 * (0.1 - 0.0186) / (0.51636 - 0.0186)),
    (2.0, 910 + 400 * (2.0 - 1.263) / (2.5074 - 1.263), 930 + 400 * (2.0 - 1.263) / (2.5074 - 1.263)),
], ids=["first interval", "last interval"])
def test_check_entry_slew_interpolated_by_hand(pulse_check, capsys, slew, high, low):
    widths = {("high", 0, 0): high * PS, ("high", 1, 0): (high - 20) * PS, ("low", 0, 0): (low - 30) * PS,
              ("low", 1, 0): low * PS}
    failures, searched = pulse_check(slew, widths)
    output = capsys.readouterr().out
    assert table_line(output, "rise_constraint") == pytest.approx(high, abs=0.05)
    assert table_line(output, "fall_constraint") == pytest.approx(low, abs=0.05)
    assert failures == []
    assert sorted(found[:4] for found in searched) == [("CLK", sense, state, 0) for sense in ("high", "low")
                                                       for state in (0, 1)]
    assert [found[4] for found in searched] == pytest.approx([slew * 1e-9] * 4, rel=1e-12, abs=0)


def test_check_entry_slew_widest_side_judged(pulse_check):
    # RESET_B low at 1 ns: the table holds 754.1 ps, 30.2 ps above a run at 96% (bound 36.2 ps) and 45.2 ps
    # above one at 94% (bound 35.4 ps)
    table = 495 + 400 * (1.0 - 0.51636) / (1.263 - 0.51636)
    for low, high in ((0.90, 0.96), (0.96, 0.90)):
        failures, _ = pulse_check(1.0, {("low", 1, 0): table * low * PS, ("low", 1, 1): table * high * PS},
                                  "RESET_B")
        assert failures == []
    for low, high in ((0.90, 0.94), (0.94, 0.90)):
        failures, _ = pulse_check(1.0, {("low", 1, 0): table * low * PS, ("low", 1, 1): table * high * PS},
                                  "RESET_B")
        assert len(failures) == 1 and "table 754.1 ps" in failures[0]


@pytest.mark.parametrize("slew", [0.0185, 2.5075], ids=["below the first point", "past the last point"])
def test_check_entry_slew_outside_index_refused(pulse_check, slew):
    with pytest.raises(RecoverfitError, match=f"the slew {slew:g} ns is outside the index of the min_pulse_width "
                                              f"rise_constraint of sg13g2_dfrbp_1 CLK, 0.0186 to 2.5074 ns"):
        pulse_check(slew, {})
    assert pulse_check.searched == []


def test_check_entry_slew_on_the_end_points(pulse_check, capsys):
    for slew, high in ((0.0186, 110), (2.5074, 1310)):
        pulse_check(slew, {("high", 0, 0): high * PS, ("high", 1, 0): high * PS, ("low", 0, 0): high * PS,
                           ("low", 1, 0): high * PS})
        assert table_line(capsys.readouterr().out, "rise_constraint") == pytest.approx(high, abs=0.05)


def test_check_entry_slew_of_a_constraint_refused(pulse_check):
    with pytest.raises(RecoverfitError, match="for min_pulse_width only, not recovery"):
        pulse_check(0.1, {}, kinds=("recovery", "min_pulse_width"))


@pytest.mark.parametrize("slew", [float("nan"), float("inf")], ids=["nan", "infinite"])
def test_check_entry_slew_not_a_number_refused(pulse_check, slew):
    with pytest.raises(RecoverfitError, match="is not a number"):
        pulse_check(slew, {})
    assert pulse_check.searched == []
