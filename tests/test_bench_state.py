import tomllib

import numpy as np
import pytest

from recoverfit.arcs.bench import Bench
from recoverfit.arcs.constraint import ConstraintBench, Entry, NonSeqBench
from recoverfit.arcs.pulse import Pulse, PulseBench
from recoverfit.cell import CAPTURE, HISTORIES, OPERATING_POINT, STARTS, Cell
from recoverfit.characterise import constraint_bench
from recoverfit.plan import constraint_tables, criterion_record, entry_variants, variant_name
from recoverfit.report import criteria_report
from recoverfit.spice import Runner
from tests.conftest import CONFIGS, Logged

PS = 1e-12
VDD = 1.2
CELLS = {name: Cell.from_config(name, config)
         for name, config in tomllib.loads((CONFIGS / "cells.toml").read_text()).items()}


def sources(run):
    found = {}
    for line in run.deck.splitlines():
        if line.startswith("v") and "pwl(" in line:
            numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
            found[line.split()[1].upper()] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return found


def loads(run):
    return {line.split()[1]: float(line.split()[3]) for line in run.deck.splitlines() if line.startswith("cload_")}


def rising(times, values, before):
    """Times at which a PWL source starts to rise, before `before`."""
    return [float(times[k]) for k in range(len(times) - 1) if values[k + 1] > values[k] and times[k] < before]


# output load

def test_constraint_and_pulse_decks_load_every_output(testbed):
    entry = testbed.entry("recovery", 0, 0)
    run, _ = testbed.asynchronous(None).build(entry, 100 * PS)
    assert loads(run) == {"q": 1e-15, "q_n": 1e-15}
    pulses = testbed.pulses(None)
    pulse = Pulse("CLK", "high", 0.0186e-9, 0)
    assert loads(pulses.build(pulse, pulses.least(pulse) + 20 * PS)) == {"q": 1e-15, "q_n": 1e-15}


def test_load_read_from_the_delay_template(testbed):
    header = {**testbed.kitdata["header"], "delay_template": {**testbed.kitdata["header"]["delay_template"],
                                                              "index_2": [0.0034, 0.01]}}
    bench = Bench(testbed.kit, header, "sg13g2_dfrbp_1", testbed.kitdata["cells"]["sg13g2_dfrbp_1"]["ports"],
                  testbed.corner, "", tau=180.9e-12)
    recovery = ConstraintBench(bench, None, testbed.cell, testbed.criteria, "RESET_B", 0)
    run, _ = recovery.build(testbed.entry("removal", 1, 2), 30 * PS)
    assert loads(run) == {"q": pytest.approx(3.4e-15, rel=1e-6, abs=0), "q_n": pytest.approx(3.4e-15, rel=1e-6, abs=0)}
    pulses = PulseBench(bench, None, testbed.cell, testbed.criteria)
    pulse = Pulse("RESET_B", "low", 0.0186e-9, 1, 1)
    assert list(loads(pulses.build(pulse, pulses.least(pulse))).values()) == [pytest.approx(3.4e-15, rel=1e-6, abs=0)] * 2


# starting states of a release

def start_entry(testbed, kind, start):
    entry = testbed.entry(kind, 0, 0)
    return Entry(entry.kind, entry.constrained_slew, entry.related_slew, entry.edge, None, start)


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_release_from_the_operating_point(testbed, kind):
    bench = testbed.asynchronous(None)
    plan = bench.plan(start_entry(testbed, kind, OPERATING_POINT), 60 * PS)
    pins = {waveform.name: waveform for waveform in plan.waveforms}
    # asserted from time zero and released once, with no clock edge before the one under test
    assert pins["RESET_B"].points[0] == (0.0, 0.0)
    assert [level for _, level in pins["RESET_B"].points][-1] == VDD
    assert len(pins["RESET_B"].points) == 3
    clock = sources(bench.build(start_entry(testbed, kind, OPERATING_POINT), 60 * PS)[0])["CLK"]
    assert len(rising(*clock, plan.related)) == 1
    assert plan.start_state == 0


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_release_after_a_capture(testbed, kind):
    bench = testbed.asynchronous(None)
    plan = bench.plan(start_entry(testbed, kind, CAPTURE), 60 * PS)
    run, _ = bench.build(start_entry(testbed, kind, CAPTURE), 60 * PS)
    found = sources(run)
    # a clock pulse stores D = 1 while RESET_B is high, and RESET_B falls after it
    first_clock = rising(*found["CLK"], plan.related)[0]
    reset_times, reset_levels = found["RESET_B"]
    assert reset_levels[0] == VDD and found["D"][1].tolist() == [VDD]
    assert first_clock < reset_times[list(reset_levels).index(0.0)]
    assert len(rising(*found["CLK"], plan.related + 1e-9)) == 2


def test_the_two_starts_share_the_timing_of_the_edges(testbed):
    bench = testbed.asynchronous(None)
    plans = [bench.plan(start_entry(testbed, "recovery", start), 45 * PS) for start in STARTS]
    assert plans[0].constrained == plans[1].constrained and plans[0].related == plans[1].related


@pytest.mark.parametrize("start, clocked", [(OPERATING_POINT, False), (CAPTURE, True)])
def test_both_pins_released_from_each_start(testbed, start, clocked):
    cell = CELLS["sg13g2_sdfbbp_1"]
    bench = Bench(testbed.kit, testbed.kitdata["header"], "sg13g2_sdfbbp_1",
                  ["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"], testbed.corner, "",
                  tau=281.7e-12)
    release = NonSeqBench(bench, None, cell, testbed.criteria)
    entry = Entry("non_seq_setup", 0.0186e-9, 0.0186e-9, "rise", None, start)
    plan = release.plan(entry, 50 * PS)
    pins = {waveform.name: waveform for waveform in plan.waveforms}
    assert (pins["SET_B"].points[0][1], pins["RESET_B"].points[0][1]) == ((0.0, 0.0) if not clocked else (VDD, VDD))
    clock = pins["CLK"]
    assert (len(clock.points) > 1) is clocked
    # a capture stores the state opposite to the one that both pins give
    assert pins["D"].points[0][1] == 0.0 and plan.start_state == 1


def test_tables_with_two_starts(testbed):
    names = {(table["kind"], table["pin"], table["edge"], table.get("when")): [variant_name(table, *variant)
                                                                              for variant in entry_variants(table)]
             for table in constraint_tables(CELLS["sg13g2_sdfbbp_1"])}
    assert names[("recovery", "RESET_B", "rise", "!SCE")] == ["from operating point", "from capture"]
    assert names[("non_seq_hold", "SET_B", "rise", None)] == ["from operating point", "from capture"]
    assert names[("setup", "SCE", "fall", None)] == ["selecting 0, stored through SCD", "selecting 0, stored through D",
                                                     "selecting 1, stored through SCD", "selecting 1, stored through D"]
    assert names[("setup", "D", "rise", "!SCE")] == ["stored through D", "stored through SCD"]
    assert names[("hold", "SCD", "fall", "SCE")] == ["stored through SCD", "stored through D"]


@pytest.mark.parametrize("cell, names", [
    ("sg13g2_dfrbp_1", ["master opened on the stored level", "master opened on the other level"]),
    ("sg13g2_dllrq_1", ["old level stored", "new level stored"])])
def test_histories_of_setup_and_hold(cell, names):
    for table in constraint_tables(CELLS[cell]):
        found = [variant_name(table, *variant) for variant in entry_variants(table)]
        assert found == (names if table["kind"] in ("setup", "hold") else ["from operating point", "from capture"])


# histories of a setup or hold entry

PORTS = {"sg13g2_dlhrq_1": ["Q", "D", "GATE", "RESET_B", "VDD", "VSS"],
         "sg13g2_dfrbp_1": ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
         "sg13g2_sdfbbp_1": ["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"]}
TAU = 200 * PS


def history_plans(testbed, name, wanted, side=None):
    """The plans of both histories of one entry of the table named `wanted`, and each plan's waveforms by pin."""
    bench = Bench(testbed.kit, testbed.kitdata["header"], name, PORTS[name], testbed.corner, "", tau=TAU)
    table, = [table for table in constraint_tables(CELLS[name])
              if " ".join([table["kind"], table["edge"], table["pin"]] + ([table["when"]] if "when" in table else []))
              == wanted]
    constraints = constraint_bench(bench, None, CELLS[name], testbed.criteria, table)
    plans = [constraints.plan(Entry(table["kind"], 0.0186e-9, 0.0186e-9, table["edge"], side, start), 30 * PS)
             for start in HISTORIES]
    return plans, [{waveform.name: waveform for waveform in plan.waveforms} for plan in plans]


def at(waveform, time):
    times, values = zip(*waveform.points)
    return float(np.interp(time, times, values))


def store_pulse(clock):
    """The middle and the end of the first pulse of a clock or gate, which stores the starting state."""
    times = [time for time, _ in clock.points]
    return (times[1] + times[3]) / 2, times[3]


@pytest.mark.parametrize("name, wanted", [("sg13g2_dlhrq_1", "hold fall D"), ("sg13g2_dlhrq_1", "setup rise D"),
                                          ("sg13g2_dfrbp_1", "setup rise D"), ("sg13g2_dfrbp_1", "hold fall D"),
                                          ("sg13g2_sdfbbp_1", "hold rise D !SCE")])
def test_both_histories_share_the_edges_and_the_start(testbed, name, wanted):
    plans, pins = history_plans(testbed, name, wanted)
    assert plans[0].constrained == plans[1].constrained and plans[0].related == plans[1].related
    assert plans[0].start_state == plans[1].start_state and plans[0].passed_state == plans[1].passed_state
    # the pin under test at the same level from just before its edge
    before, after = plans[0].constrained - 2 * TAU, plans[0].constrained + 2 * TAU
    assert [at(pins[0]["D"], time) for time in (before, after)] == [at(pins[1]["D"], time) for time in (before, after)]


@pytest.mark.parametrize("wanted", ["hold fall D", "setup rise D"])
def test_latch_other_history_stores_the_new_level_first(testbed, wanted):
    plans, pins = history_plans(testbed, "sg13g2_dlhrq_1", wanted)
    middle, closed = store_pulse(pins[0]["GATE"])
    old = VDD * plans[0].start_state
    assert at(pins[0]["D"], middle) == old and at(pins[1]["D"], middle) == VDD - old
    # the old level back on D before the gate opens again
    opens = pins[1]["GATE"].points[5][0]
    assert at(pins[1]["D"], opens) == old and at(pins[1]["D"], closed + TAU) == VDD - old


@pytest.mark.parametrize("wanted", ["setup rise D", "hold rise D", "hold fall D"])
def test_flip_flop_master_opens_on_the_other_level(testbed, wanted):
    plans, pins = history_plans(testbed, "sg13g2_dfrbp_1", wanted)
    stored = VDD * plans[0].start_state
    capture = pins[0]["CLK"].points[1][0]
    _, clock_low = store_pulse(pins[0]["CLK"])
    assert at(pins[0]["D"], capture) == at(pins[1]["D"], capture) == stored
    assert at(pins[0]["D"], clock_low) == stored and at(pins[1]["D"], clock_low) == VDD - stored


@pytest.mark.parametrize("wanted, side, pin, other, enable_levels", [
    ("hold rise D !SCE", None, "D", "SCD", (VDD, 0.0)),
    ("setup fall SCD SCE", None, "SCD", "D", (0.0, VDD)),
    ("hold rise SCE", 1, "D", "SCD", (VDD, 0.0)),
    ("setup fall SCE", 0, "SCD", "D", (0.0, VDD))])
def test_scan_other_history_stores_through_the_other_pin(testbed, wanted, side, pin, other, enable_levels):
    plans, pins = history_plans(testbed, "sg13g2_sdfbbp_1", wanted, side)
    middle, _ = store_pulse(pins[0]["CLK"])
    prepared = plans[0].constrained - 3 * TAU
    stored = VDD * plans[1].start_state
    # the enable selects the other pin for the store and the pin under test before the edge
    assert (at(pins[1]["SCE"], middle), at(pins[1]["SCE"], prepared)) == enable_levels
    assert at(pins[1][other], middle) == stored
    assert len({level for time, level in pins[1][pin].points if time < plans[0].constrained - TAU}) == 1
    # the first history stores through the pin under test, with the enable at the level it has before the edge
    assert at(pins[0][pin], middle) == stored and at(pins[0]["SCE"], middle) == enable_levels[1]


# criterion of each table

@pytest.mark.parametrize("cell, kind, pin, criterion", [
    ("sg13g2_dfrbp_1", "recovery", "RESET_B", {"name": "pushout", "from": "CLK"}),
    ("sg13g2_dfrbp_1", "setup", "D", {"name": "pushout", "from": "CLK"}),
    ("sg13g2_dfrbp_1", "hold", "D", {"name": "pushout", "from": "CLK"}),
    ("sg13g2_dfrbp_1", "removal", "RESET_B", {"name": "glitch"}),
    ("sg13g2_dllrq_1", "recovery", "RESET_B", {"name": "pushout", "from": "RESET_B"}),
    ("sg13g2_dllrq_1", "setup", "D", {"name": "pushout", "from": "D"}),
    ("sg13g2_dllrq_1", "hold", "D", {"name": "glitch"}),
    ("sg13g2_sdfbbp_1", "non_seq_setup", "SET_B", {"name": "pass_fail"}),
])
def test_criterion_of_each_table(cell, kind, pin, criterion):
    table, = {table["kind"] + table["pin"]: table for table in constraint_tables(CELLS[cell])
              if table["kind"] == kind and table["pin"] == pin}.values()
    assert criterion_record(table, CELLS[cell]) == criterion


def report_of(criterion, sides=None):
    entry = {"row": 0, "column": 0, "pass_fail": 40 * PS, "margin": 70 * PS, "bound_pass_fail": ["Q"],
             "bound_margin": ["Q_N", "from operating point"], "runs_pass_fail": 9, "runs_margin": 7}
    if sides:
        entry["sides"] = {name: dict(entry) for name in sides}
    table = {"kind": "recovery", "timing_type": "recovery_rising", "pin": "RESET_B", "related_pin": "GATE_N",
             "edge": "rise", "criterion": criterion, "index_1": [0.0186], "index_2": [0.0186], "entries": [entry]}
    results = {"cell": "sg13g2_dllrq_1", "corner": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25},
               "run_id": "tt-x", "measured_by": {"tt-x": {"runs": 1, "cpu_seconds": 60}},
               "tau": 195.9e-12, "criteria": {"pushout_pct": 10, "glitch_pct": 10},
               "constraints": [table], "pulses": [],
               "stats": {"runs": 1, "cached": 0, "unreadable": 0, "cpu_seconds": 60, "workers": 1}}
    return criteria_report(results)


@pytest.mark.parametrize("criterion, text", [
    ({"name": "pushout", "from": "RESET_B"}, "every output's delay from the RESET_B edge at most 10%"),
    ({"name": "pushout", "from": "GATE_N"}, "every output's delay from the GATE_N edge at most 10%"),
    ({"name": "glitch"}, "no output leaves the level it held by more than 10% of VDD"),
    ({"name": "pass_fail"}, "Pass-fail is the only criterion here"),
])
def test_report_states_each_table_criterion(criterion, text):
    assert text in report_of(criterion)


def test_report_names_the_starting_state_that_bound(testbed):
    report = report_of({"name": "pushout", "from": "RESET_B"}, ["from operating point", "from capture"])
    assert "side states (from operating point, from capture)" in report
    assert "| 40.0 | Q | 70.0 | Q_N, from operating point |" in report


# against ngspice

@pytest.mark.spice
def test_recovery_from_the_operating_point_inside_and_outside(testbed, folder):
    """sg13g2_dfrbp_1 at entry (0, 0): the start from the operating point needs about 2 ps more than the start
    after a capture, and a run just inside and one just outside its boundary confirm it."""
    recovery = testbed.asynchronous(Runner(testbed.kit, folder))
    powered = recovery.pass_fail(start_entry(testbed, "recovery", OPERATING_POINT))[1].value
    captured = recovery.pass_fail(start_entry(testbed, "recovery", CAPTURE))[1].value
    assert 1 * PS < powered - captured < 4 * PS
    entry = start_entry(testbed, "recovery", OPERATING_POINT)
    assert recovery.outcome(entry, powered + 1 * PS, "pass_fail").passed
    assert not recovery.outcome(entry, powered - 2 * PS, "pass_fail").passed
    # after a capture the same offset passes
    assert recovery.outcome(start_entry(testbed, "recovery", CAPTURE), powered - 2 * PS, "pass_fail").passed


@pytest.mark.spice
def test_margin_from_the_operating_point_takes_its_own_relaxed_run(testbed, recovery_starts):
    """The margin search from the operating point on a bench of its own: every deck it asks for starts from the
    operating point, and the relaxed delay it keeps is that of its own relaxed run."""
    runner = Logged(recovery_starts.runner)
    recovery = testbed.asynchronous(runner)
    entry = start_entry(testbed, "recovery", OPERATING_POINT)
    result = recovery.search(entry)
    assert runner.names and all(f"from {OPERATING_POINT}" in name for name in runner.names)

    _, plan, record = recovery.record(entry, recovery.cold_margin(entry))
    assert result["relaxed_delay"] == {output: recovery.output_delay(record, output, plan)
                                       for output in testbed.cell.outputs}
