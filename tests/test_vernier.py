# Vernier pass times and linearity
import numpy as np
import pytest

from tdcbench import vernier


def ring_taps(time, element, start, laps=6, width=150e-12):
    taps = []
    for stage in range(4):
        value = np.zeros_like(time)
        for lap in range(laps):
            edge = start + (4 * lap + stage + 1) * element
            value[(time >= edge) & (time < edge + width)] = 1.2
        taps.append(value)
    return taps


def test_pass_times_follow_the_ring():
    time = np.arange(0, 4e-9, 0.5e-12)
    times = vernier.pass_times(time, ring_taps(time, 100e-12, 0.2e-9), 0.6, 8)
    assert times == pytest.approx(0.2e-9 + np.arange(1, 9) * 100e-12, abs=1e-12)


def test_swapped_taps_fail():
    time = np.arange(0, 4e-9, 0.5e-12)
    taps = ring_taps(time, 100e-12, 0.2e-9)
    with pytest.raises(ValueError):
        vernier.pass_times(time, [taps[1], taps[0], taps[2], taps[3]], 0.6, 8)


def test_missing_lap_fails():
    time = np.arange(0, 2e-9, 0.5e-12)
    with pytest.raises(ValueError):
        vernier.pass_times(time, ring_taps(time, 100e-12, 0.2e-9, laps=2), 0.6, 12)
    with pytest.raises(ValueError):
        vernier.pass_times(time, ring_taps(time, 100e-12, 0.2e-9)[:3], 0.6, 4)


def test_widths_are_the_gain_per_pass():
    fast = 0.3e-9 + np.arange(1, 11) * 100e-12
    slow = 0.15e-9 + np.arange(1, 11) * 112.5e-12
    assert vernier.code_widths(slow, fast) == pytest.approx(np.full(9, 12.5e-12), abs=1e-18)


def test_dnl_finds_the_worst_in_either_order():
    widths = np.full(8, 12.5e-12)
    widths[2] = 12.5e-12 * 1.3
    widths[6] = 12.5e-12 * 0.6
    worst = vernier.dnl(widths)
    assert worst == pytest.approx(abs(0.6 / np.mean(widths / 12.5e-12) - 1), rel=1e-9)
    assert vernier.dnl(widths[::-1]) == pytest.approx(worst)
    widths[2], widths[6] = 12.5e-12 * 1.5, 12.5e-12 * 0.9
    assert vernier.dnl(widths) == pytest.approx(1.5 / np.mean(widths / 12.5e-12) - 1, rel=1e-9)


def test_fast_slower_than_slow_fails():
    with pytest.raises(ValueError):
        vernier.dnl(np.full(5, -12.5e-12))
