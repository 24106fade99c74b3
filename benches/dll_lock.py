#!/usr/bin/env python3
# DLL lock from the shortest delay
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import dll, lock, sim  # noqa: E402

EN_AT = 1e-9
RUN = 100e-9
WINDOW = 20e-9
PERIOD = 400e-12

# Open-loop OTA sweep for its output limits, loaded as in the loop
RANGE_DECK = """
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Xbias en vbn vbp vbcn vbcp vref vdd vss bias_gen
Xota vref tin vctrl vbn vbp vbcn vbcp en vdd vss ota_fc
Cl vctrl vss 1p
Vtest tin vss DC 0.6
.control
op
let lo = v(vref) - 0.03
let hi = v(vref) + 0.03
dc Vtest $&lo $&hi 50u
let gain = abs(deriv(v(vctrl)))
meas dc gain_max max gain
let gain_6db = gain_max/2
meas dc out_max_v find v(vctrl) when gain=gain_6db rise=1
meas dc out_min_v find v(vctrl) when gain=gain_6db fall=last
print out_min_v out_max_v
.endc
"""


def main():
    corner = sim.Corner()

    # OTA output limits at this corner
    low, high = sim.values(sim.run(corner, "ota_range", RANGE_DECK), "out_min_v", "out_max_v")
    print(f"ota_min_v = {low:.4f}")
    print(f"ota_max_v = {high:.4f}")

    # Replica line reach at both limits
    shortest = lock.line_delay(corner, high, "shortest")
    longest = lock.line_delay(corner, low, "longest")
    for name, delay in (("line_min_ps", shortest), ("line_max_ps", longest)):
        if delay == float("inf"):
            print(f"{name} is not measured: the line loses its pulses there")
        else:
            print(f"{name} = {delay:.3f}")
    if not shortest < PERIOD * 1e12 < longest:
        raise SystemExit("the replica line cannot reach 400 ps inside the OTA's range, so the loop cannot lock")

    # Closed loop from en with vctrl preset at vdd, stopped once the lock has held
    body = sim.deck_body("benches/dll_closed.sp", {"ten": f"{EN_AT:.4g}", "tstop": f"{EN_AT + RUN:.4g}"})
    sim.run(corner, "closed", body, minutes=60)
    time, (ref, fb, vctrl) = sim.read_wrdata(corner.folder / "dll_taps.txt", 3)
    print(f"closed_run_ns = {time[-1] * 1e9:.1f}")

    # One P0 pulse per reference period
    print(f"p0_pulses_per_period = {dll.pulses_per_period(time, ref, corner.vdd / 2, PERIOD)}")

    # Period, vctrl and lock time
    launch, delay = dll.line_delays(time, ref, fb, corner.vdd / 2)
    locked = dll.lock_time(launch, delay, PERIOD, 2e-12, WINDOW)
    print(f"period_error_ps = {dll.period_error(launch, delay, PERIOD, WINDOW) * 1e12:.4f}")
    last = time >= time[-1] - WINDOW
    print(f"vctrl_lock_v = {float(np.mean(vctrl[last])):.5f}")
    print(f"vctrl_ripple_mv = {float(np.ptp(vctrl[last])) * 1e3:.3f}")
    if locked is None:
        raise SystemExit(f"the loop did not stay within 2 ps for the last {WINDOW * 1e9:.0f} ns of the run, so it has no lock time")
    print(f"lock_ns = {(locked - EN_AT) * 1e9:.2f}")


if __name__ == "__main__":
    main()
