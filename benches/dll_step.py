#!/usr/bin/env python3
# DLL response to a reference period step at lock
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import dll, lock, sim  # noqa: E402

PERIOD = 400e-12
STEP = 20e-12
HELD = 4e-9
BEFORE = 2e-9
AFTER = 40e-9
EDGE = 30e-12
WIDTH = 170e-12
SETTLED = 1e-12


def reference_wave(vdd, first, step_at, end):
    """PWL points of the reference: pulses every PERIOD from first, every PERIOD + STEP from step_at on."""
    points = [(0.0, 0.0)]
    rise = first
    while rise < end:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + WIDTH, vdd), (rise + 2 * EDGE + WIDTH, 0.0)]
        rise += PERIOD + (STEP if rise >= step_at else 0.0)
    return " ".join(f"{time:.5e} {volts:g}" for time, volts in points)


def deck(corner, vlock, initial, run, wave, held):
    body = sim.deck_body("benches/dll_step.sp", {"vlock": f"{vlock:.6f}", "rhold": "1m" if held else "1e12"})
    return body.replace("@ref_wave@", wave).replace("@loop_ic@", initial).replace("@run@", run)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--after", type=float, default=AFTER * 1e9, help="run after the step, ns")
    run_after = parser.parse_args().after * 1e-9
    corner = sim.Corner()

    # Locked control voltage on the replica line
    vlock, _, _ = lock.locked_vtune(corner)
    print(f"vctrl_lock_v = {vlock:.5f}", flush=True)

    # Bias, pump and integrator settled at the lock
    point = Path(sim.ROOT, "benches/loop_point.sp").read_text()
    names = re.findall(r"(?m)^\.meas tran (\w+) ", point)
    log = sim.run(corner, "loop_point", sim.deck_body("benches/loop_point.sp", {"vlock": f"{vlock:.6f}"}))
    volts = dict(zip(names, sim.values(log, *names)))
    settled = [f"v(xcf.1)={vlock:.6f}"] + [f"v({name.replace('__', '.')})={value:.5f}"
                                          for name, value in volts.items() if not name.startswith("xstart")]

    # Held at the lock for ten periods, so that the line carries its pulse
    first = 0.1e-9
    wave = reference_wave(corner.vdd, first, 1.0, HELD)
    run = "\n".join([f".tran 0.5p {HELD:.4e} {HELD - 1e-12:.4e} 0.5p",
                     ".control", "set filetype=ascii", "run", "write state.raw", ".endc"])
    sim.run(corner, "held", deck(corner, vlock, " ".join(settled), run, wave, True))
    state = sim.read_raw_last(corner.folder / "state.raw")
    initial = "\n+ ".join(f"v({name})={value:.5f}" for name, value in state.items()
                          if "#" not in name and name not in ("time", "vdd", "vss", "en", "vhold", "vgh", "ref_source"))

    # Free from there, the period stepped by STEP after BEFORE
    # The held run ends at the phase where this one starts, a whole number of periods before
    step_at = first + round((BEFORE - first) / PERIOD) * PERIOD
    wave = reference_wave(corner.vdd, first, step_at, BEFORE + run_after)
    run = "\n".join([f".tran 0.5p {BEFORE + run_after:.4e} 0 0.5p", ".save v(pref) v(pfb) v(vctrl)",
                     ".control", "run", "wrdata dll_step.txt v(pref) v(pfb) v(vctrl)", ".endc"])
    sim.run(corner, "step", deck(corner, vlock, initial, run, wave, False), minutes=90)
    time, (ref, fb, vctrl) = sim.read_wrdata(corner.folder / "dll_step.txt", 3)

    # Each feedback edge against the next reference edge, as the detector pairs them
    launch, delay = dll.line_delays(time, ref, fb, corner.vdd / 2)
    launch, error = dll.detector_errors(launch, delay)
    before = error[launch < step_at - PERIOD]
    if before.size < 3:
        raise SystemExit(f"the run gave {before.size} pulses before the step")
    # The loop's own static error before the step, and its drift there
    baseline = float(np.mean(before))
    print(f"error_before_ps = {baseline * 1e12:.3f}")
    print(f"drift_before_ps = {float(before[-1] - before[0]) * 1e12:.3f}")

    # From the baseline less STEP back towards it
    overshoot, settled, final = dll.step_response(launch, error, step_at, STEP, SETTLED, baseline)
    print(f"overshoot_pct = {overshoot:.2f}")
    if settled is None:
        print(f"the loop was not back within {SETTLED * 1e12:.0f} ps of its error before the step when the run ended")
    else:
        print(f"settle_ns = {settled * 1e9:.2f}")
    print(f"final_error_ps = {final * 1e12:.3f}")
    last = time >= time[-1] - 4e-9
    print(f"vctrl_ripple_mv = {float(np.ptp(vctrl[last])) * 1e3:.3f}")


if __name__ == "__main__":
    main()
