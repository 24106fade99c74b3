#!/usr/bin/env python3
"""Fine counter residue sweep"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tdcbench.sim import Corner, deck_body, run, values  # noqa: E402

LSB_PS = 12.5


def convert(corner, residue_ps):
    body = deck_body("benches/counter.sp", {"resid": f"{residue_ps}p"})
    log = run(corner, f"counter_r{residue_ps}", body, minutes=10)
    laps, pattern, n = values(log, "laps", "pattern", "n")
    return residue_ps, int(laps), int(pattern), int(n)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--first", type=int, default=60)
    parser.add_argument("--last", type=int, default=240)
    parser.add_argument("--step", type=int, default=5)
    arguments = parser.parse_args()
    corner = Corner()
    residues = list(range(arguments.first, arguments.last + 1, arguments.step))
    print(f"lead_sweep: {len(residues)} residues at {corner.name}, two runs at a time", flush=True)

    # Two ngspice runs at once, each on one thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = sorted(pool.map(lambda residue: convert(corner, residue), residues))

    worst_error = 0.0
    worst_step = 0
    previous = None
    for residue, laps, pattern, n in results:
        error = n - residue / LSB_PS
        worst_error = max(worst_error, abs(error))
        if previous is not None:
            worst_step = max(worst_step, abs(n - previous))
        previous = n
        print(f"  r {residue} ps: laps {laps}, pattern {pattern}, n {n}, error {error:+.1f} LSB", flush=True)
        print(f"n_r{residue} = {n}")

    # Within one code of r / 12.5 ps, and no jump of a whole lap
    print(f"worst_error_lsb = {worst_error:.2f}")
    print(f"worst_step_lsb = {worst_step}")
    print(f"sweep_points = {len(results)}")


if __name__ == "__main__":
    main()
