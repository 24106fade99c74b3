#!/usr/bin/env python3
# Lock figures of the closed loop from its tap waveforms
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import dll, sim  # noqa: E402

EN_AT = 1e-9
WINDOW = 20e-9
PERIOD = 400e-12


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    time, (ref, fb, vctrl) = sim.read_wrdata(folder / "dll_taps.txt", 3)
    print(f"closed_run_ns = {time[-1] * 1e9:.1f}")

    # Each line delay against the period, from launch to launch
    launch, delay = dll.line_delays(time, ref, fb, vdd / 2)
    print(f"period_error_ps = {dll.period_error(launch, delay, PERIOD, WINDOW) * 1e12:.4f}")
    last = time >= time[-1] - WINDOW
    print(f"vctrl_final_v = {float(np.mean(vctrl[last])):.5f}")
    print(f"vctrl_ripple_mv = {float(np.ptp(vctrl[last])) * 1e3:.3f}")
    locked = dll.lock_time(launch, delay, PERIOD, 2e-12, WINDOW)
    if locked is None:
        print(f"the loop did not stay within 2 ps for the last {WINDOW * 1e9:.0f} ns of the run, so it has no lock time")
    else:
        print(f"lock_ns = {(locked - EN_AT) * 1e9:.2f}")


if __name__ == "__main__":
    main()
