#!/usr/bin/env python3
# One conversion at typical, followed as it runs, with its plot
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = "conv_4p05"
RUNS = ROOT / "build" / "signoff" / f"tdc.sim.{BENCH}" / "spec" / BENCH
PNG = ROOT / "doc" / "conversion_4p05.png"


def main():
    started = time.time()
    print(f"signoff sim {BENCH} at tt: the lock search, the DLL's start and the conversion take about 30 minutes",
          flush=True)
    sim = subprocess.Popen(["signoff", "sim", "signoff/tdc.toml", BENCH, "--corner", "tt"], cwd=ROOT,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    # Echo the bench's own progress lines while signoff runs it
    shown = 0
    while sim.poll() is None:
        time.sleep(20)
        logs = sorted(RUNS.glob("*/command.log"))
        if logs:
            lines = logs[0].read_text(errors="replace").splitlines()
            for line in lines[shown:]:
                print(f"  [{(time.time() - started) / 60:5.1f} min] {line}", flush=True)
            shown = len(lines)
    report = sim.stdout.read()
    print(report)
    print(f"signoff sim exit {sim.returncode} after {(time.time() - started) / 60:.1f} minutes", flush=True)

    # The code against the interval, whatever rows still lack a figure
    logs = sorted(RUNS.glob("*/command.log"))
    if not logs:
        raise SystemExit("the bench left no command log")
    text = logs[0].read_text(errors="replace")
    found = {name: re.search(rf"^{name} = (\S+)", text, re.M) for name in ("interval_ns", "code", "error_lsb")}
    if not all(found.values()):
        raise SystemExit("the conversion printed no code")
    interval = float(found["interval_ns"][1])
    print(f"interval {interval:.4f} ns = {interval / 0.0125:.2f} LSB, code {found['code'][1]}, "
          f"error {found['error_lsb'][1]} LSB")

    # Plot
    plot = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_conversion.py"), str(logs[0].parent), str(PNG)])
    if plot.returncode:
        raise SystemExit("the plot failed")


if __name__ == "__main__":
    main()
