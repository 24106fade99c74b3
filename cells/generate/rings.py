#!/usr/bin/env python3
# Ring cells: device tables for the xschem schematics
import json
import sys
from pathlib import Path

from place_rings import Cell, emit

P = dict(winj=3.0, wkp=0.6, wa=4.0, ws=4.0, wpa=2.0, wpw=2.0, wps=0.3, wb=1.5, wop=4.0, wk1n=0.6, wk1p=1.0,
         wkw=0.2, lkw=0.3, wr=4.0, lwin=0.18, wclr=0.6, wt=0.6, cw=2.6, wch=0.3, wchp=0.5, tn1=0.3, tp1=0.6, tn2=1.0, tp2=2.0)

PORTS = [("a", "i"), ("b", "i"), ("sel", "i"), ("rst", "i"), ("clr", "i"), ("y", "o"),
         ("vctrl", "i"), ("vdd", "b"), ("vss", "b")]


def skewed_window(c, tag, source, window, sizes, length):
    """Three inverters from source to window: the closing devices are long, the re-arming ones short."""
    p1, n1, p2, n2, p3, n3 = sizes
    c.p(f"P{tag}1", f"{tag}d1", source, "vdd", p1, note="window, re-arms fast")
    c.n(f"N{tag}1", f"{tag}d1", source, "vss", n1, length)
    c.p(f"P{tag}2", f"{tag}d2", f"{tag}d1", "vdd", p2, length)
    c.n(f"N{tag}2", f"{tag}d2", f"{tag}d1", "vss", n2)
    c.p(f"P{tag}3", window, f"{tag}d2", "vdd", p3)
    c.n(f"N{tag}3", window, f"{tag}d2", "vss", n3, length)


def element(name, branches, slow, p):
    c = Cell(name, PORTS, "Vernier slow element" if slow else "Coarse ring element")
    c.texts.append(("Ports: clr is added to the port list of the teal-vernier architecture (Blocks), because every ring element needs a clear while its ring is stopped and at reset.", -400, 120))
    c.texts.append(("b is edge-triggered: a three-inverter window lets its rising edge set y once, so the driver may hold b high.", -400, 150))
    c.texts.append(("m falls only in a window from the rising edge of a, so the next set never waits for the reset of y to finish.", -400, 180))
    c.texts.append(("The reset of y is a pulse, three inverters wide, from the rising edge of rst, so rst may stay high into the next set.", -400, 210))
    ng = 2

    # mux, NAND3 of a, its window and sel
    c.n("Ma", "m", "a", "s1", p["wa"], ng=ng, note="timed edge, top of stack")
    c.n("Maw", "s1", "aw", "s2", p["wa"], ng=ng, note="a edge window")
    c.n("Msel", "s2", "sel", "vss", p["ws"], ng=ng, note="loop enable")
    c.p("Mpa", "m", "a", "vdd", p["wpa"], note="holds m, recharges the tuning caps")
    c.p("Mpw", "m", "aw", "vdd", p["wpw"], note="restores m when the window closes")
    c.p("Mps", "m", "sel", "vdd", p["wps"], note="holds m while the loop is open")
    skewed_window(c, "a", "a", "aw", (0.6, 0.3, 0.3, 0.6, 1.2, 0.6), p["lwin"])

    # injection on y, NAND2 of b and its window
    c.inv("b1", "b", "bd1", p["wch"], p["wchp"], note="window, three inverters")
    c.inv("b2", "bd1", "bd2", p["wch"], p["wchp"])
    c.inv("b3", "bd2", "bw", p["wch"], p["wchp"])
    c.p("Mw1", "bs_n", "b", "vdd", 0.3, note="NAND2 of b and window")
    c.p("Mw2", "bs_n", "bw", "vdd", 0.3)
    c.n("Mw3", "bs_n", "b", "s3", 0.8)
    c.n("Mw4", "s3", "bw", "vss", 0.8)
    c.p("Minj", "y", "bs_n", "vdd", p["winj"], note="small injection device")

    # tuning on m
    for k in range(1, branches + 1):
        c.p("Mt%d" % k, "m", "vctrl", "t%d" % k, p["wt"], note="triode switch")
        c.cmim("Ct%d" % k, "t%d" % k, "vss", p["cw"], p["cw"], note="unit tuning cap, 10 fF")

    # output stage and keeper
    c.p("Mop", "y", "m", "vdd", p["wop"], ng=ng, note="sets y, skewed up")
    c.inv("k1", "y", "yk", p["wk1n"], p["wk1p"], note="keeper")
    c.p("Mkp", "y", "yk", "vdd", p["wkp"], note="holds y high against coupling")
    c.n("Mkn", "y", "yk", "vss", p["wkw"], p["lkw"], note="weak, loses to the set")

    # reset pulse from the rst edge
    c.n("Mr", "y", "rst", "s5", p["wr"], ng=ng, note="reset stack")
    c.n("Mrw", "s5", "rw", "vss", p["wr"], ng=ng, note="rst edge window")
    skewed_window(c, "r", "rst", "rw", (1.0, 0.5, 0.5, 0.6, 1.0, 0.5), 0.13)
    c.n("Mclr", "y", "clr", "vss", p["wclr"], note="clear holds y low")

    if slow:
        # one eighth more device capacitance on m and y
        c.n("Mdm", "vss", "vss", "m", p["wa"] / 8, ng=ng, note="dummy drain on m, Ma/8")
        c.p("Mdk", "vdd", "vdd", "m", p["wpw"] / 8, note="dummy drain on m, Mpw/8")
        c.p("Mdo", "vdd", "m", "vdd", p["wop"] / 8, ng=ng, note="dummy gate on m, Mop/8")
        c.p("Mdy", "vdd", "vdd", "y", p["wop"] / 8, ng=ng, note="dummy drain on y, Mop/8")
        c.n("Mdr", "vss", "vss", "y", p["wr"] / 8, ng=ng, note="dummy drain on y, Mr/8")
    return c


def start_latch():
    rc = Cell("ring_ctrl", [("start", "i"), ("rn", "i"), ("sel", "o"), ("clr", "o"), ("gate_open", "o"),
                            ("vdd", "b"), ("vss", "b")], "START latch")
    rc.texts.append(("Ports: clr is added to the port list of the teal-vernier architecture (Blocks) and there is no separate injection port, because sel also drives b of element 1.", -400, 120))

    # start edge window, blocked by rn
    rc.inv("s1", "start", "sd1", 0.3, 0.5, note="start edge window")
    rc.inv("s2", "sd1", "sd2", 0.3, 0.5)
    rc.inv("s3", "sd2", "sd3", 0.3, 0.5)
    rc.p("Ms1", "set_n", "start", "vdd", 0.5, note="NAND3 of start, window, rn")
    rc.p("Ms2", "set_n", "sd3", "vdd", 0.5)
    rc.p("Ms3", "set_n", "rn", "vdd", 0.5)
    rc.n("Ms4", "set_n", "start", "n1", 1.2)
    rc.n("Ms5", "n1", "sd3", "n2", 1.2)
    rc.n("Ms6", "n2", "rn", "vss", 1.2)

    # run latch, reset by rn
    rc.p("Ml1", "q", "set_n", "vdd", 1.5, note="NAND2 latch, run side")
    rc.p("Ml2", "q", "q_n", "vdd", 1.5)
    rc.n("Ml3", "q", "set_n", "l1", 1.0)
    rc.n("Ml4", "l1", "q_n", "vss", 1.0)
    rc.p("Ml5", "q_n", "q", "vdd", 0.5, note="NAND2 latch, rn side")
    rc.p("Ml6", "q_n", "rn", "vdd", 0.5)
    rc.n("Ml7", "q_n", "q", "l2", 0.5)
    rc.n("Ml8", "l2", "rn", "vss", 0.5)

    # clear, released one stage ahead of sel
    rc.inv("c1", "q", "cq1", 0.4, 0.8, note="light load on the latch")
    rc.inv("c2", "cq1", "cq2", 0.8, 1.6)
    rc.inv("c3", "cq2", "clr", 2.0, 4.0, note="clears four elements")

    # sel, also b of element 1
    rc.inv("e1", "q", "sq1", 0.4, 0.8, note="light load on the latch")
    rc.inv("e2", "sq1", "sq2", 0.6, 1.2)
    rc.inv("e3", "sq2", "sq3", 1.0, 2.0)
    rc.inv("e4", "sq3", "sel", 2.0, 4.0, note="drives sel and b of element 1")

    # STOP gate opening
    rc.inv("g1", "q", "gd1", 0.4, 0.8, note="light load on the latch")
    rc.inv("g2", "gd1", "gate_open", 0.8, 1.6, note="drives the STOP gate")
    return rc


def build(p):
    cells = {}
    cells["coarse_element"] = element("coarse_element", 8, False, p)
    cells["vernier_slow_element"] = element("vernier_slow_element", 9, True, p)
    cells["ring_ctrl"] = start_latch()
    tap = Cell("tap_buffer", [("a", "i"), ("y", "o"), ("vdd", "b"), ("vss", "b")], "Ring tap buffer")
    tap.inv("1", "a", "ab", 0.6, 1.2, note="small load on the ring node")
    tap.inv("2", "ab", "y", 2.0, 4.0, note="drives about 20 fF of taps")
    cells["tap_buffer"] = tap
    buffer = Cell("io_buf", [("a", "i"), ("y", "o"), ("vdd", "b"), ("vss", "b")], "Input buffer")
    buffer.inv("1", "a", "ab", 1.0, 2.0, note="pin-side input stage")
    buffer.inv("2", "ab", "y", 2.0, 4.0, note="drives a ring, capture or detector input")
    cells["io_buf"] = buffer
    return cells


if __name__ == "__main__":
    p = dict(P)
    if len(sys.argv) > 2:
        p.update(json.loads(sys.argv[2]))
    folder = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[1])
    emit(build(p), folder)
