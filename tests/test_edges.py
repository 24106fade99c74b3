# Crossing and power measurement
import numpy as np
import pytest

from tdcbench import edges


def ramp_pulse():
    # Rises through 0.6 V at 1.25 ns, falls through it at 3.5 ns
    time = np.array([0, 1e-9, 1.5e-9, 3e-9, 4e-9, 5e-9])
    value = np.array([0, 0, 1.2, 1.2, 0, 0])
    return time, value


def test_rising_crossing_is_interpolated():
    time, value = ramp_pulse()
    assert edges.crossings(time, value, 0.6, "rise") == pytest.approx([1.25e-9], abs=1e-15)


def test_falling_crossing_is_not_a_rising_one():
    time, value = ramp_pulse()
    assert edges.crossings(time, value, 0.6, "fall") == pytest.approx([3.5e-9], abs=1e-15)
    assert len(edges.crossings(time, value, 0.6, "both")) == 2


def test_level_moves_the_crossing():
    time, value = ramp_pulse()
    assert edges.crossings(time, value, 0.3, "rise")[0] == pytest.approx(1.125e-9, abs=1e-15)


def test_first_after_picks_the_next_edge():
    assert edges.first_after([1e-9, 3e-9, 5e-9], 2e-9) == 3e-9
    with pytest.raises(ValueError):
        edges.first_after([1e-9], 2e-9)


@pytest.mark.parametrize("time, value", [
    ([0, 1e-9], [0, 1, 2]),
    ([0, 2e-9, 1e-9], [0, 1, 0]),
    ([0, 1e-9], [0, float("nan")]),
    ([0], [0]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(ValueError):
        edges.crossings(time, value, 0.6)


def test_unknown_edge_fails():
    time, value = ramp_pulse()
    with pytest.raises(ValueError):
        edges.crossings(time, value, 0.6, "up")


def test_mean_power_of_a_step():
    # 1 mA for the first half of the window, 3 mA for the second, at 1.2 V
    time = np.array([0, 1e-9, 1e-9 + 1e-15, 2e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    assert edges.mean_power(time, current, 1.2, 0, 2e-9) == pytest.approx(2.4e-3, rel=1e-3)
    assert edges.mean_power(time, current, 1.2, 1.5e-9, 2e-9) == pytest.approx(3.6e-3, rel=1e-3)


def test_power_window_outside_fails():
    time = np.array([0, 1e-9])
    with pytest.raises(ValueError):
        edges.mean_power(time, np.zeros(2), 1.2, 0, 2e-9)
