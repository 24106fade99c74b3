#!/usr/bin/env python3
# Lap capture bench
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import capture, edges, sim  # noqa: E402

# Flat top of a ring phase pulse: one element (100 ps when locked) plus the reset delay, less the edges
WIDTH_PS = {"tt": 125, "ss": 145, "ff": 105}
# Time scale of the corner's gates, for the searches' brackets and the runs' ends
SCALE = {"tt": 1.0, "ss": 1.6, "ff": 0.7}
TSTART = 0.2e-9
# Reference edge R (numbered from PH1's first edge as 1) and the counter that the code reads for it. In the
# first two R is the fourth count of that counter, so its b1 falls just before the capture; in the last two R
# is the next phase, and the counter's fifth count (b0 rises) follows the capture.
CASES = (("y_drop", "y", 14), ("x_drop", "x", 16), ("y_next", "y", 15), ("x_next", "x", 17))
COUNTED = {"y": 2, "x": 4}
SIGNALS = ("ph1", "ph2", "ph3", "ph4", "p2c", "p4c", "sample", "cap_clk", "xb0", "xb1", "yb0", "yb1",
           "cxb0", "cxb1", "cyb0", "cyb1")
SEARCH_STEPS = 6


def flip_offsets(corner):
    """Clock less data crossing down to which the capture flip-flop takes a falling b1 and a rising b0."""
    scale = SCALE[corner.process]
    width = f"{WIDTH_PS[corner.process]}p"

    def run(tstrobe, edge):
        body = sim.deck_body("benches/capture_ff.sp", {"tclock": "0.6n", "width": width,
                                                      "tstrobe": f"{tstrobe:.5g}",
                                                      "tend": f"{tstrobe + 0.8e-9 * scale:.5g}"})
        log = sim.run(corner, "capture_ff", body)
        if edge == "fall":
            clock, data, kept = sim.values(log, "capture", "b1_fall", "captured_b1")
            return kept < corner.vdd / 2, clock - data
        clock, data, kept = sim.values(log, "capture", "b0_rise", "captured_b0")
        return kept > corner.vdd / 2, clock - data

    # Locate Y's two counts once, with the strobe after both
    late = 1.6e-9 * scale
    log = sim.run(corner, "capture_ff", sim.deck_body("benches/capture_ff.sp", {
        "tclock": "0.6n", "width": width, "tstrobe": f"{late:.5g}", "tend": f"{late + 0.6e-9 * scale:.5g}"}))
    try:
        fall, rise, clock = sim.values(log, "b1_fall", "b0_rise", "capture")
    except SystemExit as missing:
        raise SystemExit(f"counter Y did not count both PH2 edges through its delay cell ({missing})") from None
    lag = clock - late
    # Strobe times that put the capture clock well after (new value) and well before (old value) each data edge
    flips = {}
    for edge, data in (("fall", fall), ("rise", rise)):
        flips[edge] = capture.flip_point(lambda time: run(time, edge), data - lag + 250e-12 * scale,
                                         data - lag - 120e-12 * scale, SEARCH_STEPS)
        side = "before" if flips[edge] >= 0 else "after"
        print(f"  the capture takes a {edge} of its data up to {abs(flips[edge]) * 1e12:.1f} ps {side} its clock",
              flush=True)
    return flips


def lap_run(corner, name, edge, stop):
    """One capture with the samplers deciding before R = edge; returns the time and the waves by name."""
    scale = SCALE[corner.process]
    # R's count is followed by the read counter's next count one lap later, its clock to q and the end
    tend = TSTART + (edge + 3) * 100e-12 + 1.0e-9 * scale
    body = sim.deck_body("benches/lap_capture.sp", {
        "tstart": f"{TSTART:.4g}", "tstop": f"{stop:.5g}", "tend": f"{tend:.5g}",
        "width": f"{WIDTH_PS[corner.process]}p", "vtune": f"{corner.vdd / 2:.4g}"})
    sim.run(corner, f"lap_{name}", body, minutes=40)
    time, waves = sim.read_wrdata(corner.folder / "lap_capture.txt", len(SIGNALS))
    return time, dict(zip(SIGNALS, waves))


def main():
    corner = sim.Corner()
    half = corner.vdd / 2
    scale = SCALE[corner.process]
    flips = flip_offsets(corner)
    print(f"flip_fall_ps = {flips['fall'] * 1e12:.2f}")
    print(f"flip_rise_ps = {flips['rise'] * 1e12:.2f}")

    # The samplers must decide midway between PH(R-2) and PH(R-1), so that k names R. The first STOP is placed
    # from estimates, every later one from the delays that the runs show.
    first_ph1 = TSTART + 170e-12 * scale
    sample_delay = 150e-12 * scale
    setups, holds, errors = [], [], 0
    for name, counter, edge in CASES:
        for _ in range(3):
            stop = first_ph1 + (edge - 3) * 100e-12 + 50e-12 - sample_delay
            time, waves = lap_run(corner, name, edge, stop)
            samples = edges.crossings(time, waves["sample"], half, "rise")
            if len(samples) != 1:
                raise SystemExit(f"{name}: the samplers were clocked {len(samples)} times")
            first_ph1 = capture.ring_edge(time, waves, 1, half)
            sample_delay = float(samples[0]) - stop
            aim = capture.ring_edge(time, waves, edge - 2, half) + 50e-12
            if abs(float(samples[0]) - aim) < 25e-12:
                break
        else:
            raise SystemExit(f"{name}: the samplers did not decide within 25 ps of midway after three runs")

        # Capture clock, the counter's bits around it and what the capture kept
        clocks = edges.crossings(time, waves["cap_clk"], half, "rise")
        if len(clocks) != 1:
            raise SystemExit(f"{name}: the capture clock rose {len(clocks)} times")
        clock = float(clocks[0])
        changes = capture.transitions(time, [waves[f"{counter}b0"], waves[f"{counter}b1"]], half)
        before = [change for change in changes if change[0] < clock]
        after = [change for change in changes if change[0] > clock]
        if not before or not after:
            raise SystemExit(f"{name}: counter {counter.upper()} has no change before or after the capture clock")
        setup = capture.setup_margin(clock, before[-1][0], flips[before[-1][1]])
        hold = capture.hold_margin(clock, after[0][0], flips[after[0][1]])
        count = len(range(COUNTED[counter], edge + 1, 4))
        expected = capture.johnson(count)
        kept = tuple(int(waves[f"c{counter}b{bit}"][-1] > half) for bit in (1, 0))
        counted = edges.crossings(time, waves[f"p{COUNTED[counter]}c"], half, "rise")
        if len(counted) < count:
            raise SystemExit(f"{name}: p{COUNTED[counter]}c rose {len(counted)} times, not {count}")
        print(f"{name}: R is edge {edge}, {counter.upper()} counted {count}, counted phase to capture clock "
              f"{(clock - counted[count - 1]) * 1e12:.1f} ps, last change {before[-1][1]} "
              f"{(clock - before[-1][0]) * 1e12:.1f} ps before it, next {after[0][1]} "
              f"{(after[0][0] - clock) * 1e12:.1f} ps after it, kept {kept} against {expected}", flush=True)
        print(f"{name}_setup_ps = {setup * 1e12:.2f}")
        print(f"{name}_hold_ps = {hold * 1e12:.2f}")
        setups.append(setup)
        holds.append(hold)
        errors += kept != expected

    print(f"setup_margin_ps = {min(setups) * 1e12:.2f}")
    print(f"hold_margin_ps = {min(holds) * 1e12:.2f}")
    print(f"capture_errors = {errors}")


if __name__ == "__main__":
    main()
