#!/usr/bin/env python3
# Coarse ring lap against the replica line between the detector's inputs
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import edges, sim  # noqa: E402

# The lock point at tt and the two ends of the OTA's usual range
POINTS = (0.45, 0.58, 0.75)


def main():
    corner = sim.Corner()
    level = corner.vdd / 2
    worst = 0.0
    for index, vtune in enumerate(POINTS):
        name = f"ring_line_{index}"
        body = sim.deck_body("benches/ring_line.sp", {"vtune": f"{vtune:.4f}"}).replace("ring_line.txt", f"{name}.txt")
        sim.run(corner, name, body)
        time, (pref, pfb, ph1) = sim.read_wrdata(corner.folder / f"{name}.txt", 3)
        p1, p5, laps = (edges.crossings(time, wave, level) for wave in (pref, pfb, ph1))

        # Steady state only: skip the first two line pulses and the ring's injected first lap
        count = min(len(p1), len(p5))
        if count < 5 or len(laps) < 4:
            print(f"  vctrl {vtune:.3f} V: the line or the ring lost its pulses", flush=True)
            print(f"lost_pulses_{index} = 1")
            continue
        line = float(np.mean(p5[2:count] - p1[2:count]))
        lap = float(np.mean(np.diff(laps)[1:]))
        worst = max(worst, abs(lap / line - 1))
        print(f"line_{index}_ps = {line * 1e12:.2f}")
        print(f"ring_lap_{index}_ps = {lap * 1e12:.2f}")
        print(f"ring_over_line_{index} = {lap / line:.5f}")
    print(f"ring_line_worst_pct = {worst * 100:.3f}")


if __name__ == "__main__":
    main()
