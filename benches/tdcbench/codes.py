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


def value_at(changes, name, time):
    """The value of a signal at a time: its last change at or before it."""
    if not changes.get(name):
        raise ValueError(f"signal {name} is missing or never set")
    earlier = [value for when, value in changes[name] if when <= time]
    if not earlier:
        raise ValueError(f"signal {name} has no value at {time:.6g} s")
    return earlier[-1]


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


def fine_count(laps, pattern):
    """n = 4 L + P from the fast laps with a stage-4 lead and the latched stage 1 to 3 leads."""
    if not 0 <= laps <= 7 or any(bit not in (0, 1) for bit in pattern) or len(pattern) != 3:
        raise ValueError(f"laps {laps} and pattern {pattern} are not a fine count")
    return 4 * laps + sum(pattern)


def coarse_count(code, n, offset):
    """4 m + j of the reference edge named by a code, from code = 8 (4 m + j) - n - N_offset."""
    total = code + n + offset
    if total % 8:
        raise ValueError(f"code {code} with n = {n} and N_offset = {offset} names no ring edge")
    return total // 8


def reference_edge(phase_edges, when):
    """4 m + j of the phase rising edge nearest to a time, counting from PH1 of lap 0 as 1.

    phase_edges holds the rising-edge times of PH1 to PH4; they must take turns in ring order."""
    if len(phase_edges) != 4:
        raise ValueError(f"a ring has four phases, not {len(phase_edges)}")
    merged = sorted((float(time), phase) for phase, times in enumerate(phase_edges) for time in times)
    if not merged or merged[0][1] != 0:
        raise ValueError("the ring does not start at PH1")
    order = [phase for _, phase in merged]
    if any(later != (earlier + 1) % 4 for earlier, later in zip(order, order[1:])):
        raise ValueError("the phase edges do not take turns in ring order")
    times = [time for time, _ in merged]
    nearest = min(range(len(times)), key=lambda index: abs(times[index] - when))
    if not times[0] - 50e-12 <= when <= times[-1] + 50e-12:
        raise ValueError(f"{when:.6g} s lies outside the ring's edges")
    return nearest + 1

