#!/usr/bin/env python3
# Fine LSB of the Vernier core alone, at the control voltage that sets its fast lap to 400 ps
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import lock, sim  # noqa: E402


def ring_run(corner, vtune, tag, band):
    """Fast and slow element delays of the core at one control voltage and band, in ps."""
    body = sim.deck_body("benches/vernier_core_rings.sp", {"vtune": f"{vtune:.6f}", **lock.band_levels(corner, band)})
    return sim.values(sim.run(corner, f"rings_{tag}", body), "t_fast_ps", "t_slow_ps")


def fast_lap(corner, vtune, tag, band):
    """Fast ring lap, four elements, in ps."""
    fast, _ = ring_run(corner, vtune, tag, band)
    return 4 * fast


def main():
    corner = sim.Corner()
    vlock, band, _ = lock.locked_vtune(corner, measure=fast_lap)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vlock:.5f}")

    # Both rings at the fast ring's 400 ps point
    fast, slow = ring_run(corner, vlock, "locked", band)
    print(f"fast_lap_ps = {4 * fast:.3f}")
    print(f"lsb_ps = {slow - fast:.4f}")
    print(f"slow_over_fast = {slow / fast:.5f}")


if __name__ == "__main__":
    main()
