#!/usr/bin/env python3
# Whole-circuit conversion bench
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import codes, edges, lock, sim  # noqa: E402

START = 2.5e-9
# The run stops once the last code is valid; this is only its upper bound
SETTLE = 12e-9


def code_offset():
    """N_offset as the conversion control is built with it."""
    text = (sim.ROOT / "rtl" / "tdc_ctl_cosim.sv").read_text()
    found = re.search(r"parameter\s+int\s+N_OFFSET\s*=\s*(\d+)", text)
    if not found:
        raise SystemExit("rtl/tdc_ctl_cosim.sv sets no N_OFFSET")
    return int(found[1])


def loop_ic(corner, vlock):
    """Initial conditions of the DLL's bias, pump, integrator and preset, from a run of those blocks alone with the
    integrator's output held at the locked vctrl and its virtual ground at vref. With these held, the operating
    point of the whole core converges, and the loop starts at its lock."""
    deck = Path(sim.ROOT, "benches/loop_point.sp").read_text()
    names = re.findall(r"(?m)^\.meas tran (\w+) ", deck)
    log = sim.run(corner, "loop_point", sim.deck_body("benches/loop_point.sp", {"vlock": f"{vlock:.6f}"}))
    volts = dict(zip(names, sim.values(log, *names)))
    # The integrator's capacitor (and its inner node) at vctrl against the virtual ground at vref
    points = [f"v(vctrl)={vlock:.6f}", f"v(xcore.xdll.xcf.1)={vlock:.6f}", f"v(xcore.xdll.vg)={volts['vref']:.5f}"]
    points += [f"v(xcore.xdll.{name.replace('__', '.')})={value:.5f}" for name, value in volts.items()]
    return " ".join(points)


def stop_wave(stops, vdd):
    """PWL points of the STOP pin source: 30 ps edges, 2 ns high."""
    points = []
    for time in stops:
        points += [(time, 0), (time + 30e-12, vdd), (time + 2e-9, vdd), (time + 2.03e-9, 0)]
    return " ".join(f"{time * 1e9:.4f}n {volts:g}" for time, volts in points)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("interval", type=float, help="first STOP after START, ns")
    parser.add_argument("--second", type=float, help="second STOP after the first, ns")
    parser.add_argument("--power", action="store_true", help="print the mean supply power")
    args = parser.parse_args()
    corner = sim.Corner()

    # Locked control voltage at this corner
    vlock, _, _ = lock.locked_vtune(corner)
    print(f"vctrl_lock_v = {vlock:.5f}")

    # Whole circuit from the locked vctrl
    stops = [START + args.interval * 1e-9]
    if args.second is not None:
        stops.append(stops[0] + args.second * 1e-9)
    vvp = sim.ROOT / "build" / "ctl.vvp"
    if not vvp.exists():
        raise SystemExit(f"{vvp} is missing: run make first")
    body = sim.deck_body("benches/conv.sp", {"tflop": f"{corner.flop_delay:.4g}",
                                              "tstart": f"{START:.4g}", "tstop": f"{stops[-1] + SETTLE:.4g}"})
    # ngspice lowers the case of sim_args, so the logic is linked into the run folder
    link = corner.folder / "ctl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    body = body.replace("@stop_wave@", stop_wave(stops, corner.vdd)).replace("@vvp@", "./ctl.vvp")
    body = body.replace("@loop_ic@", loop_ic(corner, vlock))
    body = body.replace("@last_valid@", f"probe_valid{len(stops) - 1}").replace("@half_vdd@", f"{corner.vdd / 2:.4g}")
    # The bench's own time limit in signoff/tdc.toml governs; this one only catches a run that hangs
    sim.run(corner, "conversion", body, minutes=150)

    # Intervals at the pins, codes from the logic
    time, (start, stop, current, _) = sim.read_wrdata(corner.folder / "pins.txt", 4)
    half = corner.vdd / 2
    t_start = edges.first_after(edges.crossings(time, start, half, "rise"), 0)
    stop_edges = edges.crossings(time, stop, half, "rise")
    if len(stop_edges) != len(stops):
        raise SystemExit(f"{len(stop_edges)} STOP edges at the pin, {len(stops)} driven")
    changes = codes.read_vcd((corner.folder / "codes.vcd").read_text())

    # Ring edges, and the edge R that each hit measured from: the fine STOP edge less the matched
    # delay of the fine START path (accepted STOP to fine START)
    time, phases = sim.read_wrdata(corner.folder / "phases.txt", 4)
    phase_edges = [edges.crossings(time, phase, half, "rise") for phase in phases]
    time, (accepted, fine_start, fine_stop) = sim.read_wrdata(corner.folder / "oneshots.txt", 3)
    # Only edges after START count: the operating point may leave a one-shot node high until the
    # logic's reset clears the fine stage
    accepted_edges, start_edges, stop_one_shots = (edges.crossings(time, wave, half, "rise")
                                                   for wave in (accepted, fine_start, fine_stop))
    accepted_edges, start_edges, stop_one_shots = (found[found > t_start] for found in
                                                   (accepted_edges, start_edges, stop_one_shots))
    offset = code_offset()

    coarse = 0
    last_valid = 0.0
    for index, t_stop in enumerate(stop_edges):
        interval = t_stop - t_start
        if codes.final(changes, f"valid{index}") != "1":
            raise SystemExit(f"hit {index} never became valid")
        valid_time = codes.rise_time(changes, f"valid{index}")
        last_valid = max(last_valid, valid_time)
        code = codes.word(changes, f"code{index}", 13)
        error = codes.error_lsb(code, interval)
        if min(len(accepted_edges), len(start_edges), len(stop_one_shots)) <= index:
            raise SystemExit(f"hit {index} has no accepted STOP or one-shot edge")
        laps = sum(int(codes.value_at(changes, f"d_laps{bit}", valid_time)) << bit for bit in range(3))
        pattern = tuple(int(codes.value_at(changes, f"d_pat{bit}", valid_time)) for bit in (1, 2, 3))
        n = codes.fine_count(laps, pattern)
        reference = stop_one_shots[index] - (start_edges[index] - accepted_edges[index])
        wrong = codes.is_coarse_error(code, n, offset, phase_edges, reference)
        coarse += wrong
        suffix = "" if index == 0 else str(index + 1)
        print(f"interval{suffix}_ns = {interval * 1e9:.5f}")
        print(f"code{suffix} = {code}")
        print(f"fine_count{suffix} = {n}")
        print(f"reference_edge{suffix} = {codes.reference_edge(phase_edges, reference)}")
        print(f"hit_error{suffix} = {codes.final(changes, f'error{index}')}")
        print(f"error{suffix}_lsb = {error:.4f}")
    print(f"coarse_errors = {coarse}")

    # Mean supply power from START to the last valid code
    if args.power:
        power = edges.mean_power(time, current, corner.vdd, t_start, last_valid)
        print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
