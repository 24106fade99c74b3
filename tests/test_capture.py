# Lap capture arithmetic
import numpy as np
import pytest

from tdcbench import capture


def test_johnson_count_runs_through_four_states():
    assert [capture.johnson(count) for count in range(6)] == [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1)]
    with pytest.raises(ValueError):
        capture.johnson(-1)


def flip_flop(flip, data=10e-12):
    # Takes the new value once its clock (the searched time) is at least flip after the data
    def takes_new(clock):
        return clock - data >= flip, clock - data
    return takes_new


@pytest.mark.parametrize("flip", [80e-12, -45e-12])
def test_flip_point_finds_the_offset_from_either_side(flip):
    found = capture.flip_point(flip_flop(flip), 400e-12, -200e-12, 12)
    assert found == pytest.approx(flip, abs=0.2e-12)
    assert found >= flip


def test_flip_point_when_new_lies_at_the_early_end():
    # A launch that moves the data later: the capture takes the new value only for early launches
    def takes_new(launch):
        return 300e-12 - launch >= 60e-12, 300e-12 - launch
    found = capture.flip_point(takes_new, 0.0, 400e-12, 12)
    assert found == pytest.approx(60e-12, abs=0.2e-12)


def test_flip_point_needs_a_bracket():
    with pytest.raises(ValueError):
        capture.flip_point(flip_flop(80e-12), 400e-12, 300e-12, 8)
    with pytest.raises(ValueError):
        capture.flip_point(flip_flop(80e-12), -100e-12, -200e-12, 8)
    with pytest.raises(ValueError):
        capture.flip_point(flip_flop(80e-12), 400e-12, -200e-12, 0)


def test_setup_margin_counts_from_the_last_change():
    assert capture.setup_margin(500e-12, 300e-12, 80e-12) == pytest.approx(120e-12)
    assert capture.setup_margin(500e-12, 300e-12, -45e-12) == pytest.approx(245e-12)
    assert capture.setup_margin(300e-12, 500e-12, 80e-12) == pytest.approx(-280e-12)


def test_hold_margin_counts_to_the_next_change():
    # A rising data edge is still taken up to 45 ps after the clock, so it must come later than that
    assert capture.hold_margin(500e-12, 600e-12, -45e-12) == pytest.approx(55e-12)
    assert capture.hold_margin(500e-12, 600e-12, 80e-12) == pytest.approx(180e-12)
    assert capture.hold_margin(600e-12, 500e-12, -45e-12) == pytest.approx(-145e-12)


def test_margins_refuse_a_missing_figure():
    with pytest.raises(ValueError):
        capture.setup_margin(float("nan"), 300e-12, 80e-12)
    with pytest.raises(ValueError):
        capture.hold_margin(500e-12, float("inf"), -45e-12)


def four_phases():
    # PH1 rises at 1, 5, 9 ns, PH2 at 2, 6 ns, PH3 at 3, 7 ns, PH4 at 4, 8 ns: one sample a nanosecond, high for 1 ns
    time = np.arange(0, 11) * 1e-9
    waves = {}
    for phase in range(1, 5):
        wave = np.zeros(time.size)
        wave[[index for index in range(phase, 11, 4)]] = 1.2
        waves[f"ph{phase}"] = wave
    return time, waves


def test_ring_edge_counts_across_the_phases():
    time, waves = four_phases()
    # Each rise crosses 0.6 V halfway between its samples
    assert capture.ring_edge(time, waves, 1, 0.6) == pytest.approx(0.5e-9)
    assert capture.ring_edge(time, waves, 6, 0.6) == pytest.approx(5.5e-9)
    assert capture.ring_edge(time, waves, 8, 0.6) == pytest.approx(7.5e-9)
    with pytest.raises(ValueError):
        capture.ring_edge(time, waves, 12, 0.6)
    with pytest.raises(ValueError):
        capture.ring_edge(time, waves, 0, 0.6)


def test_transitions_keep_direction_and_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    b0 = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    b1 = np.array([0.0, 0.0, 1.2, 1.2, 1.2])
    assert capture.transitions(time, [b0, b1], 0.6) == [(0.5, "rise"), (1.5, "rise"), (2.5, "fall")]
    assert capture.transitions(time, [b1, b0], 0.6) == [(0.5, "rise"), (1.5, "rise"), (2.5, "fall")]
