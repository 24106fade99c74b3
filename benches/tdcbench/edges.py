# Edge crossings by interpolation
import numpy as np


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards in the waveform")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where the waveform crosses level, by linear interpolation between the samples."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge is rise, fall or both, not {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(v1 != v0, (level - v0) / (v1 - v0), 0.0)
    return t0 + share * (t1 - t0)


def first_after(times, start):
    """The first of the sorted crossing times at or after start."""
    later = np.asarray(times)[np.asarray(times) >= start]
    if later.size == 0:
        raise ValueError(f"no crossing after {start:.6g} s")
    return float(later[0])


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply between start and stop, from the source current."""
    time, current = _checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return abs(volts * np.trapezoid(values, grid) / (stop - start))
