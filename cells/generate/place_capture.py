"""Write xschem schematics and symbols of the capture cells from their device tables."""
import sys, os

HEAD = "v {xschem version=3.4.7 file_version=1.2}\n"
PINS = {
    'n': [('d', 20, -30), ('g', -20, 0), ('s', 20, 30), ('b', 20, 0)],
    'p': [('s', 20, -30), ('g', -20, 0), ('d', 20, 30), ('b', 20, 0)],
    'cap': [('c0', 0, -30), ('c1', 0, 30)],
}
SYMS = {}


def sym_pins(ports):
    left = [p for p in ports if p[1] != 'out']
    right = [p for p in ports if p[1] == 'out']
    coords = {}
    for i, (name, _) in enumerate(left):
        coords[name] = (-80, 20 * i)
    for i, (name, _) in enumerate(right):
        coords[name] = (80, 20 * i)
    rows = max(len(left), len(right))
    return coords, rows


def write_sym(path, ports):
    coords, rows = sym_pins(ports)
    top, bottom = -20, 20 * rows
    out = [HEAD, 'G {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n']
    out.append(f"L 4 -60 {top} 60 {top} {{}}\nL 4 60 {top} 60 {bottom} {{}}\nL 4 60 {bottom} -60 {bottom} {{}}\nL 4 -60 {bottom} -60 {top} {{}}\n")
    for name, kind in ports:
        x, y = coords[name]
        inner = -60 if x < 0 else 60
        out.append(f"L 4 {min(x, inner)} {y} {max(x, inner)} {y} {{}}\n")
    for name, kind in ports:
        x, y = coords[name]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={kind}}}\n")
    for name, kind in ports:
        x, y = coords[name]
        tx = -55 if x < 0 else 20
        out.append(f"T {{{name}}} {tx} {y - 8} 0 0 0.15 0.15 {{}}\n")
    out.append(f"T {{@symname}} -40 {bottom - 18} 0 0 0.2 0.2 {{}}\nT {{@name}} -40 {top - 18} 0 0 0.2 0.2 {{}}\n")
    open(path, 'w').write(''.join(out))


def write_sch(path, ports, devices, notes=(), columns=6):
    out = [HEAD, 'G {}\nK {}\nV {}\nS {}\nE {}\n']
    for i, (name, kind) in enumerate(ports):
        sym = {'in': 'ipin.sym', 'out': 'opin.sym', 'inout': 'iopin.sym'}[kind]
        out.append(f"C {{{sym}}} -400 {-400 + 40 * i} 0 0 {{name=p{i + 1} lab={name}}}\n")
    out.append("T {Written by cells/generate/capture.py from its device table; edit the table and run make schematics.} -400 -480 0 0 0.25 0.25 {}\n")
    for j, text in enumerate(notes):
        out.append(f"T {{{text}}} -400 {-480 - 30 * (len(notes) - j)} 0 0 0.25 0.25 {{}}\n")
    label = 0
    counts = {}
    for k, dev in enumerate(devices):
        x, y = 400 * (k % columns), 320 * (k // columns)
        kind = dev[0]
        if kind in 'np':
            _, name, d, g, s, b, w, l, note = dev
            model = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
            out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng=1 m=1 model={model} spiceprefix=X}}\n")
            nets = {'d': d, 'g': g, 's': s, 'b': b}
            pins = [(nets[p], px, py) for p, px, py in PINS[kind]]
        elif kind == 'cpara':
            _, name, a, b, c, note = dev
            out.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}\n")
            pins = [(a, 0, -30), (b, 0, 30)]
        elif kind == 'cmim':
            _, name, a, b, w, l, note = dev
            out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w}u l={l}u m=1 spiceprefix=X}}\n")
            pins = [(a, 0, -30), (b, 0, 30)]
        elif kind == 'x':
            _, name, cell, nets, note = dev
            cports = SYMS[cell]
            coords, _ = sym_pins(cports)
            out.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}\n")
            pins = [(net, coords[p][0], coords[p][1]) for (p, _), net in zip(cports, nets)]
            assert len(nets) == len(cports), (name, cell)
        else:
            raise ValueError(kind)
        counts[kind] = counts.get(kind, 0) + 1
        out.append(f"T {{{note}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}\n")
        for net, px, py in pins:
            label += 1
            out.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 0 {{name=l{label} lab={net}}}\n")
    open(path, 'w').write(''.join(out))
    return counts


def cell(repo, name, ports, devices, notes=()):
    SYMS[name] = ports
    write_sym(os.path.join(repo, 'cells', name + '.sym'), ports)
    return write_sch(os.path.join(repo, 'cells', name + '.sch'), ports, devices, notes)
