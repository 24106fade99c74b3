#!/usr/bin/env python3
# Fine-stage DNL of one mismatch sample
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import lock, sim, vernier  # noqa: E402

PASSES = 20


def main():
    corner = sim.Corner()
    vlock, _, _ = lock.locked_vtune(corner)
    print(f"vctrl_lock_v = {vlock:.5f}")

    # Five laps of both rings at the locked vctrl
    sim.run(corner, "rings", sim.deck_body("benches/vernier_dnl.sp", {"vtune": f"{vlock:.6f}"}))
    time, taps = sim.read_wrdata(corner.folder / "taps.txt", 8)
    slow = vernier.pass_times(time, taps[:4], corner.vdd / 2, PASSES)
    fast = vernier.pass_times(time, taps[4:], corner.vdd / 2, PASSES)

    # Code widths of n = 5 to 19
    widths = vernier.code_widths(slow, fast)[4:19]
    print(f"lsb_mean_ps = {widths.mean() * 1e12:.4f}")
    print(f"dnl_lsb = {vernier.dnl(widths):.4f}")


if __name__ == "__main__":
    main()
