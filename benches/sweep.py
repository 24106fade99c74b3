#!/usr/bin/env python3
# One deck swept over a parameter, each point held to a condition
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import sim  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="project-relative deck with a '.param NAME=' line")
    parser.add_argument("param")
    parser.add_argument("--points", required=True, help="start:stop:step in the parameter's unit, with stop included")
    parser.add_argument("--unit", default="p", help="SPICE scale suffix of the points")
    parser.add_argument("--figures", required=True, help="comma-separated figures that each run prints")
    parser.add_argument("--require", required=True, help="Python condition on the figures of one point")
    args = parser.parse_args()
    corner = sim.Corner()
    names = args.figures.split(",")
    first, last, step = (float(part) for part in args.points.split(":"))
    points = np.arange(first, last + step / 2, step)

    # Run every point, then judge it
    failures = 0
    print(f"{args.param:>10} " + " ".join(f"{name:>14}" for name in names) + "  ok")
    for index, point in enumerate(points):
        body = sim.deck_body(args.deck, {args.param: f"{point:g}{args.unit}"})
        found = dict(zip(names, sim.values(sim.run(corner, f"point{index}", body), *names)))
        held = bool(eval(args.require, {"abs": abs, "round": round}, dict(found, point=point)))
        failures += not held
        print(f"{point:>10g} " + " ".join(f"{found[name]:>14.5g}" for name in names) + ("  yes" if held else "  NO"),
              flush=True)
    print(f"points = {len(points)}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
