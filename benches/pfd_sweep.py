#!/usr/bin/env python3
# Detector and pump charge against phase error
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tdcbench import sim  # noqa: E402

PERIOD = 400e-12
WIDTH = 150e-12
EDGE = 25e-12
START = 1.0e-9
PERIODS = 6
ERRORS_PS = [-280, -240, -200, -140, -80, -30, -10, 0, 10, 30, 80, 140, 200, 240, 280]


def pulse_train(vdd, rises):
    """PWL text of pulses of the ring's width that rise at the given times."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (rise + WIDTH - EDGE / 2, vdd), (rise + WIDTH + EDGE / 2, 0.0)]
    return " ".join(f"{time:.4e} {value:g}" for time, value in points)


def edges(error_ps):
    """Reference and feedback rises for one phase error, with the detector paired as the loop pairs it."""
    error = error_ps * 1e-12
    ref = [START + (index - 1) * PERIOD for index in range(PERIODS + 2)]
    fb = [START + error + index * PERIOD for index in range(PERIODS + 1)]
    # A late feedback needs one early pair first, because the detector waits for a feedback edge after enable
    if error_ps > 0:
        fb.insert(0, START - PERIOD - 150e-12)
    return ref, fb


def name(error_ps):
    return f"{'n' if error_ps < 0 else 'p'}{abs(error_ps)}"


def deck(vdd):
    lines = [
        "* Bias and the detector's enable",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Ven en 0 {vdd}",
        "Varm arm_src 0 PWL(0 0 0.3n 0 0.325n {vdd})",
        "Rarm arm_src arm 100",
        "Xbias en vbn vbp vbcn vbcp vref vmid vdd vss bias_gen",
        "",
        ".subckt edge_drive a y vdd vss",
        "Xp1 ab a vdd vdd sg13_lv_pmos w=0.5u l=0.13u",
        "Xn1 ab a vss vss sg13_lv_nmos w=0.3u l=0.13u",
        "Xp2 y ab vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "Xn2 y ab vss vss sg13_lv_nmos w=1u l=0.13u",
        "Xw y vss cparasitic c=4f",
        ".ends",
    ]
    saves = ["v(vdd)"]
    for error_ps in ERRORS_PS:
        tag = name(error_ps)
        ref, fb = edges(error_ps)
        lines += [
            "",
            f"* Phase error {error_ps} ps",
            f"Vr_{tag} r_{tag}_src 0 PWL({pulse_train(vdd, ref)})",
            f"Rr_{tag} r_{tag}_src r_{tag}_in 100",
            f"Xr_{tag} r_{tag}_in ref_{tag} vdd vss edge_drive",
            f"Vf_{tag} f_{tag}_src 0 PWL({pulse_train(vdd, fb)})",
            f"Rf_{tag} f_{tag}_src f_{tag}_in 100",
            f"Xf_{tag} f_{tag}_in fb_{tag} vdd vss edge_drive",
            f"Xpfd_{tag} ref_{tag} fb_{tag} arm up_{tag} upb_{tag} dn_{tag} dnb_{tag} vdd vss pfd",
            f"Xcp_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} out_{tag} vbn vbp vdd vss charge_pump",
            f"Vm_{tag} out_{tag} vg_{tag} 0",
            f"Xota_{tag} vref vg_{tag} vc_{tag} vbn vbp vbcn vbcp en vdd vss ota_fc",
            f"Xcf_{tag} vc_{tag} vg_{tag} cap_cmim w=20u l=20u",
            f"Xload_{tag} vc_{tag} vss cap_cmim w=13u l=13u",
            f"Xw_up_{tag} up_{tag} vss cparasitic c=2f",
            f"Xw_upb_{tag} upb_{tag} vss cparasitic c=2f",
            f"Xw_dn_{tag} dn_{tag} vss cparasitic c=2f",
            f"Xw_dnb_{tag} dnb_{tag} vss cparasitic c=2f",
            f"Xw_vg_{tag} vg_{tag} vss cparasitic c=4f",
            f".ic v(vc_{tag})={{vdd/2}} v(vg_{tag})={{vdd/2}}",
        ]
        saves.append(f"i(Vm_{tag})")
    for signal in ("up", "dn"):
        saves.append(f"v({signal}_p0)")
    saves.append("v(vg_p0) v(vref)")

    # Charge per period over the last four periods, and the reset width at zero error
    first = START + 2 * PERIOD
    last = START + PERIODS * PERIOD
    control = [
        ".control",
        "run",
        "let half = 0.5*v(vdd)[0]",
    ]
    for error_ps in ERRORS_PS:
        tag = name(error_ps)
        control += [f"meas tran q_{tag} integ i(Vm_{tag}) from={first:.4e} to={last:.4e}",
                    f"let q_fc_{tag} = q_{tag}/{PERIODS - 2}*1e15",
                    f"print q_fc_{tag}"]
    control += [
        f"meas tran up_rise when v(up_p0)=$&half rise=1 from={first:.4e}",
        "meas tran up_fall when v(up_p0)=$&half fall=1 from=$&up_rise",
        f"meas tran dn_rise when v(dn_p0)=$&half rise=1 from={first:.4e}",
        "meas tran dn_fall when v(dn_p0)=$&half fall=1 from=$&dn_rise",
        f"meas tran up_peak max v(up_p0) from={first:.4e} to={last:.4e}",
        f"meas tran dn_peak max v(dn_p0) from={first:.4e} to={last:.4e}",
        "let reset_ps = (min(up_fall, dn_fall) - max(up_rise, dn_rise))*1e12",
        f"meas tran vg_v avg v(vg_p0) from={first:.4e} to={last:.4e}",
        f"meas tran vref_v avg v(vref) from={first:.4e} to={last:.4e}",
        "print reset_ps up_peak dn_peak vg_v vref_v",
        ".endc",
    ]
    tran = [f".tran 0.5p {last + 20e-12:.4e} 0 0.5p", ".save " + " ".join(saves)]
    return "\n".join(lines + [""] + tran + control)


def main():
    corner = sim.Corner()
    log = sim.run(corner, "sweep", deck(corner.vdd), minutes=40)
    charges = sim.values(log, *[f"q_fc_{name(error_ps)}" for error_ps in ERRORS_PS])
    reset, up_peak, dn_peak = sim.values(log, "reset_ps", "up_peak", "dn_peak")

    # Net charge into the virtual ground, positive where the loop must shorten the line
    for error_ps, charge in zip(ERRORS_PS, charges):
        print(f"charge_fc_{name(error_ps)} = {charge:.4f}")
    steps = [later - earlier for earlier, later in zip(charges, charges[1:])]
    rising = all(step > 0 for step in steps)
    falling = all(step < 0 for step in steps)
    print(f"monotonic = {int(rising or falling)}")
    print(f"smallest_step_fc = {min(abs(step) for step in steps):.4f}")
    print(f"reset_ps = {reset:.2f}")
    print(f"up_peak_v = {up_peak:.4f}")
    print(f"dn_peak_v = {dn_peak:.4f}")
    if not (rising or falling):
        print("the net charge is not monotonic in the phase error", flush=True)


if __name__ == "__main__":
    main()
