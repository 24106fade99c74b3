# ngspice runs inside a signoff command bench
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
# A failed measure is not an error here: the value it leaves out is missed by values()
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!: measure)|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such command|Too (few|many) parameters", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.M)

# Kit flop delay from its Liberty (clock to output, 0.1 ns slew, 23 fF)
FLOP_DELAY = {"tt": 0.29e-9, "ss": 0.43e-9, "ff": 0.19e-9}


class Corner:
    """The corner and files that signoff hands to a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"run this bench through signoff: {', '.join(missing)} not set")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.process = os.environ["SIGNOFF_PROCESS"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        if self.process not in FLOP_DELAY:
            raise SystemExit(f"no flop delay known for process {self.process}")
        self.flop_delay = FLOP_DELAY[self.process]


def deck_body(path, params=None):
    """A project deck without title and .end, with project-relative includes made absolute and params set."""
    lines = Path(ROOT, path).read_text().splitlines()[1:]
    text = "\n".join(line for line in lines if line.strip().lower() != ".end")
    text = re.sub(r"(?im)^(\.include\s+['\"]?)(?=netlist/|benches/)", lambda match: match[1] + f"{ROOT}/", text)
    # The corner's header sets vdd, so a deck's own default must go
    text = re.sub(r"(?im)^\.param\s+vdd\s*=.*$", "", text)
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(?im)^\.param\s+{name}\s*=.*$", f".param {name}={value}", text)
        if count != 1:
            raise ValueError(f"{path} has {count} lines '.param {name}=', not one")
    return text


def run(corner, name, body, minutes=30):
    """Run one deck in the bench's folder; returns the log. Any ngspice error stops the bench."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n")
    started = time.time()
    print(f"running {name} ...", flush=True)
    # One thread a run, the kit's compiled models included
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True,
                          timeout=minutes * 60, env=environment)
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise SystemExit(f"ngspice failed in {name}: {found[0] if found else 'exit ' + str(done.returncode)}")
    print(f"  {name} took {time.time() - started:.0f} s", flush=True)
    return log


def values(log, *names):
    """Printed values by name; a missing one is an error."""
    found = {match[1].lower(): float(match[2]) for match in VALUE.finditer(log)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SystemExit(f"the run printed no value for {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def read_wrdata(path, count):
    """Columns of a wrdata file holding count signals: the time and each signal."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count:
        raise ValueError(f"{path} has {table.shape[1]} columns, not {2 * count}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def read_raw_last(path):
    """Every vector at the last time point of an ASCII rawfile, by name (v(x) as x)."""
    text = Path(path).read_text()
    if "Values:\n" not in text:
        raise ValueError(f"{path} holds no values")
    head, body = text.split("Values:\n", 1)
    lines = head.splitlines()
    counts = [line for line in lines if line.startswith("No. Variables:")]
    if len(counts) != 1 or "Variables:" not in lines:
        raise ValueError(f"{path} has no variable list")
    count = int(counts[0].split(":")[1])
    start = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[start:start + count]]
    if len(names) != count:
        raise ValueError(f"{path} lists {len(names)} variables, not {count}")
    tokens = body.split()
    # Each point is its index and one value a variable
    if not tokens or len(tokens) % (count + 1):
        raise ValueError(f"{path} ends inside a point")
    last = tokens[-count:]
    return {(name[2:-1] if name.startswith("v(") else name): float(value) for name, value in zip(names, last)}
