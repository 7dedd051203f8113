import re

import pytest

from recoverfit.arcs.capacitance import CapacitanceBench
from recoverfit.errors import StimulusError
from recoverfit.plan import capacitance_states
from recoverfit.spice import Run, Runner

PS = 1e-12


def near(value, rel):
    # pytest.approx adds an absolute 1e-12 by default, which would pass any femtofarad or picosecond
    return pytest.approx(value, rel=rel, abs=0)


def clock_to_output(record, node, direction):
    """The output's edge after the last clock edge, from the recorded 50% crossings alone."""
    clock = record["crossings"]["clk"]["rise50"][-1]
    later = [time for time in record["crossings"][node][f"{direction}50"] if time > clock]
    return later[0] - clock


OUTPUT_EDGES = {"Q": ("q", "rise"), "Q_N": ("q_n", "fall")}


# recovery

@pytest.mark.spice
def test_recovery_inside_and_outside(testbed, folder, recovery_search):
    entry, result = recovery_search
    asynchronous = testbed.asynchronous(Runner(testbed.kit, folder))
    vdd = testbed.corner.vdd

    inside = asynchronous.outcome(entry, result["pass_fail"] + 1 * PS, "pass_fail")
    outside = asynchronous.outcome(entry, result["pass_fail"] - 2 * PS, "pass_fail")
    assert inside.passed and not outside.passed

    # D is high, so a pass captures 1 on Q and 0 on Q_N, and a fail keeps the reset levels
    _, _, record = asynchronous.record(entry, inside.value)
    assert record["final"]["q"] > 0.9 * vdd and record["final"]["q_n"] < 0.1 * vdd
    _, _, record = asynchronous.record(entry, outside.value)
    assert record["final"]["q"] < 0.1 * vdd and record["final"]["q_n"] > 0.9 * vdd


@pytest.mark.spice
def test_recovery_margin_inside_and_outside_on_binding_output(testbed, folder, recovery_search):
    """At entry (0, 0) Q_N bounds the margin: one run just inside and one just outside, judged from crossings."""
    entry, result = recovery_search
    assert result["bound_margin"] == ["Q_N"]
    asynchronous = testbed.asynchronous(Runner(testbed.kit, folder))
    node, direction = OUTPUT_EDGES["Q_N"]

    _, _, relaxed_record = asynchronous.record(entry, asynchronous.cold_margin(entry))
    relaxed = clock_to_output(relaxed_record, node, direction)
    limit = relaxed * (1 + testbed.criteria["pushout_pct"] / 100)
    _, _, inside = asynchronous.record(entry, result["margin"] + 1 * PS)
    _, _, outside = asynchronous.record(entry, result["margin"] - 2 * PS)
    assert clock_to_output(inside, node, direction) <= limit < clock_to_output(outside, node, direction)

    # Q alone would pass the outside run, so judging Q only would have written a smaller value
    q_node, q_direction = OUTPUT_EDGES["Q"]
    q_limit = clock_to_output(relaxed_record, q_node, q_direction) * (1 + testbed.criteria["pushout_pct"] / 100)
    assert clock_to_output(outside, q_node, q_direction) <= q_limit


@pytest.mark.spice
def test_pushout_from_two_delays(testbed, folder, recovery_search):
    entry, result = recovery_search
    asynchronous = testbed.asynchronous(Runner(testbed.kit, folder))

    _, _, relaxed_record = asynchronous.record(entry, asynchronous.cold_margin(entry))
    _, _, margin_record = asynchronous.record(entry, result["margin"])
    assert clock_to_output(relaxed_record, "q", "rise") == near(asynchronous.tau, 0.1)
    for output, (node, direction) in OUTPUT_EDGES.items():
        relaxed = clock_to_output(relaxed_record, node, direction)
        delay = clock_to_output(margin_record, node, direction)
        pushout = (delay - relaxed) / relaxed
        if output in result["bound_margin"]:
            assert 0.09 < pushout <= 0.10, output
        else:
            assert pushout <= 0.10, output

        # the deck prints its breakpoints to seven digits, so the recorded clock edge can sit up to a
        # femtosecond from the time the search measures from
        assert result["relaxed_delay"][output] == pytest.approx(relaxed, rel=0, abs=2e-15)
        assert result["margin_delay"][output] == pytest.approx(delay, rel=0, abs=2e-15)


# capacitance

@pytest.mark.spice
def test_known_capacitor(testbed, folder):
    slew = testbed.kitdata["header"]["delay_template"]["index_1"][1] * 1e-9
    capacitance = CapacitanceBench(testbed.bench(), Runner(testbed.kit, folder), testbed.cell,
                                   capacitance_states(testbed.cell))
    small = capacitance.measure("CLK", slew, dut="cknown clk 0 5f")
    large = capacitance.measure("CLK", slew, dut="cknown clk 0 10f")
    for edge in ("rise", "fall"):
        assert small[edge] == near(5e-15, 0.01), edge
        assert large[edge] == near(2 * small[edge], 0.01), edge


# stimulus

@pytest.mark.spice
def test_ramp_slew(testbed, folder):
    slew = 0.51636e-9
    bench = testbed.bench()
    rise = 1e-9 + bench.ramp(slew, "rise")
    fall = rise + 2e-9
    clock = bench.waveform("CLK", 0)
    bench.edge(clock, rise, bench.vdd, slew)
    bench.edge(clock, fall, 0, slew)
    held = [bench.waveform("RESET_B", 0), bench.waveform("D", 0)]
    run = bench.run("slew", [clock, *held], {}, fall + 2e-9, bench.probes(nodes=["CLK"]))
    crossings = Runner(testbed.kit, folder).run(run)["crossings"]["clk"]

    assert crossings["rise80"][0] - crossings["rise20"][0] == near(slew, 1e-3)
    assert crossings["fall20"][0] - crossings["fall80"][0] == near(slew, 1e-3)
    assert crossings["rise50"] == [pytest.approx(rise, abs=0.1 * PS)]
    assert crossings["fall50"] == [pytest.approx(fall, abs=0.1 * PS)]


# starting state

def start_record(level, inverted=1.2):
    return {"marks": {"start": {"q": level, "q_n": inverted, "clk": 0.0, "reset_b": 0.0}}}


@pytest.mark.parametrize("level, inverted, shown", [
    (1.2, 1.2, "Q at 1.200 V"), (0.121, 1.2, "Q at 0.121 V"), (0.0, 1.079, "Q_N at 1.079 V"),
])
def test_wrong_starting_state(testbed, level, inverted, shown):
    asynchronous = testbed.asynchronous(None)
    run = Run("sg13g2_dfrbp_1 tt recovery start", "", None, 0.0)
    with pytest.raises(StimulusError, match=re.escape(f"deck {run.name}") + ".*" + re.escape(shown)):
        asynchronous.check_start(run, start_record(level, inverted), 0, "release")


def test_right_starting_state(testbed):
    asynchronous = testbed.asynchronous(None)
    run = Run("sg13g2_dfrbp_1 tt recovery start", "", None, 0.0)
    asynchronous.check_start(run, start_record(0.119, 1.081), 0, "release")
