# Locked control voltage by bisection on the replica line
from . import sim

PERIOD_PS = 400.0


def line_delay(corner, vtune, tag):
    """P0 to P4 delay of the open replica line at one control voltage, in ps."""
    body = sim.deck_body("benches/replica_line.sp", {"vtune": f"{vtune:.6f}"})
    (line,) = sim.values(sim.run(corner, f"replica_{tag}", body), "line_ps")
    return line


def locked_vtune(corner, steps=7):
    """Bisect vctrl for a 400 ps line, then interpolate inside the last bracket.

    Returns the locked vctrl and the line delays at vctrl = vdd and vctrl = 0."""
    low, high = 0.0, corner.vdd
    slow, fast = line_delay(corner, low, "low"), line_delay(corner, high, "high")
    longest, shortest = slow, fast
    if not fast <= PERIOD_PS <= slow:
        raise SystemExit(f"the replica line spans {fast:.1f} to {slow:.1f} ps and cannot reach {PERIOD_PS:.0f} ps")
    for step in range(steps):
        middle = 0.5 * (low + high)
        delay = line_delay(corner, middle, f"step{step}")
        print(f"  vtune {middle:.4f} V: {delay:.2f} ps", flush=True)
        if delay > PERIOD_PS:
            low, slow = middle, delay
        else:
            high, fast = middle, delay
    vtune = low + (high - low) * (slow - PERIOD_PS) / (slow - fast)
    return vtune, shortest, longest
