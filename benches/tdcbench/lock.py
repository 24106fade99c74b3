# Band and locked control voltage by a short search on the replica line
from . import sim

PERIOD_PS = 400.0
TOLERANCE_PS = 0.25
# The lock must lie 100 mV inside the OTA's output limits at the corner's temperature
WINDOW_V = {"tt": (0.36, 0.85), "ss_hot": (0.33, 0.75), "ff_cold": (0.32, 0.96)}
RUNS = 6


def line_delay(corner, vtune, tag, band=3):
    """P1 to P5 delay of the open replica line at one control voltage and band, in ps; infinite when
    the line falls behind the reference and loses its pulses, which only a too-long line does."""
    params = {"vtune": f"{vtune:.6f}", "band1v": f"{corner.vdd * (band >> 1):.3f}",
              "band0v": f"{corner.vdd * (band & 1):.3f}"}
    body = sim.deck_body("benches/replica_line.sp", params)
    log = sim.run(corner, f"replica_{tag}", body)
    try:
        (line,) = sim.values(log, "line_ps")
    except SystemExit:
        print(f"  the replica line at vctrl = {vtune:.4f} V in band {band} lost its pulses", flush=True)
        return float("inf")
    if not line > 0:
        raise SystemExit(f"the replica line at vctrl = {vtune:.4f} V gave {line:.1f} ps, so its pulses are not paired")
    return line


def next_point(low, high, slow, fast, halve):
    """The next control voltage: the bracket's midpoint, or false position inside it."""
    if halve or slow == float("inf"):
        return 0.5 * (low + high)
    return low + (high - low) * (slow - PERIOD_PS) / (slow - fast)


def window(corner):
    if corner.name not in WINDOW_V:
        raise SystemExit(f"no lock window for corner {corner.name}")
    return WINDOW_V[corner.name]


def locked_point(corner, measure=None):
    """Band, most significant bit first at the window's middle, then vctrl by false position inside
    the window, in at most RUNS runs. measure(corner, vtune, tag, band) gives the delay of four
    elements in ps, the replica line's by default.

    Returns the band, the locked vctrl and the delay at the middle of the window in that band."""
    measure = measure or line_delay
    low, high = window(corner)
    middle = 0.5 * (low + high)
    runs = 0

    # Search the band at the middle of the window, as the logic does at enable
    band, at_middle = 0, {}
    for bit in (1, 0):
        trial = band | (1 << bit)
        at_middle[trial] = measure(corner, middle, f"band{trial}", trial)
        runs += 1
        print(f"  band {trial} at {middle:.3f} V: {at_middle[trial]:.2f} ps", flush=True)
        if at_middle[trial] < PERIOD_PS:
            band = trial
    if band not in at_middle:
        at_middle[band] = measure(corner, middle, f"band{band}", band)
        runs += 1
    print(f"  band {band} chosen", flush=True)

    # Bracket the lock with the middle and the window's end on its side
    delay = at_middle[band]
    if delay > PERIOD_PS:
        end = high
    else:
        end = low
    at_end = measure(corner, end, f"end{band}", band)
    runs += 1
    print(f"  band {band} at {end:.3f} V: {at_end:.2f} ps", flush=True)
    if (delay - PERIOD_PS) * (at_end - PERIOD_PS) > 0:
        raise SystemExit(f"band {band} spans {min(delay, at_end):.1f} to {max(delay, at_end):.1f} ps between "
                         f"{middle:.3f} and {end:.3f} V and has no 400 ps lock inside the window")
    if end == high:
        lower, upper, slow, fast = middle, high, delay, at_end
    else:
        lower, upper, slow, fast = low, middle, at_end, delay

    # False position inside the bracket until the run count is spent
    vtune = next_point(lower, upper, slow, fast, False)
    while runs < RUNS:
        delay = measure(corner, vtune, f"step{runs}", band)
        runs += 1
        print(f"  vtune {vtune:.4f} V: {delay:.2f} ps", flush=True)
        if abs(delay - PERIOD_PS) < TOLERANCE_PS:
            break
        if delay > PERIOD_PS:
            lower, slow = vtune, delay
        else:
            upper, fast = vtune, delay
        vtune = next_point(lower, upper, slow, fast, False)
    return band, vtune, at_middle[band]


def band_levels(corner, band):
    """The band pins' deck parameters for one band."""
    return {"band1v": f"{corner.vdd * (band >> 1):.3f}", "band0v": f"{corner.vdd * (band & 1):.3f}"}


def locked_vtune(corner, measure=None):
    """The locked vctrl, its band and the delay at the window's middle in that band."""
    band, vtune, middle = locked_point(corner, measure)
    return vtune, band, middle
