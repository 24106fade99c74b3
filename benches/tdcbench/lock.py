# Locked control voltage by a bracketing search on the replica line
from . import sim

PERIOD_PS = 400.0
TOLERANCE_PS = 0.25
# Output range of the loop's OTA, taken at every corner; the lock point must lie inside it
OTA_LOW_V = 0.30
OTA_HEADROOM_V = 0.30


def line_delay(corner, vtune, tag):
    """P0 to P4 delay of the open replica line at one control voltage, in ps; infinite when the line
    falls behind the reference and loses its pulses, which only a too-long line does."""
    body = sim.deck_body("benches/replica_line.sp", {"vtune": f"{vtune:.6f}"})
    log = sim.run(corner, f"replica_{tag}", body)
    try:
        (line,) = sim.values(log, "line_ps")
    except SystemExit:
        print(f"  the replica line at vctrl = {vtune:.4f} V lost its pulses", flush=True)
        return float("inf")
    if not line > 0:
        raise SystemExit(f"the replica line at vctrl = {vtune:.4f} V gave {line:.1f} ps, so its pulses are not paired")
    return line


def next_point(low, high, slow, fast, halve):
    """The next control voltage: the bracket's midpoint, or false position inside it."""
    if halve or slow == float("inf"):
        return 0.5 * (low + high)
    return low + (high - low) * (slow - PERIOD_PS) / (slow - fast)


def locked_vtune(corner, steps=3, measure=None):
    """Search vctrl for a 400 ps line between the OTA's output limits: two halvings of the
    bracket, then false position. measure(corner, vtune, tag) gives the delay of four elements
    in ps, the replica line's by default.

    Returns the locked vctrl and the delays at the upper and the lower limit."""
    measure = measure or line_delay
    low, high = OTA_LOW_V, corner.vdd - OTA_HEADROOM_V
    slow, fast = measure(corner, low, "low"), measure(corner, high, "high")
    longest, shortest = slow, fast
    if fast == float("inf") or not fast <= PERIOD_PS <= slow:
        raise SystemExit(f"four elements span {fast:.1f} to {slow:.1f} ps inside the OTA's range and cannot reach {PERIOD_PS:.0f} ps")
    for step in range(steps):
        vtune = next_point(low, high, slow, fast, step < 2)
        delay = measure(corner, vtune, f"step{step}")
        print(f"  vtune {vtune:.4f} V: {delay:.2f} ps", flush=True)
        if abs(delay - PERIOD_PS) < TOLERANCE_PS:
            break
        if delay > PERIOD_PS:
            low, slow = vtune, delay
        else:
            high, fast = vtune, delay
    else:
        vtune = next_point(low, high, slow, fast, False)
    return vtune, shortest, longest
