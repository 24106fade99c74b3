# Output codes and conversion errors
import re

LSB = 12.5e-12
UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}


def read_vcd(text):
    """Every one-bit signal of a VCD text as a list of (time in s, value) changes, by name."""
    names, changes, body, now = {}, {}, False, 0.0
    match = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end", text)
    if not match:
        raise ValueError("the VCD text has no timescale")
    scale = int(match[1]) * UNITS[match[2]]
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "$timescale" or (not body and words[0] in ("$date", "$version", "$end")):
            continue
        if words[0] == "$var":
            if len(words) != 6 or words[2] != "1" or words[5] != "$end":
                raise ValueError(f"unread VCD declaration: {line.strip()}")
            names[words[3]] = words[4]
            changes[words[4]] = []
        elif words[0] == "$enddefinitions":
            body = True
        elif body and words[0].startswith("#") and words[0][1:].isdigit():
            now = int(words[0][1:]) * scale
        elif body and len(words) == 1 and words[0][0] in "01xz" and words[0][1:] in names:
            changes[names[words[0][1:]]].append((now, words[0][0]))
        elif not (body and words[0] in ("$dumpvars", "$end")):
            raise ValueError(f"unread VCD line: {line.strip()}")
    if not body:
        raise ValueError("the VCD text has no definitions section")
    return changes


def final(changes, name):
    """The last value of a signal."""
    if not changes.get(name):
        raise ValueError(f"signal {name} is missing or never set")
    return changes[name][-1][1]


def rise_time(changes, name):
    """When a signal last went to 1; an error if it ends anywhere else."""
    if final(changes, name) != "1":
        raise ValueError(f"signal {name} ends at {final(changes, name)}, not 1")
    return [time for time, value in changes[name] if value == "1"][-1]


def word(changes, stem, width):
    """An unsigned word from the final bits STEM_0 .. STEM_(width-1); an unknown bit is an error."""
    total = 0
    for bit in range(width):
        value = final(changes, f"{stem}_{bit}")
        if value not in "01":
            raise ValueError(f"bit {stem}_{bit} is {value}")
        total |= int(value) << bit
    return total


def error_lsb(code, interval):
    """Distance of a code from the interval, in LSB."""
    if interval <= 0:
        raise ValueError(f"the interval must be positive, not {interval}")
    return abs(code - interval / LSB)


def is_coarse_error(code, interval):
    """A conversion off by 8 LSB or more beyond the 0.6 % gain allowance."""
    return error_lsb(code, interval) >= 0.006 * interval / LSB + 8
