# Lap capture timing: flip points of the capture flip-flop and the margins of the counters' bits
import math

from . import edges

# Johnson count {b1, b0} after n counted edges from the cleared state
JOHNSON = ((0, 0), (0, 1), (1, 1), (1, 0))


def johnson(count):
    """The low bits {b1, b0} after count edges."""
    if count < 0:
        raise ValueError(f"a count of {count} edges")
    return JOHNSON[count % 4]


def ring_edge(time, waves, edge, level):
    """Rise time of ring edge number edge, where PH1's first rise is edge 1, from waves['ph1'] to waves['ph4']."""
    if edge < 1:
        raise ValueError(f"ring edges are numbered from 1, not {edge}")
    phase = f"ph{(edge - 1) % 4 + 1}"
    rises = edges.crossings(time, waves[phase], level, "rise")
    index = (edge - 1) // 4
    if index >= len(rises):
        raise ValueError(f"ring edge {edge} ({phase}) never rose")
    return float(rises[index])


def transitions(time, bits, level):
    """Every crossing of the given bits' waves as (time, 'rise' or 'fall'), in time order."""
    found = []
    for wave in bits:
        for edge in ("rise", "fall"):
            found += [(float(when), edge) for when in edges.crossings(time, wave, level, edge)]
    return sorted(found)


def flip_point(takes_new, new_time, old_time, steps):
    """Bisect a time between new_time, where the capture takes the new value, and old_time, where it keeps the old
    one.

    takes_new(time) runs one simulation and returns (new, offset): whether the capture took the new value, and its
    clock crossing less the data crossing at the flip-flop's pins. Returns the offset of the last time searched
    that still took the new value."""
    if steps < 1:
        raise ValueError("the search needs at least one step")
    new, offset = takes_new(new_time)
    old, _ = takes_new(old_time)
    if not new or old:
        raise ValueError(f"the times {new_time:.4g} and {old_time:.4g} do not bracket the flip point "
                         f"(new value taken: {new}, {old})")
    for _ in range(steps):
        middle = 0.5 * (new_time + old_time)
        taken, found = takes_new(middle)
        if taken:
            new_time, offset = middle, found
        else:
            old_time = middle
    return offset


def setup_margin(clock, settle, flip):
    """How much earlier than needed the data's last change came: clock less settle, less the flip offset of that
    change's direction."""
    return _finite(clock - settle - flip, "setup margin")


def hold_margin(clock, change, flip):
    """How much later than needed the data's next change came: a change at clock - flip or later is not taken."""
    return _finite(change - (clock - flip), "hold margin")


def _finite(value, what):
    if not math.isfinite(value):
        raise ValueError(f"the {what} is not a number")
    return value
