#!/usr/bin/env python3
"""Residue sweep of the Vernier core from bench one-shots.

The fine count is read from the arbiters: n is the index of the first pass that a stage grants to
the fast side, less one, so n = 4 L + i - 1. It should stay within 1 of r / 12.5 ps, less one fixed
offset that N_offset takes, with no jump of a lap."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tdcbench import lock, sim  # noqa: E402

LSB_PS = 12.5
STAGES = 4


def rises(time, wave, level):
    """Rising crossings of a level, interpolated."""
    index = np.where((wave[:-1] < level) & (wave[1:] >= level))[0]
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def first_grant(time, leads, fast, slow, level):
    """Pass index of the first fast grant and the slow lead of every pass, in ps.

    Passes are the fast taps' rises in time order. A grant belongs to the last pass of its stage
    before it. The slow lead of a pass pairs the k-th fast and the k-th slow rise of one stage."""
    fast_rises = [rises(time, wave, level) for wave in fast]
    slow_rises = [rises(time, wave, level) for wave in slow]
    passes = sorted((moment, stage) for stage in range(STAGES) for moment in fast_rises[stage])
    slow_lead = []
    for moment, stage in passes:
        order = list(fast_rises[stage]).index(moment)
        paired = slow_rises[stage][order] if order < len(slow_rises[stage]) else float("nan")
        slow_lead.append((moment - paired) * 1e12)
    grants = [(moment, stage) for stage in range(STAGES) for moment in rises(time, leads[stage], level)]
    if not grants:
        return None, None, slow_lead
    moment, stage = min(grants)
    before = [entry for entry in passes if entry[1] == stage and entry[0] < moment]
    if not before:
        return None, stage + 1, slow_lead
    return passes.index(before[-1]) + 1, stage + 1, slow_lead


def convert(corner, vtune, residue_ps):
    tag = f"{residue_ps:.2f}".replace(".", "p")
    body = sim.deck_body("benches/residue_sweep.sp", {"resid": f"{residue_ps:.3f}p", "vtune": f"{vtune:.6f}"})
    body = body.replace("residue.txt", f"residue_{tag}.txt")
    sim.run(corner, f"residue_r{tag}", body, minutes=20)
    time, waves = sim.read_wrdata(corner.folder / f"residue_{tag}.txt", 12)
    grant_pass, stage, slow_lead = first_grant(time, waves[0:4], waves[4:8], waves[8:12], corner.vdd / 2)
    return residue_ps, grant_pass, stage, slow_lead


def control_voltage(corner):
    """The locked vctrl, or where no lock exists inside the OTA's range, the limit nearest a 400 ps lap."""
    try:
        vtune, _, _ = lock.locked_vtune(corner)
        print(f"vctrl_lock_v = {vtune:.5f}")
        return vtune
    except SystemExit as missed:
        print(f"residue_sweep: no lock at {corner.name} ({missed}), so vctrl is fixed", flush=True)
    low, high = lock.OTA_LOW_V, corner.vdd - lock.OTA_HEADROOM_V
    slow = lock.line_delay(corner, low, "fixed_low")
    fast = lock.line_delay(corner, high, "fixed_high")
    vtune = high if fast > lock.PERIOD_PS else low
    print(f"  four elements take {fast:.1f} ps at {high:.2f} V and {slow:.1f} ps at {low:.2f} V")
    print(f"vctrl_fixed_v = {vtune:.3f}")
    return vtune


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--first", type=float, default=60)
    parser.add_argument("--last", type=float, default=240)
    parser.add_argument("--step", type=float, default=5)
    parser.add_argument("--margin", type=float, default=1.0, help="distance from each stage boundary, ps")
    parser.add_argument("--boundaries", type=int, default=99, help="at most this many stage boundaries")
    arguments = parser.parse_args()
    corner = sim.Corner()
    vtune = control_voltage(corner)

    # Coarse sweep, two ngspice runs at a time, each on one thread
    residues = list(np.arange(arguments.first, arguments.last + 0.01, arguments.step))
    print(f"residue_sweep: {len(residues)} residues at {corner.name}", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda residue: convert(corner, vtune, residue), residues))

    # Stage boundaries from the pass leads of one run, then a run either side of each
    reference, _, _, leads = results[len(results) // 2]
    boundaries = sorted(reference - lead for lead in leads if np.isfinite(lead)
                        and arguments.first <= reference - lead <= arguments.last)
    boundaries = boundaries[:arguments.boundaries]
    near = [boundary + side for boundary in boundaries for side in (-arguments.margin, arguments.margin)]
    print(f"residue_sweep: {len(boundaries)} stage boundaries, {len(near)} residues next to them", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results += list(pool.map(lambda residue: convert(corner, vtune, residue), near))
    results.sort()

    # n against r / 12.5 ps, less the whole-LSB offset
    counted = [(residue, grant_pass - 1, stage) for residue, grant_pass, stage, _ in results if grant_pass]
    missing = [residue for residue, grant_pass, _, _ in results if not grant_pass]
    errors = [n - residue / LSB_PS for residue, n, _ in counted]
    offset = round(sum(errors) / len(errors)) if errors else 0
    misses = 0
    for (residue, n, stage), error in zip(counted, errors):
        miss = abs(error - offset) > 1
        misses += miss
        print(f"  r {residue:.2f} ps: stage {stage}, n {n}, error {error - offset:+.2f} LSB{', miss' if miss else ''}",
              flush=True)
    for residue in missing:
        print(f"  r {residue:.2f} ps: no fast grant", flush=True)
    # A jump is a step of n between neighbouring residues beyond what r / 12.5 ps moves
    worst_jump = max((abs((later[1] - earlier[1]) - (later[0] - earlier[0]) / LSB_PS)
                      for earlier, later in zip(counted, counted[1:])), default=0)
    print(f"offset_lsb = {offset}")
    print(f"worst_error_lsb = {max((abs(error - offset) for error in errors), default=0):.2f}")
    print(f"worst_jump_lsb = {worst_jump:.2f}")
    print(f"misses = {misses + len(missing)}")
    print(f"sweep_points = {len(results)}")


if __name__ == "__main__":
    main()
