#!/usr/bin/env python3
# OTA loop stability and output range
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import lock, sim  # noqa: E402


def main():
    corner = sim.Corner()

    # Locked vctrl on the replica line, or mid-range where the line cannot reach 400 ps
    try:
        vlock, _, _ = lock.locked_vtune(corner)
        print(f"vctrl_lock_v = {vlock:.5f}", flush=True)
    except SystemExit as failure:
        vlock = corner.vdd / 2
        print(f"no lock search: {failure}; the loop is taken at vdd/2", flush=True)
    print(f"vctrl_at_v = {vlock:.5f}", flush=True)
    body = sim.deck_body("benches/ota_loop.sp", {"vlock": f"{vlock:.6f}"})
    log = sim.run(corner, "loop", body)
    margin, low, high, gain = sim.values(log, "phase_margin_deg", "out_min_v", "out_max_v", "ota_gain_db")

    # Range against the 0.3 V that the lock point needs from each rail
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"out_min_v = {low:.4f}")
    print(f"out_max_v = {high:.4f}")
    print(f"range_slack_mv = {min(0.3 - low, high - (corner.vdd - 0.3)) * 1e3:.1f}")
    print(f"ota_gain_db = {gain:.2f}")


if __name__ == "__main__":
    main()
