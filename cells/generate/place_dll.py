"""Write xschem schematics and symbols of the DLL cells from their device tables."""
import re, sys, os

HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

PINS = {
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "p": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "two": {"a": (0, -30), "b": (0, 30)},
}


def parse(text):
    """Lines: NAME kind nodes... params ; note"""
    devs = []
    for line in text.strip().split("\n"):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        body, _, note = line.partition(";")
        words = body.split()
        name, kind = words[0], words[1]
        rest = words[2:]
        nodes = [w for w in rest if "=" not in w]
        params = dict(w.split("=", 1) for w in rest if "=" in w)
        devs.append((name, kind, nodes, params, note.strip()))
    return devs


def write(cell, ports, text, folder):
    devs = parse(text)
    out = [HEAD.rstrip("\n")]
    out.append("T {Written by cells/generate/dll.py from its device table; edit the table and run make schematics.} -400 -480 0 0 0.25 0.25 {}")
    y = -400
    for i, (pname, pdir) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[pdir]
        out.append(f"C {{{sym}}} -400 {y + 40 * i} 0 0 {{name=p{i + 1} lab={pname}}}")
    lab = [0]

    def pin(x, yy, net):
        lab[0] += 1
        out.append(f"C {{lab_pin.sym}} {x} {yy} 0 0 {{name=l{lab[0]} lab={net}}}")

    cols = 6
    for k, (name, kind, nodes, params, note) in enumerate(devs):
        x = 400 * (k % cols)
        yy = 300 * (k // cols)
        if kind in ("n", "p"):
            d, g, s, b = nodes
            w, l = params["w"], params["l"]
            m = params.get("m", "1")
            model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
            out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {yy} 0 0 {{name={name} l={l} w={w} ng=1 m={m} model={model} spiceprefix=X}}")
            for key, net in zip("dgsb", (d, g, s, b)):
                px, py = PINS[kind][key]
                pin(x + px, yy + py, net)
        elif kind == "cmim":
            a, b = nodes
            out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {yy} 0 0 {{name={name} model=cap_cmim w={params['w']} l={params['l']} m={params.get('m', '1')} spiceprefix=X}}")
            pin(x, yy - 30, a)
            pin(x, yy + 30, b)
        elif kind == "cpara":
            a, b = nodes
            out.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {yy} 0 0 {{name={name} model=cparasitic C={params['c']} spiceprefix=X}}")
            pin(x, yy - 30, a)
            pin(x, yy + 30, b)
        elif kind in ("rppd", "rhigh"):
            a, b = nodes
            out.append(f"C {{sg13g2_pr/{kind}.sym}} {x} {yy} 0 0 {{name={name} w={params['w']} l={params['l']} model={kind} body=vss spiceprefix=X b=0 m=1}}")
            pin(x, yy - 30, a)
            pin(x, yy + 30, b)
        else:
            raise ValueError(kind)
        if note:
            out.append(f"T {{{note}}} {x + 60} {yy - 60} 0 0 0.2 0.2 {{}}")
    open(os.path.join(folder, cell + ".sch"), "w").write("\n".join(out) + "\n")
    # symbol
    ins = [p for p, d in ports if d == "in"]
    outs = [p for p, d in ports if d == "out"]
    ios = [p for p, d in ports if d == "io"]
    left = ins + ios
    rows = max(len(left), len(outs))
    h = 20 * rows + 20
    s = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {type=subcircuit", 'format="@name @pinlist @symname"',
         'template="name=x1"', "}", "V {}", "S {}", "E {}"]
    s += [f"L 4 -60 -20 60 -20 {{}}", f"L 4 60 -20 60 {h - 20} {{}}", f"L 4 60 {h - 20} -60 {h - 20} {{}}", f"L 4 -60 {h - 20} -60 -20 {{}}"]
    pins = []
    for i, p in enumerate(left):
        yy = 20 * i
        s.append(f"L 4 -80 {yy} -60 {yy} {{}}")
        pins.append((p, -80, yy, "in" if p in ins else "inout"))
    for i, p in enumerate(outs):
        yy = 20 * i
        s.append(f"L 4 60 {yy} 80 {yy} {{}}")
        pins.append((p, 80, yy, "out"))
    order = [p for p, _ in ports]
    pins.sort(key=lambda t: order.index(t[0]))
    for p, x, yy, d in pins:
        s.append(f"B 5 {x - 2.5} {yy - 2.5} {x + 2.5} {yy + 2.5} {{name={p} dir={d}}}")
    for p, x, yy, d in pins:
        tx = -55 if x < 0 else 20
        s.append(f"T {{{p}}} {tx} {yy - 8} 0 0 0.15 0.15 {{}}")
    s.append(f"T {{@symname}} -40 {h - 18} 0 0 0.2 0.2 {{}}")
    s.append("T {@name} -40 -38 0 0 0.2 0.2 {}")
    open(os.path.join(folder, cell + ".sym"), "w").write("\n".join(s) + "\n")
