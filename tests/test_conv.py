# STOP pin waveform of the conversion bench
from pytest import approx

import conv


def pairs(text):
    values = text.split()
    return [(float(time.rstrip("n")) * 1e-9, float(volts)) for time, volts in zip(values[::2], values[1::2])]


def test_stop_pulses_are_two_ns_when_far_apart():
    points = pairs(conv.stop_wave([4e-9, 24e-9], 1.2))
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[2][0] - points[0][0] == approx(2e-9, abs=1e-15)
    assert points[-2][0] - points[4][0] == approx(2e-9, abs=1e-15)


def test_close_stops_get_shorter_pulses_and_time_never_runs_back():
    points = pairs(conv.stop_wave([4.2e-9, 4.8e-9], 1.2))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # The first pulse ends halfway to the second STOP, and the pin is low again before it
    assert points[2] == (approx(4.5e-9, abs=1e-15), 1.2)
    assert points[3] == (approx(4.53e-9, abs=1e-15), 0.0)
    assert points[4] == (approx(4.8e-9, abs=1e-15), 0.0)
    assert points[5][1] == 1.2
