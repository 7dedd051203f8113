import pytest

from recoverfit.errors import StimulusError
from recoverfit.stimulus import Waveform, full_ramp

NS = 1e-9


def near(t):
    return pytest.approx(t, rel=1e-12, abs=1e-24)


def approx_points(points):
    return [(near(t), pytest.approx(v)) for t, v in points]


# full ramp

def test_full_ramp_20_80():
    assert full_ramp(0.6 * NS) == near(1 * NS)


@pytest.mark.parametrize("slew, lower, upper, derate, full", [
    (0.8 * NS, 10.0, 90.0, 1.0, 1 * NS),
    (0.4 * NS, 30.0, 70.0, 1.0, 1 * NS),
    (0.6 * NS, 20.0, 80.0, 0.5, 0.5 * NS),
])
def test_full_ramp_other_thresholds(slew, lower, upper, derate, full):
    assert full_ramp(slew, lower, upper, derate) == near(full)


def test_full_ramp_equal_thresholds():
    with pytest.raises(ZeroDivisionError):
        full_ramp(0.6 * NS, 50.0, 50.0)


# ramps

def test_ramp_centred_on_50_percent():
    clock = Waveform("CLK", 0.0).ramp(2 * NS, 1.2, 1 * NS)
    assert clock.points == approx_points([(0, 0), (1.5 * NS, 0), (2.5 * NS, 1.2)])
    (start, low), (end, high) = clock.points[-2:]
    assert (start + end) / 2 == near(2 * NS)
    assert clock.level == 1.2 and clock.last_time() == near(2.5 * NS)


def test_ramp_starting_at_previous_point():
    clock = Waveform("CLK", 0.0).ramp(2 * NS, 1.2, 1 * NS).ramp(3 * NS, 0.0, 1 * NS)
    assert clock.points[-1] == approx_points([(3.5 * NS, 0)])[0]
    assert clock.points[-2][1] == 1.2


def test_back_to_back_edges_after_rounding():
    clock = Waveform("CLK", 0.0).pulse(1 * NS, 0.7 * NS, 1.2, 0.7 * NS)
    assert clock.points[-1] == approx_points([(2.05 * NS, 0)])[0]


def test_ramp_starting_before_previous_point():
    clock = Waveform("CLK", 0.0).ramp(2 * NS, 1.2, 1 * NS)
    with pytest.raises(StimulusError, match=r"CLK: edge at 2\.9990e-09 s starts at 2\.4990e-09 s"):
        clock.ramp(2.999 * NS, 0.0, 1 * NS)


def test_ramp_before_zero():
    with pytest.raises(StimulusError, match="RESET_B"):
        Waveform("RESET_B", 1.2).ramp(0.4 * NS, 0.0, 1 * NS)


def test_ramp_negative_duration():
    with pytest.raises(StimulusError):
        Waveform("CLK", 0.0).ramp(2 * NS, 1.2, full_ramp(0.6 * NS, 80.0, 20.0))


# pulses

def test_pulse_width_between_50_percent_points():
    reset = Waveform("RESET_B", 1.2).pulse(2 * NS, 3 * NS, 0.0, 1 * NS)
    assert reset.points == approx_points([(0, 1.2), (1.5 * NS, 1.2), (2.5 * NS, 0), (4.5 * NS, 0), (5.5 * NS, 1.2)])
    falling = (reset.points[1][0] + reset.points[2][0]) / 2
    rising = (reset.points[3][0] + reset.points[4][0]) / 2
    assert rising - falling == near(3 * NS)
    assert reset.level == 1.2


def test_pulse_narrower_than_its_ramp():
    with pytest.raises(StimulusError):
        Waveform("CLK", 0.0).pulse(2 * NS, 0.9 * NS, 1.2, 1 * NS)


# deck text

def test_spice_text():
    clock = Waveform("CLK", 0.0).ramp(2 * NS, 1.2, 1 * NS)
    assert clock.spice() == "vclk clk 0 pwl(0.000000e+00 0 1.500000e-09 0 2.500000e-09 1.2)"


def test_touching_edges_share_their_point():
    # a pulse with no flat top: the second edge starts a rounding after the first one ends
    clock = Waveform("CLK", 0.0).ramp(2 * NS, 1.2, 0.86 * NS)
    clock.ramp(2 * NS + 0.86 * NS * (1 + 1e-16), 0.0, 0.86 * NS)
    times = [t for t, _ in clock.points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert len(clock.points) == 4


def test_long_run_keeps_every_point():
    # at a tau of 10 us a run reaches about a millisecond, where seven digits would merge an 18.6 ps edge
    ramp = 0.0186 * NS / 0.6
    clock = Waveform("CLK", 0.0)
    for k in range(1, 5):
        clock.ramp(k * 80e-6 + 0.3e-9, 1.2 * (k % 2), ramp)
    printed = [float(word) for word in clock.spice().split("pwl(")[1].rstrip(")").split()[0::2]]
    exact = [t for t, _ in clock.points]
    assert len(printed) == len(exact) == 9
    for (a, b), (c, d) in zip(zip(printed, printed[1:]), zip(exact, exact[1:])):
        assert b > a and abs((b - a) - (d - c)) <= 0.01 * (d - c)


def test_short_run_keeps_seven_digits():
    clock = Waveform("CLK", 0.0).ramp(2 * NS, 1.2, 0.031 * NS).ramp(9 * NS, 0.0, 0.031 * NS)
    assert clock.spice() == ("vclk clk 0 pwl(0.000000e+00 0 1.984500e-09 0 2.015500e-09 1.2 8.984500e-09 1.2 "
                             "9.015500e-09 0)")
