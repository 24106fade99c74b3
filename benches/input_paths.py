#!/usr/bin/env python3
"""Input-path difference: the part of N_offset that the START and STOP paths set.

With R the ring edge 4 m + j = q after START, d the ring's mean element delay and r the residue that
the Vernier pair measures from the fine START to the fine STOP, the code is
    code LSB = q d - r - N_offset LSB,   r = (t_R + D_R) - (t_STOP + D_S),   t_R = t_START + q d + D_start
so that code LSB = T + D_S - D_start - D_R - N_offset LSB. The input paths leave the difference
D_S - D_start - D_R, which N_offset must take; the fine count's own zero adds to it in the whole circuit.
    D_start  START pin to R, less q d (START pin, input buffer, START latch, start pulse, first element)
    D_R      R to the fine STOP (delay cell, fine select)
    D_S      STOP pin to the fine START (input buffer, STOP gate, sampler clock, delay cell, fine select)
The ring runs at a held vctrl, vdd / 2 at every corner, because d is taken out by the run's own edges."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import codes, edges, sim  # noqa: E402

LSB = 12.5e-12
INTERVALS_NS = (0.3, 1.7)


def paths(corner, interval_ns):
    """D_start, D_R, D_S and d of one run, in seconds."""
    name = f"paths_{interval_ns:g}".replace(".", "p")
    body = sim.deck_body("benches/input_paths.sp", {"vtune": f"{corner.vdd / 2:.4g}", "interval": f"{interval_ns:g}n"})
    sim.run(corner, name, body, minutes=20)
    (corner.folder / "paths.txt").rename(corner.folder / f"{name}.txt")
    time, (start, stop, *rest) = sim.read_wrdata(corner.folder / f"{name}.txt", 9)
    phases, (sample, fstart, fstop) = rest[:4], rest[4:]
    half = corner.vdd / 2
    t_start = edges.first_after(edges.crossings(time, start, half, "rise"), 0)
    t_stop = edges.first_after(edges.crossings(time, stop, half, "rise"), t_start)
    phase_edges = [edges.crossings(time, phase, half, "rise") for phase in phases]
    t_sample, t_fstart, t_fstop = (edges.first_after(edges.crossings(time, wave, half, "rise"), t_stop)
                                   for wave in (sample, fstart, fstop))
    # R is the ring edge whose copy through the matched delay cell and select made the fine STOP
    q = codes.reference_edge(phase_edges, t_fstop - (t_fstart - t_sample))
    merged = sorted(float(edge) for found in phase_edges for edge in found)
    t_r = merged[q - 1]
    # d from the edges up to R, so the first element's extra delay stays in D_start
    d = (t_r - merged[0]) / (q - 1) if q > 1 else float("nan")
    if not np.isfinite(d):
        raise SystemExit(f"the {interval_ns} ns run measured from the first ring edge, so d is not known")
    d_start = t_r - t_start - q * d
    return d_start, t_fstop - t_r, t_fstart - t_stop, d, q


def main():
    corner = sim.Corner()
    differences = []
    for interval_ns in INTERVALS_NS:
        d_start, d_r, d_s, d, q = paths(corner, interval_ns)
        difference = d_s - d_start - d_r
        differences.append(difference)
        suffix = f"{interval_ns:g}".replace(".", "p")
        print(f"element_ps_{suffix} = {d * 1e12:.2f}")
        print(f"reference_edge_{suffix} = {q}")
        print(f"start_path_ps_{suffix} = {d_start * 1e12:.2f}")
        print(f"reference_to_fine_ps_{suffix} = {d_r * 1e12:.2f}")
        print(f"stop_to_fine_ps_{suffix} = {d_s * 1e12:.2f}")
        print(f"difference_ps_{suffix} = {difference * 1e12:.2f}")
    mean = float(np.mean(differences))
    print(f"difference_ps = {mean * 1e12:.2f}")
    print(f"difference_lsb = {mean / LSB:.2f}")
    print(f"difference_spread_ps = {float(np.ptp(differences)) * 1e12:.2f}")


if __name__ == "__main__":
    main()
