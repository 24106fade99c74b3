#!/usr/bin/env python3
"""Fine-stage residue sweep with the real Vernier rings at the locked vctrl.

The one-shots are bench sources a residue r apart; everything after them is the fine stage's own. The
count n should stay within 1 of r / 12.5 ps, less one fixed offset that N_offset takes, with no jump of a lap."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tdcbench import lock, sim  # noqa: E402

LSB_PS = 12.5


def convert(corner, vlock, residue_ps):
    body = sim.deck_body("benches/residue_sweep.sp", {"resid": f"{residue_ps}p", "vtune": f"{vlock:.6f}"})
    log = sim.run(corner, f"residue_r{residue_ps}", body, minutes=15)
    laps, pattern, n, halted = sim.values(log, "laps", "pattern", "n", "halted")
    return residue_ps, int(laps), int(pattern), int(n), int(halted)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--first", type=int, default=60)
    parser.add_argument("--last", type=int, default=240)
    parser.add_argument("--step", type=int, default=5)
    arguments = parser.parse_args()
    corner = sim.Corner()
    vlock, _, _ = lock.locked_vtune(corner)
    print(f"vctrl_lock_v = {vlock:.5f}")
    residues = list(range(arguments.first, arguments.last + 1, arguments.step))
    print(f"residue_sweep: {len(residues)} residues at {corner.name}, two runs at a time", flush=True)

    # Two ngspice runs at once, each on one thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = sorted(pool.map(lambda residue: convert(corner, vlock, residue), residues))

    errors = [n - residue / LSB_PS for residue, _, _, n, _ in results]
    offset = round(sum(errors) / len(errors))
    worst_step = max(abs(later[3] - earlier[3]) for earlier, later in zip(results, results[1:]))
    misses = 0
    for (residue, laps, pattern, n, halted), error in zip(results, errors):
        miss = abs(error - offset) > 1 or not halted
        misses += miss
        print(f"  r {residue} ps: laps {laps}, pattern {pattern}, n {n}, error {error:+.1f} LSB"
              f"{'' if halted else ', not halted'}{', miss' if miss else ''}", flush=True)
        print(f"n_r{residue} = {n}")

    # Within one code of r / 12.5 ps less the whole-LSB offset, and no jump of a whole lap
    print(f"offset_lsb = {offset}")
    print(f"worst_error_lsb = {max(abs(error - offset) for error in errors):.2f}")
    print(f"worst_step_lsb = {worst_step}")
    print(f"misses = {misses}")
    print(f"sweep_points = {len(results)}")


if __name__ == "__main__":
    main()
