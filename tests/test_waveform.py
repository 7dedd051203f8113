import numpy as np
import pytest

from recoverfit.errors import CrossingError
from recoverfit.waveform import (crossings, first_crossing, value_at, window_extremes,
                                 window_integral)

NS = 1e-9
TIME = np.array([0, 0.13, 0.4, 0.55, 0.91, 1.0]) * NS
PULSE_TIME = np.array([0, 1, 2, 3, 4, 5, 6, 7]) * NS
PULSE = np.array([0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0])


def exact(value):
    return pytest.approx(value, rel=1e-15, abs=0)


def test_rising_ramp():
    times = crossings(TIME, 1.2 * TIME / NS, 0.36, "rise")
    assert times.shape == (1,) and times[0] == exact(0.3 * NS)
    assert crossings(TIME, 1.2 * TIME / NS, 0.36, "fall").size == 0


def test_falling_ramp():
    values = 1.2 - 1.2 * TIME / NS
    assert crossings(TIME, values, 0.9, "fall")[0] == exact(0.25 * NS)
    assert first_crossing(TIME, values, 0.9, "either") == exact(0.25 * NS)


def test_either_edge():
    rise = 0.5 / 1.2 * NS
    fall = 3 * NS - rise
    assert list(crossings(PULSE_TIME, PULSE, 0.5, "either")) == [
        exact(rise), exact(fall), exact(4 * NS + rise), exact(7 * NS - rise)]
    assert crossings(PULSE_TIME, PULSE, 0.5, "rise")[1] == exact(4 * NS + rise)
    assert first_crossing(PULSE_TIME, PULSE, 0.5, "fall", after=fall) == exact(fall)
    assert first_crossing(PULSE_TIME, PULSE, 0.5, "rise", after=1 * NS) == exact(4 * NS + rise)


def test_no_crossing():
    assert crossings(PULSE_TIME, PULSE, 2.0, "either").size == 0
    with pytest.raises(CrossingError, match="q has no rise"):
        first_crossing(PULSE_TIME, PULSE, 2.0, "rise", name="q")
    with pytest.raises(CrossingError, match="after"):
        first_crossing(PULSE_TIME, PULSE, 0.5, "rise", after=5 * NS)


def test_sample_at_level():
    time = np.array([0, 1, 2, 3, 4, 5]) * NS
    assert list(crossings(time, [0, 0.5, 1, 0.5, 0, 0], 0.5, "either")) == [1 * NS, 3 * NS]
    assert list(crossings(time, [0, 0.5, 0.5, 0.5, 1, 1], 0.5, "rise")) == [1 * NS]
    assert crossings(time, [0, 0.5, 0, 0, 0, 0], 0.5, "either").size == 0


def test_time_not_increasing():
    with pytest.raises(CrossingError, match="sample 2"):
        crossings([0, 1e-9, 1e-9, 2e-9], [0, 1, 0, 1], 0.5, "rise")
    with pytest.raises(CrossingError, match="increasing"):
        value_at([0, 2e-9, 1e-9], [0, 1, 2], 0.5e-9)


def test_bad_edge():
    with pytest.raises(CrossingError, match="edge"):
        crossings(TIME, TIME, 0.5, "up")


def test_value_at():
    assert value_at(PULSE_TIME, PULSE, 0.25 * NS) == pytest.approx(0.3)
    assert value_at(PULSE_TIME, PULSE, 7 * NS) == 0
    for t in (-1e-12, 7.001 * NS):
        with pytest.raises(CrossingError, match="outside"):
            value_at(PULSE_TIME, PULSE, t)


def test_triangle_integral():
    time = np.array([0, 1, 2]) * NS
    current = np.array([0, 1e-3, 0])
    assert window_integral(time, current, 0, 2 * NS) == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert window_integral(time, current, 0.5 * NS, 1.5 * NS) == pytest.approx(0.75e-12, rel=1e-12, abs=0)
    assert window_integral(time, current, 1 * NS, 1 * NS) == 0
    with pytest.raises(CrossingError):
        window_integral(time, current, 1.5 * NS, 0.5 * NS)


def test_window_extremes():
    time = np.array([0, 1, 2, 3, 4, 5]) * NS
    values = np.array([5, 0, 2, 3, 1, -4])
    assert window_extremes(time, values, 1.5 * NS, 3.5 * NS) == pytest.approx((1.0, 3.0))
    assert window_extremes(time, values, 2.25 * NS, 2.75 * NS) == pytest.approx((2.25, 2.75))
    assert window_extremes(time, values, 0, 5 * NS) == (-4, 5)
    with pytest.raises(CrossingError, match="outside"):
        window_extremes(time, values, 4 * NS, 6 * NS)
