#!/usr/bin/env python3
# OTA loop stability and output range at the locked control voltage
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import lock, sim  # noqa: E402


def main():
    corner = sim.Corner()
    vlock, _, _ = lock.locked_vtune(corner)
    print(f"vctrl_lock_v = {vlock:.5f}")

    # Loop gain around the locked operating point
    body = sim.deck_body("benches/ota_loop.sp", {"vlock": f"{vlock:.6f}"})
    margin, low, high = sim.values(sim.run(corner, "loop", body), "phase_margin_deg", "out_low_v", "out_high_v")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"range_margin_mv = {min(vlock - low, high - vlock) * 1e3:.2f}")


if __name__ == "__main__":
    main()
