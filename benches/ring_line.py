#!/usr/bin/env python3
# Coarse ring lap against the replica line's P1 to P5 delay
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import edges, sim  # noqa: E402

# Both reach points of the corner and their middle, in the band given for the corner
POINTS = {"tt": (0.36, 0.605, 0.85), "ss_hot": (0.33, 0.54, 0.75), "ff_cold": (0.32, 0.64, 0.96)}
BAND = {"tt": 3, "ss_hot": 0, "ff_cold": 3}


def main():
    corner = sim.Corner()
    band = BAND[corner.name]
    print(f"band = {band}")
    level = corner.vdd / 2
    for index, vtune in enumerate(POINTS[corner.name]):
        params = {"vtune": f"{vtune:.4f}", "band1v": f"{corner.vdd * (band >> 1):.3f}",
                  "band0v": f"{corner.vdd * (band & 1):.3f}"}
        name = f"ring_line_{index}"
        body = sim.deck_body("benches/ring_line.sp", params).replace("ring_line.txt", f"{name}.txt")
        sim.run(corner, name, body)
        time, (pref, pfb, ph1) = sim.read_wrdata(corner.folder / f"{name}.txt", 3)
        p1, p5, laps = (edges.crossings(time, wave, level) for wave in (pref, pfb, ph1))

        # Steady state only: skip the first two line pulses and the injected first lap
        count = min(len(p1), len(p5))
        if count < 5 or len(laps) < 4:
            print(f"lost_pulses_{index} = 1")
            continue
        line = np.mean(p5[2:count] - p1[2:count])
        lap = np.mean(np.diff(laps)[1:])
        print(f"vctrl_{index}_v = {vtune}")
        print(f"line_p1_p5_{index}_ps = {line * 1e12:.2f}")
        print(f"ring_lap_{index}_ps = {lap * 1e12:.2f}")
        print(f"ring_over_line_{index} = {lap / line:.5f}")


if __name__ == "__main__":
    main()
