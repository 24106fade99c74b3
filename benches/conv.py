#!/usr/bin/env python3
# Whole-circuit conversion bench
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import codes, judge, lock, sim  # noqa: E402

START = 2.5e-9
# The run stops once the last code is valid; this is only its upper bound
SETTLE = 12e-9
# With a STOP in the dead time: the first hit's code, the clear and the reopened gate all fit in this
DEAD_TIME_RUN = 20e-9


def code_offset():
    """N_offset as the conversion control is built with it."""
    text = (sim.ROOT / "rtl" / "tdc_ctl_cosim.sv").read_text()
    found = re.search(r"parameter\s+int\s+N_OFFSET\s*=\s*(-?\d+)", text)
    if not found:
        raise SystemExit("rtl/tdc_ctl_cosim.sv sets no N_OFFSET")
    return int(found[1])


# The free loop's run before the conversion starts, a whole number of reference periods
LOOP_SETTLE = 24e-9
# Nets of the dll subcircuit that loop_running.sp names at its top level
DLL_NETS = {"vbn", "vbp", "vbcn", "vbcp", "vref", "vg", "up", "upb", "dn", "dnb"}
DLL_BLOCKS = ("xbias.", "xstart.", "xpfd.", "xcp.", "xota.", "xcf.", "xline.")
# The core's nets and blocks around the dll
CORE_NETS = {"ref_b", "pref", "pfb", "vctrl_r"}
CORE_BLOCKS = ("xin_ref.", "xrf.", "xcr.")


def core_name(name):
    """The conversion bench's name of a loop_running.sp node, or None for the bench's own nets."""
    if "#" in name:
        return None
    if name == "vctrl":
        return name
    if name in DLL_NETS or name.startswith(DLL_BLOCKS):
        return f"xcore.xdll.{name}"
    if name in CORE_NETS or name.startswith(CORE_BLOCKS):
        return f"xcore.{name}"
    return None


def loop_ic(corner, vlock):
    """The DLL as it runs at lock, as the initial state of the whole circuit.

    loop_point.sp settles the bias, pump, integrator and preset at the locked vctrl (cheap, long), then
    loop_running.sp runs the whole loop from there for ten reference periods with vctrl and the virtual ground
    held, so that the replica line carries its pulse, and then free for LOOP_SETTLE, so that the integrator
    and the detector sit where they sit at the closed loop's own lock. Its last point, at the same reference
    phase as the conversion's start, is every DLL node's initial condition. With
    these held, the operating point of the whole core converges, and the loop starts locked: an empty line
    would meet the first reference edge with no feedback edge, and the detector's answer, a whole period of
    UP or DOWN, would kick vctrl off the lock."""
    deck = Path(sim.ROOT, "benches/loop_point.sp").read_text()
    names = re.findall(r"(?m)^\.meas tran (\w+) ", deck)
    log = sim.run(corner, "loop_point", sim.deck_body("benches/loop_point.sp", {"vlock": f"{vlock:.6f}"}))
    volts = dict(zip(names, sim.values(log, *names)))
    # The integrator's capacitor (and its inner node) at vctrl against the virtual ground at vref
    settled = [f"v(xcf.1)={vlock:.6f}"] + [f"v({name.replace('__', '.')})={value:.5f}" for name, value in volts.items()]
    body = sim.deck_body("benches/loop_running.sp", {"vlock": f"{vlock:.6f}"}).replace("@loop_ic@", " ".join(settled))
    sim.run(corner, "loop_running", body)
    state = sim.read_raw_last(corner.folder / "state.raw")
    # Then the loop free, from there, until it has settled at its own lock with its own ripple
    running = [f"v({name})={value:.5f}" for name, value in state.items() if core_name(name)]
    body = sim.deck_body("benches/loop_running.sp", {"vlock": f"{vlock:.6f}", "rhold": "1e12",
                                                      "tend": f"{LOOP_SETTLE:.4g}"})
    sim.run(corner, "loop_settled", body.replace("@loop_ic@", "\n+ ".join(running)))
    state = sim.read_raw_last(corner.folder / "state.raw")
    points = [f"v({core_name(name)})={value:.5f}" for name, value in state.items() if core_name(name)]
    if len(points) < 50 or not any(point.startswith("v(xcore.xdll.xline.") for point in points):
        raise SystemExit(f"loop_running left {len(points)} DLL nodes, not the running loop")
    # Ten to a line
    return "\n+ ".join(" ".join(points[index:index + 10]) for index in range(0, len(points), 10))


def control_logic(corner, band):
    """The conversion control for d_cosim, built into the run folder with the band that the bench's search found."""
    sources = sorted(str(path) for path in (sim.ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SystemExit("rtl/ holds no SystemVerilog")
    subprocess.run(["iverilog", "-g2012", "-P", f"tdc_ctl_cosim.START_BAND={band}", "-o", str(corner.folder / "ctl.vvp"),
                    *sources], check=True)


def stop_wave(stops, vdd):
    """PWL points of the STOP pin source: 30 ps edges, 2 ns high, or half the time to the next STOP."""
    points = []
    for index, time in enumerate(stops):
        high = 2e-9 if index + 1 == len(stops) else min(2e-9, (stops[index + 1] - time) / 2)
        points += [(time, 0), (time + 30e-12, vdd), (time + high, vdd), (time + high + 30e-12, 0)]
    return " ".join(f"{time * 1e9:.4f}n {volts:g}" for time, volts in points)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("interval", type=float, help="first STOP after START, ns")
    parser.add_argument("--second", type=float, help="second STOP after the first, ns")
    parser.add_argument("--power", action="store_true", help="print the mean supply power")
    parser.add_argument("--dead-time", action="store_true",
                        help="the second STOP falls in the dead time of the first: it must be dropped, and the first code kept")
    args = parser.parse_args()
    corner = sim.Corner()

    # Locked control voltage at this corner
    vlock, _, _ = lock.locked_vtune(corner)
    print(f"vctrl_lock_v = {vlock:.5f}")

    # Whole circuit from the locked vctrl
    stops = [START + args.interval * 1e-9]
    if args.second is not None:
        stops.append(stops[0] + args.second * 1e-9)
    if args.dead_time and len(stops) != 2:
        raise SystemExit("--dead-time needs --second")
    # A dropped STOP leaves hit 1 invalid, so that run goes on past the reopened gate and stops early only
    # if hit 1 becomes valid after all
    tstop = stops[0] + DEAD_TIME_RUN if args.dead_time else stops[-1] + SETTLE
    body = sim.deck_body("benches/conv.sp", {"tflop": f"{corner.flop_delay:.4g}",
                                              "tstart": f"{START:.4g}", "tstop": f"{tstop:.4g}"})
    # The logic in the run folder (ngspice lowers the case of sim_args), with its band search taken as done
    control_logic(corner, band=0)
    body = body.replace("@stop_wave@", stop_wave(stops, corner.vdd)).replace("@vvp@", "./ctl.vvp")
    body = body.replace("@loop_ic@", loop_ic(corner, vlock))
    body = body.replace("@last_valid@", f"probe_valid{len(stops) - 1}").replace("@half_vdd@", f"{corner.vdd / 2:.4g}")
    # The bench's own time limit in signoff/tdc.toml governs; this one only catches a run that hangs
    sim.run(corner, "conversion", body, minutes=150)

    # Hits and power from the pins, the ring, the one-shots and the logic's outputs
    pins = sim.read_wrdata(corner.folder / "pins.txt", 4)
    pins = (pins[0], *pins[1][:3])
    phases = sim.read_wrdata(corner.folder / "phases.txt", 4)
    time, waves = sim.read_wrdata(corner.folder / "oneshots.txt", 3)
    changes = codes.read_vcd((corner.folder / "codes.vcd").read_text())
    hits, power, _ = judge.judge(changes, pins, phases, (time, *waves), len(stops), code_offset(), corner.vdd,
                                 dead_time=args.dead_time)

    for index, hit in enumerate(hits):
        suffix = "" if index == 0 else str(index + 1)
        print(f"interval{suffix}_ns = {hit.interval * 1e9:.5f}")
        print(f"code{suffix} = {hit.code}")
        print(f"fine_count{suffix} = {hit.fine_count}")
        print(f"reference_edge{suffix} = {hit.reference_edge}")
        print(f"named_edge{suffix} = {hit.named_edge}")
        print(f"hit_error{suffix} = {int(hit.error_flag)}")
        print(f"error{suffix}_lsb = {hit.error_lsb:.4f}")
    print(f"coarse_errors = {sum(hit.coarse_error for hit in hits)}")
    if args.dead_time:
        print(f"dead_time_stop_dropped = {int(codes.final(changes, 'valid1') != '1')}")
    if args.power:
        print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
