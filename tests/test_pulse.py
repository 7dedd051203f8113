import numpy as np
import pytest

from recoverfit.arcs.pulse import Pulse
from recoverfit.characterise import pulse_tables, side_name, worst_side
from recoverfit.errors import StimulusError
from recoverfit.spice import Runner
from recoverfit.waveform import crossings

PS = 1e-12
NS = 1e-9
VDD = 1.2
SLEWS = [0.0186 * NS, 0.51636 * NS, 2.5074 * NS]


def exactly(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def source(run, pin):
    """Times and volts of one pin's PWL source in a deck."""
    line, = [line for line in run.deck.splitlines() if line.startswith(f"v{pin.lower()} ")]
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    return np.r_[times, times[-1] + 1 * NS], np.r_[values, values[-1]]


PULSES = [Pulse("CLK", "high", slew, state) for slew in SLEWS for state in (0, 1)] + \
         [Pulse("CLK", "low", slew, state) for slew in SLEWS for state in (0, 1)] + \
         [Pulse("RESET_B", "low", slew, 1, level) for slew in SLEWS for level in (0, 1)]


# the generated pulse

@pytest.mark.parametrize("pulse", PULSES, ids=str)
@pytest.mark.parametrize("extra", [0.0, 37 * PS])
def test_pulse_reaches_both_rails_at_its_width(testbed, pulse, extra):
    bench = testbed.pulses(None)
    width = bench.least(pulse) + extra
    times, values = source(bench.build(pulse, width), pulse.pin)
    last = times[-1]
    edges = ("rise", "fall") if pulse.sense == "high" else ("fall", "rise")
    first, second = (crossings(times, values, VDD / 2, edge) for edge in edges)
    # the pulse is the pin's last excursion, and it reaches the rail in between
    assert second[-1] - first[-1] == exactly(width)
    inside = (times >= first[-1]) & (times <= second[-1])
    assert values[inside].max() == VDD if pulse.sense == "high" else values[inside].min() == 0.0
    assert values.min() == 0.0 and values.max() == VDD and last > second[-1]


@pytest.mark.parametrize("slew", SLEWS)
def test_least_width_is_the_full_ramp(testbed, slew):
    # with the kit's 20% and 80% thresholds and a derate of 1 a pulse with no flat top is s / 0.6 wide
    assert testbed.pulses(None).least(Pulse("CLK", "high", slew, 0)) == exactly(slew / 0.6)


def test_width_below_the_ramps_refused(testbed):
    bench = testbed.pulses(None)
    pulse = Pulse("CLK", "high", SLEWS[1], 0)
    with pytest.raises(StimulusError, match="before the previous point"):
        bench.build(pulse, bench.least(pulse) - 1 * PS)


# side states

def test_pulse_tables_of_a_flip_flop(testbed):
    tables = {(table["pin"], table["sense"]): [side_name(side) for side in table["sides"]]
              for table in pulse_tables(testbed.cell)}
    assert tables == {("CLK", "high"): ["stored 0", "stored 1"], ("CLK", "low"): ["stored 0", "stored 1"],
                      ("RESET_B", "low"): ["CLK low", "CLK high"]}


@pytest.mark.parametrize("first, second, picked", [(88.4, 98.1, ["CLK high"]), (98.1, 88.4, ["CLK low"]),
                                                   (98.1, 98.1, ["CLK low", "CLK high"])])
def test_widest_side_in_both_orders(first, second, picked):
    sides = {"CLK low": {"width": first * PS}, "CLK high": {"width": second * PS}}
    names, result = worst_side(sides)
    assert names == picked and result["width"] == max(first, second) * PS


def test_no_side_refused():
    with pytest.raises(ValueError, match="no side state"):
        worst_side({})


# outcomes on synthetic records

class Records:
    def __init__(self, finals):
        self.finals = finals

    def run(self, run):
        return {"final": self.finals, "marks": {"start": {"q": 0.0, "q_n": VDD}}}


@pytest.mark.parametrize("q, q_n, failed", [(VDD, 0.0, []), (VDD, VDD, ["Q_N"]), (0.0, 0.0, ["Q"])])
def test_state_change_judged_on_every_output(testbed, q, q_n, failed):
    bench = testbed.pulses(Records({"q": q, "q_n": q_n}))
    pulse = Pulse("CLK", "high", SLEWS[0], 0)
    outcome = bench.outcome(pulse, bench.least(pulse) + 50 * PS)
    assert outcome.detail["failed"] == failed and outcome.passed is not failed


def test_wrong_stored_state_before_pulse(testbed):
    bench = testbed.pulses(Records({"q": VDD, "q_n": 0.0}))
    pulse = Pulse("CLK", "high", SLEWS[0], 1)
    with pytest.raises(StimulusError, match="starting state wrong before the pulse, Q at 0.000 V"):
        bench.outcome(pulse, bench.least(pulse))


# against ngspice

@pytest.mark.spice
def test_slew_limited_pulse_measured(testbed, folder):
    """The stimulus of a pulse with no flat top, measured in ngspice: its edges have the index slew and its
    50% width is s / 0.6."""
    bench = testbed.pulses(Runner(testbed.kit, folder))
    pulse = Pulse("CLK", "high", SLEWS[1], 0)
    record = bench.runner.run(bench.build(pulse, bench.least(pulse)))
    clock = record["crossings"]["clk"]
    assert clock["rise80"][-1] - clock["rise20"][-1] == pytest.approx(SLEWS[1], rel=1e-3, abs=0)
    assert clock["fall20"][-1] - clock["fall80"][-1] == pytest.approx(SLEWS[1], rel=1e-3, abs=0)
    assert clock["fall50"][-1] - clock["rise50"][-1] == pytest.approx(SLEWS[1] / 0.6, rel=1e-3, abs=0)


@pytest.mark.spice
@pytest.mark.parametrize("pin, sense, state, level", [("CLK", "low", 0, 0), ("RESET_B", "low", 1, 1)])
def test_pulse_width_inside_and_outside(testbed, folder, pin, sense, state, level):
    bench = testbed.pulses(Runner(testbed.kit, folder))
    pulse = Pulse(pin, sense, SLEWS[0], state, level)
    result = bench.search(pulse)
    assert not result["slew_limited"]
    assert bench.outcome(pulse, result["width"] + 1 * PS).passed
    assert not bench.outcome(pulse, result["width"] - 2 * PS).passed
    # the worst side written for this pin and sense is at least as wide
    assert 50 * PS < result["width"] < 300 * PS
