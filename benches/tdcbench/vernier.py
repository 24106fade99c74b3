# Vernier pass times and fine-stage linearity
import numpy as np

from . import edges


def pass_times(time, taps, level, passes):
    """Rising-edge time of each pass through a four-element ring, from its four tap waveforms.

    Pass p (from 1) is stage (p - 1) mod 4 + 1 on lap (p - 1) // 4 + 1."""
    if len(taps) != 4:
        raise ValueError(f"a ring has four taps, not {len(taps)}")
    rising = [edges.crossings(time, tap, level, "rise") for tap in taps]
    times = []
    for number in range(1, passes + 1):
        stage, lap = (number - 1) % 4, (number - 1) // 4
        if rising[stage].size <= lap:
            raise ValueError(f"stage {stage + 1} has no edge on lap {lap + 1}")
        times.append(rising[stage][lap])
    times = np.asarray(times)
    if np.any(np.diff(times) <= 0):
        raise ValueError("the pass times are not in order, so the taps are not one ring")
    return times


def code_widths(slow, fast):
    """Width of each fine code: what the fast edge gains on the slow one from one pass to the next."""
    slow, fast = np.asarray(slow, dtype=float), np.asarray(fast, dtype=float)
    if slow.shape != fast.shape or slow.size < 3:
        raise ValueError("slow and fast pass times must pair up, three or more")
    return np.diff(slow) - np.diff(fast)


def dnl(widths):
    """Largest distance of a code width from the mean width, in LSB."""
    widths = np.asarray(widths, dtype=float)
    mean = widths.mean()
    if not mean > 0:
        raise ValueError(f"the mean code width is {mean:.3g}, so the slow ring is not the slower one")
    return float(np.max(np.abs(widths / mean - 1)))
