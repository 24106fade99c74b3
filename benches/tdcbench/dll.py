# Replica-line delay and lock figures
import numpy as np

from . import edges


def line_delays(time, ref, fb, level):
    """Each launched pulse's delay from the line input tap to its output tap, with the launch times.

    The k-th output edge belongs to the k-th input edge, because the line neither drops nor adds pulses."""
    launched = edges.crossings(time, ref, level, "rise")
    arrived = edges.crossings(time, fb, level, "rise")
    arrived = arrived[arrived > launched[0]] if launched.size else arrived
    count = min(launched.size, arrived.size)
    if count < 2:
        raise ValueError(f"only {count} pulses crossed the line")
    return launched[:count], arrived[:count] - launched[:count]


def lock_time(launch, delay, target, tolerance, settle_window):
    """Time after which every delay stays within tolerance of target, or None when the run ends first.

    The last settle_window of the run must be inside the tolerance for the loop to count as locked."""
    launch, delay = np.asarray(launch), np.asarray(delay)
    outside = np.nonzero(np.abs(delay - target) > tolerance)[0]
    locked_at = launch[0] if outside.size == 0 else launch[outside[-1] + 1] if outside[-1] + 1 < launch.size else None
    if locked_at is None or launch[-1] - locked_at < settle_window:
        return None
    return float(locked_at)


def period_error(launch, delay, target, window):
    """Distance of the mean delay over the last window of launches from target."""
    launch, delay = np.asarray(launch), np.asarray(delay)
    last = launch >= launch[-1] - window
    if last.sum() < 2:
        raise ValueError("the window holds fewer than two pulses")
    return abs(float(np.mean(delay[last])) - target)


def pulses_per_period(time, wave, level, period):
    """The largest number of rising edges inside one period, the periods placed half a period before the first edge.

    A line that fires its first element twice in a reference period gives 2 here."""
    rises = edges.crossings(time, wave, level, "rise")
    if rises.size == 0:
        return 0
    bins = np.arange(rises[0] - period / 2, time[-1], period)
    if bins.size < 2:
        return int(rises.size)
    counts, _ = np.histogram(rises, bins)
    return int(counts.max())


def detector_errors(launch, delay):
    """Each output edge against the next input edge, as the detector pairs them, with the launch it belongs to."""
    launch, delay = np.asarray(launch), np.asarray(delay)
    if launch.size < 2:
        raise ValueError("fewer than two pulses")
    return launch[:-1], launch[:-1] + delay[:-1] - launch[1:]


def step_response(launch, error, step_at, step, tolerance, baseline=0.0):
    """Overshoot in percent of step, the time from step_at after which the error stays within tolerance
    (None when the run ends outside it) and the mean of the last ten errors, for pulses launched from step_at.

    The error starts near baseline - step and must approach baseline, the loop's own static error, so the
    overshoot is its largest excursion above baseline."""
    launch, error = np.asarray(launch), np.asarray(error) - baseline
    after = launch >= step_at
    times, errors = launch[after], error[after]
    if errors.size < 10:
        raise ValueError(f"only {errors.size} pulses after the step")
    overshoot = max(0.0, float(np.max(errors))) / step * 100
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if outside.size and outside[-1] + 1 >= errors.size:
        settled = None
    else:
        settled = float((times[outside[-1] + 1] if outside.size else times[0]) - step_at)
    return overshoot, settled, float(np.mean(errors[-10:])) + baseline
