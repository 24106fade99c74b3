#!/usr/bin/env python3
# DLL lock from the shortest delay
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import dll, lock, sim  # noqa: E402

EN_AT = 1e-9
RUN = 100e-9
WINDOW = 20e-9


def main():
    corner = sim.Corner()

    # Replica line reach at both ends of vctrl
    shortest = lock.line_delay(corner, corner.vdd, "shortest")
    longest = lock.line_delay(corner, 0.0, "longest")
    for name, delay, where in (("line_min_ps", shortest, "vdd"), ("line_max_ps", longest, "0")):
        if delay == float("inf"):
            print(f"{name} is not measured: the line loses its pulses at vctrl = {where}")
        else:
            print(f"{name} = {delay:.3f}")
    if not shortest < 400 < longest:
        raise SystemExit("the replica line cannot reach 400 ps at this corner, so the loop cannot lock")

    # Closed loop from en, vctrl preset at vdd
    body = sim.deck_body("benches/dll_closed.sp", {"ten": f"{EN_AT:.4g}", "tstop": f"{EN_AT + RUN:.4g}"})
    sim.run(corner, "closed", body, minutes=40)
    time, (ref, fb, vctrl) = sim.read_wrdata(corner.folder / "dll_taps.txt", 3)
    launch, delay = dll.line_delays(time, ref, fb, corner.vdd / 2)
    locked = dll.lock_time(launch, delay, 400e-12, 2e-12, WINDOW)
    print(f"period_error_ps = {dll.period_error(launch, delay, 400e-12, WINDOW) * 1e12:.4f}")
    print(f"vctrl_final_v = {vctrl[-1]:.5f}")
    if locked is None:
        raise SystemExit(f"the loop did not stay within 2 ps for the last {WINDOW * 1e9:.0f} ns of the run, so it has no lock time")
    print(f"lock_ns = {(locked - EN_AT) * 1e9:.2f}")


if __name__ == "__main__":
    main()
