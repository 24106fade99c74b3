#!/usr/bin/env python3
# Element delay of the replica line in every band at both reach points
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import edges, sim  # noqa: E402

# 100 mV inside the OTA's output limits at the corner's temperature
REACH = {"tt": (0.36, 0.85), "ss_hot": (0.33, 0.75), "ff_cold": (0.32, 0.96)}
PULSES = 10


def line_pulses(corner, vtune, band):
    """P1 and P5 tap rise times of one ten-period run."""
    params = {"vtune": f"{vtune:.4f}", "band1v": f"{corner.vdd * (band >> 1):.3f}",
              "band0v": f"{corner.vdd * (band & 1):.3f}"}
    name = f"laps_b{band}_{vtune:.2f}".replace(".", "p")
    body = sim.deck_body("benches/replica_laps.sp", params).replace("laps.txt", f"{name}.txt")
    sim.run(corner, name, body)
    time, (pref, pfb) = sim.read_wrdata(corner.folder / f"{name}.txt", 2)
    level = corner.vdd / 2
    return edges.crossings(time, pref, level), edges.crossings(time, pfb, level)


def main():
    corner = sim.Corner()
    if corner.name not in REACH:
        raise SystemExit(f"no reach points for corner {corner.name}")
    low, high = REACH[corner.name]
    print(f"reach_low_v = {low}")
    print(f"reach_high_v = {high}")

    # Every band at both reach points
    for band in range(4):
        for label, vtune in (("low", low), ("high", high)):
            p1, p5 = line_pulses(corner, vtune, band)
            lost = abs(len(p1) - PULSES) + abs(len(p5) - PULSES)
            print(f"lost_pulses_b{band}_{label} = {lost}")
            if len(p1) < PULSES or len(p5) < PULSES:
                continue
            delays = [(p5[index] - p1[index]) / 4 * 1e12 for index in range(PULSES)]
            print(f"element_ps_b{band}_{label} = {delays[-1]:.2f}")
            print(f"first_over_tenth_b{band}_{label} = {delays[0] / delays[-1]:.4f}")


if __name__ == "__main__":
    main()
