#!/usr/bin/env python3
# Fine LSB at the locked control voltage
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import lock, sim  # noqa: E402


def main():
    corner = sim.Corner()
    vlock, band, _ = lock.locked_vtune(corner)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vlock:.5f}")

    # Both Vernier rings and the replica at the locked vctrl and band
    body = sim.deck_body("benches/vernier_rings.sp", {"vtune": f"{vlock:.6f}", **lock.band_levels(corner, band)})
    replica, fast, slow = sim.values(sim.run(corner, "rings", body), "t_replica_ps", "t_fast_ps", "t_slow_ps")
    print(f"lsb_ps = {slow - fast:.4f}")
    print(f"fast_over_replica = {fast / replica:.5f}")
    print(f"slow_over_fast = {slow / fast:.5f}")


if __name__ == "__main__":
    main()
