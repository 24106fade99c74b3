#!/usr/bin/env python3
"""Write xschem schematics and symbols of the ring cells from their device tables."""
import json
import os
import sys

HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN_OFF = {
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "p": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "c": {"c0": (0, -30), "c1": (0, 30)},
}


class Cell:
    def __init__(self, name, ports, title):
        self.name = name
        self.ports = ports  # list of (name, dir) dir in i o b
        self.title = title
        self.items = []  # (kind, name, pins, params, note)
        self.texts = []

    def n(self, name, d, g, s, w, l=0.13, note="", b="vss", ng=1, m=1):
        self.items.append(("n", name, dict(d=d, g=g, s=s, b=b), dict(w=w, l=l, ng=ng, m=m), note))

    def p(self, name, d, g, s, w, l=0.13, note="", b="vdd", ng=1, m=1):
        self.items.append(("p", name, dict(d=d, g=g, s=s, b=b), dict(w=w, l=l, ng=ng, m=m), note))

    def inv(self, name, a, y, wn, wp, l=0.13, note=""):
        self.p("P" + name, y, a, "vdd", wp, l, note)
        self.n("N" + name, y, a, "vss", wn, l, "")

    def cmim(self, name, c0, c1, w, l, note=""):
        self.items.append(("cmim", name, dict(c0=c0, c1=c1), dict(w=w, l=l), note))

    def cpara(self, name, c0, c1, c, note=""):
        self.items.append(("cpara", name, dict(c0=c0, c1=c1), dict(c=c), note))

    def x(self, name, cell, pins, note=""):
        self.items.append(("x", name, pins, dict(cell=cell), note))

    def count(self, cells):
        total = 0
        for kind, _, _, par, _ in self.items:
            if kind in ("n", "p", "cmim"):
                total += 1
            elif kind == "x":
                total += cells[par["cell"]].count(cells)
        return total


def fmt(v):
    s = ("%.4f" % v).rstrip("0").rstrip(".")
    return s + "u"


def sym_pins(cell):
    ins = [p for p in cell.ports if p[1] == "i"]
    outs = [p for p in cell.ports if p[1] == "o"]
    sups = [p for p in cell.ports if p[1] == "b"]
    left = ins + sups
    h = max(len(left), len(outs)) * 20 + 20
    pos = {}
    for k, (nm, _) in enumerate(left):
        pos[nm] = (-80, -h // 2 + 20 + 20 * k)
    for k, (nm, _) in enumerate(outs):
        pos[nm] = (80, -h // 2 + 20 + 20 * k)
    return pos, h


def write_sym(cell, folder):
    pos, h = sym_pins(cell)
    top, bot = -h // 2, h - h // 2
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}"]
    out += ["L 4 -60 %d 60 %d {}" % (top, top), "L 4 60 %d 60 %d {}" % (top, bot),
            "L 4 60 %d -60 %d {}" % (bot, bot), "L 4 -60 %d -60 %d {}" % (bot, top)]
    dirs = {"i": "in", "o": "out", "b": "inout"}
    for nm, d in cell.ports:
        x, y = pos[nm]
        if x < 0:
            out.append("L 4 -80 %d -60 %d {}" % (y, y))
            out.append("T {%s} -55 %d 0 0 0.15 0.15 {}" % (nm, y - 6))
        else:
            out.append("L 4 60 %d 80 %d {}" % (y, y))
            out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (nm, 55 - 8 * len(nm), y - 6))
        out.append("B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, nm, dirs[d]))
    out.append("T {@symname} -40 %d 0 0 0.2 0.2 {}" % (bot + 5))
    out.append("T {@name} -40 %d 0 0 0.2 0.2 {}" % (top - 20))
    with open(os.path.join(folder, cell.name + ".sym"), "w") as f:
        f.write("\n".join(out) + "\n")


def write_sch(cell, cells, folder):
    out = [HEAD.rstrip("\n")]
    lab = [0]

    def label(x, y, net):
        lab[0] += 1
        out.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x, y, lab[0], net))

    out.append("T {%s} -400 -420 0 0 0.5 0.5 {}" % cell.title)
    out.append("T {Written by cells/generate/rings.py from its device table; edit the table and run make schematics.} -400 -370 0 0 0.25 0.25 {}")
    for k, (nm, d) in enumerate(cell.ports):
        sym = {"i": "ipin.sym", "o": "opin.sym", "b": "iopin.sym"}[d]
        out.append("C {%s} -400 %d 0 0 {name=p%d lab=%s}" % (sym, -300 + 40 * k, k + 1, nm))
    for t, x, y in cell.texts:
        out.append("T {%s} %d %d 0 0 0.3 0.3 {}" % (t, x, y))
    cols = 6
    for k, (kind, name, pins, par, note) in enumerate(cell.items):
        x = 400 * (k % cols)
        y = 300 * (k // cols)
        if kind in ("n", "p"):
            model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
            out.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=%d model=%s spiceprefix=X}"
                       % (model, x, y, name, fmt(par["l"]), fmt(par["w"]), par["ng"], par["m"], model))
            for pin, (dx, dy) in PIN_OFF[kind].items():
                label(x + dx, y + dy, pins[pin])
        elif kind == "cmim":
            out.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}"
                       % (x, y, name, fmt(par["w"]), fmt(par["l"])))
            for pin, (dx, dy) in PIN_OFF["c"].items():
                label(x + dx, y + dy, pins[pin])
        elif kind == "cpara":
            out.append("C {sg13g2_pr/cap_cpara.sym} %d %d 0 0 {name=%s model=cparasitic C=%gf spiceprefix=X}"
                       % (x, y, name, par["c"]))
            for pin, (dx, dy) in PIN_OFF["c"].items():
                label(x + dx, y + dy, pins[pin])
        elif kind == "x":
            sub = cells[par["cell"]]
            pos, _ = sym_pins(sub)
            out.append("C {%s.sym} %d %d 0 0 {name=%s}" % (sub.name, x + 100, y, name))
            for pin, _ in sub.ports:
                px, py = pos[pin]
                label(x + 100 + px, y + py, pins[pin])
        if note:
            out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 45, y + 45))
    with open(os.path.join(folder, cell.name + ".sch"), "w") as f:
        f.write("\n".join(out) + "\n")


def emit(cells, folder):
    for c in cells.values():
        write_sym(c, folder)
        write_sch(c, cells, folder)
