# Replica-line lock measurement
import numpy as np
import pytest

from tdcbench import dll


def square(time, edges_at, width=100e-12, vdd=1.2):
    value = np.zeros_like(time)
    for edge in edges_at:
        value[(time >= edge) & (time < edge + width)] = vdd
    return value


def test_delays_pair_each_pulse_with_its_launch():
    time = np.arange(0, 4e-9, 1e-12)
    launched = np.arange(0.1e-9, 3.0e-9, 0.4e-9)
    arrived = launched + np.linspace(300e-12, 390e-12, launched.size)
    launch, delay = dll.line_delays(time, square(time, launched), square(time, arrived), 0.6)
    assert launch == pytest.approx(launched[:launch.size], abs=2e-12)
    assert delay == pytest.approx(np.linspace(300e-12, 390e-12, launched.size)[:delay.size], abs=2e-12)


def test_swapped_taps_do_not_give_the_same_delays():
    time = np.arange(0, 3e-9, 1e-12)
    launched = np.arange(0.1e-9, 2.5e-9, 0.4e-9)
    launch, delay = dll.line_delays(time, square(time, launched + 300e-12), square(time, launched), 0.6)
    assert np.all(delay > 0) and not np.allclose(delay, 300e-12, atol=5e-12)


def test_too_few_pulses_fail():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        dll.line_delays(time, square(time, [0.1e-9]), square(time, [0.5e-9]), 0.6)


def test_lock_time_is_the_last_excursion():
    launch = np.arange(0, 100) * 1e-9
    delay = np.full(100, 400e-12)
    delay[:30] = 380e-12
    delay[50] = 403e-12
    assert dll.lock_time(launch, delay, 400e-12, 2e-12, 20e-9) == pytest.approx(51e-9)
    delay[50] = 397e-12
    assert dll.lock_time(launch, delay, 400e-12, 2e-12, 20e-9) == pytest.approx(51e-9)
    delay[50] = 400e-12
    assert dll.lock_time(launch, delay, 400e-12, 2e-12, 20e-9) == pytest.approx(30e-9)


def test_no_lock_inside_the_run():
    launch = np.arange(0, 100) * 1e-9
    delay = np.full(100, 400e-12)
    delay[90] = 410e-12
    assert dll.lock_time(launch, delay, 400e-12, 2e-12, 20e-9) is None
    delay[:] = 390e-12
    assert dll.lock_time(launch, delay, 400e-12, 2e-12, 20e-9) is None


def test_period_error_both_signs():
    launch = np.arange(0, 100) * 1e-9
    assert dll.period_error(launch, np.full(100, 401.5e-12), 400e-12, 20e-9) == pytest.approx(1.5e-12)
    assert dll.period_error(launch, np.full(100, 398.0e-12), 400e-12, 20e-9) == pytest.approx(2.0e-12)
    with pytest.raises(ValueError):
        dll.period_error(launch[:1], np.full(1, 400e-12), 400e-12, 20e-9)


def test_one_pulse_per_period():
    time = np.arange(0, 4e-9, 1e-12)
    wave = square(time, np.arange(0.1e-9, 3.8e-9, 0.4e-9))
    assert dll.pulses_per_period(time, wave, 0.6, 400e-12) == 1


def test_second_pulse_inside_a_period_is_counted():
    time = np.arange(0, 4e-9, 1e-12)
    starts = list(np.arange(0.1e-9, 3.8e-9, 0.4e-9)) + [1.85e-9]
    wave = square(time, sorted(starts), width=80e-12)
    assert dll.pulses_per_period(time, wave, 0.6, 400e-12) == 2


def test_no_pulse_gives_zero():
    time = np.arange(0, 1e-9, 1e-12)
    assert dll.pulses_per_period(time, np.zeros_like(time), 0.6, 400e-12) == 0


def test_detector_errors_pair_each_output_with_the_next_input():
    launch = np.array([0.0, 400e-12, 820e-12, 1240e-12])
    delay = np.array([400e-12, 400e-12, 415e-12, 420e-12])
    starts, errors = dll.detector_errors(launch, delay)
    assert starts == pytest.approx(launch[:-1])
    assert errors == pytest.approx([0.0, -20e-12, -5e-12], abs=1e-15)


def test_step_response_reads_overshoot_settling_and_final_error():
    launch = np.arange(0, 40e-9, 0.4e-9)
    error = np.where(launch < 2e-9, 0.0, -20e-12 * np.exp(-(launch - 2e-9) / 3e-9) * np.cos((launch - 2e-9) / 2e-9))
    overshoot, settled, final = dll.step_response(launch, error, 2e-9, 20e-12, 1e-12)
    assert overshoot == pytest.approx(100 * np.max(error) / 20e-12, rel=1e-6)
    assert overshoot > 0
    assert 2e-9 < settled < 20e-9
    assert abs(final) < 1e-12


def test_step_response_without_settling_gives_none():
    launch = np.arange(0, 10e-9, 0.4e-9)
    error = np.where(launch < 2e-9, 0.0, -20e-12)
    overshoot, settled, final = dll.step_response(launch, error, 2e-9, 20e-12, 1e-12)
    assert overshoot == 0 and settled is None and final == pytest.approx(-20e-12)


def test_step_response_is_read_against_the_static_error():
    launch = np.arange(0, 20e-9, 0.4e-9)
    error = np.where(launch < 2e-9, 3e-12, 3e-12 - 20e-12 * np.exp(-(launch - 2e-9) / 2e-9))
    overshoot, settled, final = dll.step_response(launch, error, 2e-9, 20e-12, 1e-12, baseline=3e-12)
    assert overshoot == 0
    assert final == pytest.approx(3e-12, abs=1e-13)
