#!/usr/bin/env python3
"""Writes an xschem schematic in the tree's form from a compact device list (used by
xschem/strobe.py and xschem/comparator.py)."""
import sys

SYM = {"nlv": "sg13g2_pr/sg13_lv_nmos.sym", "plv": "sg13g2_pr/sg13_lv_pmos.sym",
       "nhv": "sg13g2_pr/sg13_hv_nmos.sym", "phv": "sg13g2_pr/sg13_hv_pmos.sym",
       "mim": "sg13g2_pr/cap_cmim.sym", "cap": "capa.sym", "rppd": "sg13g2_pr/rppd.sym"}
MODEL = {"nlv": "sg13_lv_nmos", "plv": "sg13_lv_pmos", "nhv": "sg13_hv_nmos", "phv": "sg13_hv_pmos"}


def write(path, title, pins, groups):
    """pins: list of (name, dir) dir in i/o/b; groups: list of (label, [devices])
    device: (kind, name, nets tuple, attrs str, note or '')"""
    ports = {n.lower() for n, _ in pins}
    for _, devs in groups:
        for dev in devs:
            for net in dev[2]:
                if net != net.upper() and net.lower() in ports:
                    # ngspice folds names to lower case, so this node would join the port
                    sys.exit(f"{path}: internal node {net} clashes with a port once folded to lower case")
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{title}}} 0 -300 0 0 0.6 0.6 {{}}"]
    sym = {"i": "ipin.sym", "o": "opin.sym", "b": "iopin.sym"}
    for k, (n, d) in enumerate(pins):
        out.append(f"C {{{sym[d]}}} {140*k} -180 0 0 {{name=p{k+1} lab={n}}}")
    lab = [0]

    def pin(x, y, net, flip):
        lab[0] += 1
        out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab[0]} lab={net}}}")
    y0 = 10
    for label, devs in groups:
        out.append(f"T {{{label}}} -60 {y0} 0 0 0.4 0.4 {{}}")
        for i, (kind, name, nets, attrs, note) in enumerate(devs):
            col = i % 5
            row = i // 5
            x = 300 * col
            y = y0 + 90 + 240 * row
            if kind in MODEL:
                out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name} {attrs} model={MODEL[kind]} spiceprefix=X}}")
                d, g, s, b = nets
                if kind[0] == "n":
                    pin(x + 20, y - 30, d, 1); pin(x - 20, y, g, 0); pin(x + 20, y + 30, s, 1); pin(x + 20, y, b, 1)
                else:
                    pin(x + 20, y - 30, s, 1); pin(x - 20, y, g, 0); pin(x + 20, y + 30, d, 1); pin(x + 20, y, b, 1)
            elif kind == "mim":
                out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name} model=cap_cmim {attrs} spiceprefix=X}}")
                pin(x, y - 30, nets[0], 1); pin(x, y + 30, nets[1], 1)
            elif kind == "cap":
                out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name} {attrs}}}")
                pin(x, y - 30, nets[0], 1); pin(x, y + 30, nets[1], 1)
            elif kind == "rppd":
                out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name} {attrs} model=rppd body={nets[2]} spiceprefix=X b=0}}")
                pin(x, y - 30, nets[0], 1); pin(x, y + 30, nets[1], 1)
            if note:
                out.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
        rows = (len(devs) + 4) // 5
        y0 += 240 * rows + 120
    open(path, "w").write("\n".join(out) + "\n")
