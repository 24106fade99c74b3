#!/usr/bin/env python3
# Plot of one conversion: ring phases, Vernier rings and the code
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import codes, sim  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder of a conversion bench")
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    # Read the run
    print(f"reading {args.run}", flush=True)
    time, (start, stop, _, vctrl) = sim.read_wrdata(args.run / "pins.txt", 4)
    _, phases = sim.read_wrdata(args.run / "phases.txt", 4)
    vtime, rings = sim.read_wrdata(args.run / "vernier.txt", 8)
    changes = codes.read_vcd((args.run / "codes.vcd").read_text())
    code = codes.word(changes, "code0", 13)

    # Three panels on one time axis
    figure, axes = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True)
    for index, phase in enumerate(phases):
        axes[0].plot(time * 1e9, phase + 1.5 * index, lw=0.8, label=f"PH{index + 1}")
    axes[0].plot(time * 1e9, start + 6.0, "k", lw=0.8, label="START")
    axes[0].plot(time * 1e9, stop + 6.0, "r", lw=0.8, label="STOP")
    axes[0].set_ylabel("coarse ring")
    axes[0].legend(loc="upper right", fontsize=6, ncol=6)
    for index, tap in enumerate(rings):
        ring = "slow" if index < 4 else "fast"
        axes[1].plot(vtime * 1e9, tap + 1.5 * (index % 4) + (0.1 if index >= 4 else 0), lw=0.8,
                     color="tab:blue" if index < 4 else "tab:orange", label=ring if index % 4 == 0 else None)
    axes[1].set_ylabel("Vernier rings")
    axes[1].legend(loc="upper right", fontsize=6)
    axes[2].plot(time * 1e9, vctrl, lw=0.8)
    axes[2].set_ylabel("vctrl (V)")
    axes[2].set_xlabel("time (ns)")
    figure.suptitle(f"conversion at {args.run.name}: code0 = {code}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"wrote {args.png}", flush=True)


if __name__ == "__main__":
    main()
