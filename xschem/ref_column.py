#!/usr/bin/env python3
"""Reference column schematic generator."""

import argparse
from fractions import Fraction
from pathlib import Path

# rppd unit, every reference and trim segment is built from it
UNIT_W = 1.0
UNIT_L = 1.25
RSH = 260.0
RZ = 35.0
UNIT_OHM = RSH * UNIT_L / (UNIT_W + 0.006) + 2 * RZ / UNIT_W

REFERENCES = [("t0", "0.5 RP", 2500.0), ("t1", "1.3 RP", 6500.0), ("t2", "1.6 RP", 8000.0), ("t3", "3 RAP", 29700.0)]
FINE_STEP = 0.02
COARSE_STEP = 0.08
BASE = 0.86

# fine-matching MIM side in um, one a leg
MIM_SIDE = {"t0": 1.2, "t1": 1.2, "t2": 1.2, "t3": 1.2}

# wire load copies of the data lines in fF
WIRE_BLC = 16 * 0.6
WIRE_BL0 = 6.0 + 15 * 0.5
WIRE_SL0 = 6.0
WIRE_SLC = 16 * 0.6

# Excess of each replica line over the data line in fF, from the read-state AC check at tt, taken
# off the wire copies of BL0 and then BLC. It is the resistor network's own capacitance and the
# raised nodes of the SL-side copies, which sit above the trim network where the data return sits
# near VSS.
EXCESS = {"t0": 11.28, "t1": 12.51, "t2": 12.84, "t3": 18.62}

SWITCH_W = "20u"
SWITCH_NG = 2

SYM = {
    "nhv": ("sg13g2_pr/sg13_hv_nmos.sym", "sg13_hv_nmos"),
    "nlv": ("sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_nmos"),
    "plv": ("sg13g2_pr/sg13_lv_pmos.sym", "sg13_lv_pmos"),
}


class Sheet:
    def __init__(self, title):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{title}}} 0 -300 0 0 0.6 0.6 {{}}"]
        self.labels = 0
        self.pins = 0
        self.next_y = 10
        self.y = 0
        self.slot = 0

    def pin(self, kind, name):
        self.pins += 1
        self.lines.append(f"C {{{kind}.sym}} {140 * (self.pins - 1)} -180 0 0 {{name=p{self.pins} lab={name}}}")

    def group(self, title):
        self.lines.append(f"T {{{title}}} -60 {self.next_y} 0 0 0.4 0.4 {{}}")
        self.slot = 0
        self.y = self.next_y + 90
        self.next_y = self.y + 270

    def place(self):
        if self.slot == 8:
            self.slot = 0
            self.y += 200
            self.next_y = self.y + 270
        x = 300 * self.slot
        self.slot += 1
        return x, self.y

    def label(self, x, y, name, left=False):
        self.labels += 1
        flip = "0 0" if left else "0 1"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{self.labels} lab={name}}}")

    def note(self, x, y, text):
        if text:
            self.lines.append(f"T {{{text}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, drain, gate, source, body, w, l, ng=1, m=1, note=""):
        symbol, model = SYM[kind]
        x, y = self.place()
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} w={w} l={l} ng={ng} m={m} "
                          f"model={model} spiceprefix=X}}")
        top, bottom = (source, drain) if kind[0] == "p" else (drain, source)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate, left=True)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, body)
        self.note(x, y, note)

    def two(self, attrs, symbol, a, b, note=""):
        x, y = self.place()
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)
        self.note(x, y, note)

    def unit(self, name, a, b, note=""):
        self.two(f"name={name} w={UNIT_W}u l={UNIT_L}u model=rppd body=VSS spiceprefix=X b=0 m=1",
                 "sg13g2_pr/rppd.sym", a, b, note)

    def mim(self, name, a, b, side, note=""):
        self.two(f"name={name} model=cap_cmim w={side}u l={side}u m=1 spiceprefix=X",
                 "sg13g2_pr/cap_cmim.sym", a, b, note)

    def wire(self, name, a, b, value, note):
        if value < 0.01:
            return
        self.two(f"name={name} value={value:.2f}f m=1", "capa.sym", a, b, note)

    def text(self):
        return "\n".join(self.lines) + "\n"


def groups(max_series=60, max_parallel=24):
    return [(Fraction(s, p), s * p, s, p) for s in range(1, max_series + 1) for p in range(1, max_parallel + 1)]


GROUPS = groups()


def compose(value, tolerance):
    """Cheapest one or two series groups of parallel strings within tolerance of value (in units)."""
    best = None
    for v1, c1, s1, p1 in GROUPS:
        if abs(float(v1) - value) <= tolerance * value and (best is None or c1 < best[0]):
            best = (c1, [(s1, p1)])
    for v1, c1, s1, p1 in GROUPS:
        if v1 >= value or (best is not None and c1 >= best[0]):
            continue
        for v2, c2, s2, p2 in GROUPS:
            if p2 < p1 or (best is not None and c1 + c2 >= best[0]):
                continue
            if abs(float(v1 + v2) - value) <= tolerance * value:
                best = (c1 + c2, [(s1, p1), (s2, p2)])
    if best is None:
        raise SystemExit(f"no composition of {value:.3f} units")
    merged = []
    for s, p in best[1]:
        if p == 1 and merged and merged[-1][1] == 1:
            merged[-1] = (merged[-1][0] + s, 1)
        else:
            merged.append((s, p))
    return merged


def units(plan):
    return float(sum(Fraction(s, p) for s, p in plan))


def plan_leg(ohm):
    total = ohm / UNIT_OHM
    fine = compose(FINE_STEP * total, 0.05)
    coarse = compose(COARSE_STEP * total, 0.02)
    rest = total - 3 * units(fine) - units(coarse)
    base = compose(rest, 0.003 * total / rest)
    return base, fine, coarse


def describe(plan):
    return " + ".join(f"{s} in series" if p == 1 else f"{p} strings of {s}" for s, p in plan)


def segment(sheet, prefix, top, bottom, plan):
    """Place a segment of series groups, each of parallel strings of units."""
    nodes = [top] + [f"n{prefix}g{g}" for g in range(1, len(plan))] + [bottom]
    count = 0
    for g, (series, parallel) in enumerate(plan):
        for string in range(parallel):
            chain = [nodes[g]] + [f"n{prefix}g{g}s{string}u{u}" for u in range(1, series)] + [nodes[g + 1]]
            for u in range(series):
                count += 1
                sheet.unit(f"R{prefix}{count}", chain[u], chain[u + 1])
    return count


def nor2(sheet, name, out, a, b, mid):
    sheet.mos("plv", f"M{name}PA", mid, a, "VDD", "VDD", "1u", "0.13u")
    sheet.mos("plv", f"M{name}PB", out, b, mid, "VDD", "1u", "0.13u")
    sheet.mos("nlv", f"M{name}NA", out, a, "VSS", "VSS", "0.5u", "0.13u")
    sheet.mos("nlv", f"M{name}NB", out, b, "VSS", "VSS", "0.5u", "0.13u")


def build():
    sheet = Sheet("Reference column (generated by xschem/ref_column.py)")
    for kind, name in [("iopin", "BX0"), ("iopin", "BX1"), ("iopin", "BX2"), ("iopin", "BX3"),
                       ("ipin", "T0"), ("ipin", "T1"), ("ipin", "T2"), ("ipin", "T3"),
                       ("iopin", "RETS"), ("ipin", "RWL"), ("ipin", "KEEP"), ("iopin", "VDD"), ("iopin", "VDDH"), ("iopin", "VSS")]:
        sheet.pin(kind, name)

    sheet.group("trim decode")
    for bit in range(4):
        sheet.mos("plv", f"MI{bit}P", f"tb{bit}", f"T{bit}", "VDD", "VDD", "1u", "0.13u")
        sheet.mos("nlv", f"MI{bit}N", f"tb{bit}", f"T{bit}", "VSS", "VSS", "0.5u", "0.13u")
    # one-hot selects: f for the fine taps (T1 T0), h for the coarse taps (T3 T2)
    for prefix, high, low in (("f", 1, 0), ("h", 3, 2)):
        for value in range(4):
            a = f"tb{high}" if value & 2 else f"T{high}"
            b = f"tb{low}" if value & 1 else f"T{low}"
            nor2(sheet, f"D{prefix}{value}", f"{prefix}{value}", a, b, f"{prefix}{value}m")

    sheet.group("trim switch dummy of the data leg")
    sheet.mos("nlv", "MDUM1", "RETS", "VDD", "rdm", "VSS", SWITCH_W, "0.13u", ng=SWITCH_NG,
              note="the data return passes two switches, as every reference leg does")
    sheet.mos("nlv", "MDUM2", "rdm", "VDD", "VSS", "VSS", SWITCH_W, "0.13u", ng=SWITCH_NG)

    summary = []
    for k, (tag, label, ohm) in enumerate(REFERENCES):
        base, fine, coarse = plan_leg(ohm)
        bx, rbl, ra, rc, rd, re, rb = (f"BX{k}", f"rbl{k}", f"ra{k}", f"rc{k}", f"rd{k}", f"re{k}", f"rb{k}")
        nominal = (units(base) + 3 * units(fine) + units(coarse)) * UNIT_OHM
        summary.append((tag, ohm, nominal))

        sheet.group(f"Reference {tag}, {label} = {ohm / 1000:g} kohm: replica of BLC")
        sheet.mos("nhv", f"MW{k}", bx, "VSS", "VSS", "VSS", "4u", "0.45u", note="write driver source switch")
        sheet.mos("nhv", f"MP{k}", bx, "VSS", "VSS", "VSS", "2u", "0.45u", note="write driver pull-down")
        sheet.mos("nhv", f"MK{k}", bx, "KEEP", "VSS", "VSS", "1u", "0.45u",
                  note="line keeper, on while idle like the data line's, so every read starts from VSS")
        sheet.mos("nhv", f"MO{k}", "VSS", "VSS", bx, "VSS", "8u", "0.45u", ng=2, m=15,
                  note="fifteen unselected column switches")
        sheet.wire(f"CWB{k}", bx, "VSS", WIRE_BLC - max(0.0, EXCESS[tag] - WIRE_BL0),
                   "wire load, less what the BL0 copy cannot take of the excess")
        sheet.mos("nhv", f"MC{k}", rbl, "VDDH", bx, "VSS", "8u", "0.45u", ng=2, note="selected column switch, on")

        sheet.group(f"Reference {tag}: replica of BL0 and the cell")
        sheet.mos("nhv", f"MD{k}", rbl, "VSS", rbl, "VSS", "8u", "0.45u", ng=2, note="column switch dummy")
        sheet.mos("nhv", f"MKB{k}", rbl, "VSS", "VSS", "VSS", "0.5u", "0.45u", note="column keeper")
        sheet.mos("nhv", f"MA{k}", rbl, "VSS", rc, "VSS", "4u", "0.45u", m=15, note="fifteen unaddressed access devices")
        sheet.wire(f"CWL{k}", rbl, "VSS", WIRE_BL0 - min(EXCESS[tag], WIRE_BL0),
                   "wire load, less the replica's excess")
        sheet.mim(f"CF{k}", rbl, "VSS", MIM_SIDE[tag], note="fine matching to the data bit line")
        sheet.wire(f"CWA{k}", ra, "VSS", 0.5, "wire load of the addressed cell")
        sheet.mos("nhv", f"MAC{k}", ra, "RWL", rc, "VSS", "4u", "0.45u",
                  note="addressed access device on the replica word line, so the replica takes the word line's edge too")

        sheet.group(f"Reference {tag}: replica of SL0, SLC and the read return")
        sheet.mos("nhv", f"MDS{k}", rc, "VSS", rc, "VSS", "4u", "0.45u", note="SL switch dummy")
        sheet.mos("nhv", f"MKS{k}", rc, "VSS", "VSS", "VSS", "0.5u", "0.45u", note="column keeper")
        sheet.wire(f"CWS{k}", rc, "VSS", WIRE_SL0, "wire load")
        sheet.mos("nhv", f"MS{k}", rc, "VDDH", rd, "VSS", "8u", "0.45u", ng=2, note="selected SL switch, on")
        sheet.mos("nhv", f"MSO{k}", "VSS", "VSS", rd, "VSS", "8u", "0.45u", ng=2, m=15, note="fifteen unselected SL switches")
        sheet.mos("nhv", f"MWS{k}", rd, "VSS", "VSS", "VSS", "4u", "0.45u", note="write driver source switch")
        sheet.mos("nhv", f"MPS{k}", rd, "VSS", "VSS", "VSS", "2u", "0.45u", note="write driver pull-down")
        sheet.mos("nhv", f"MKT{k}", rd, "KEEP", "VSS", "VSS", "1u", "0.45u", note="line keeper, on while idle")
        sheet.wire(f"CWT{k}", rd, "VSS", WIRE_SLC, "wire load")
        sheet.mos("nhv", f"MR{k}", rd, "VDDH", re, "VSS", "36u", "0.45u", ng=4, note="read return, on")

        sheet.group(f"Reference {tag}: resistor, {describe(base)} units above the access replica")
        segment(sheet, f"{k}b", rbl, ra, base)

        sheet.group(f"Reference {tag}: fine taps of 2 % ({describe(fine)} units each), coarse taps of 8 % "
                    f"({describe(coarse)} units each)")
        for tap in range(1, 4):
            segment(sheet, f"{k}f{tap}", re if tap == 1 else f"a{k}{tap - 1}", f"a{k}{tap}", fine)
        for tap in range(4):
            sheet.mos("nlv", f"MF{k}{tap}", re if tap == 0 else f"a{k}{tap}", f"f{tap}", rb, "VSS",
                      SWITCH_W, "0.13u", ng=SWITCH_NG)
        for tap in range(1, 4):
            segment(sheet, f"{k}c{tap}", rb if tap == 1 else f"b{k}{tap - 1}", f"b{k}{tap}", coarse)
        for tap in range(4):
            sheet.mos("nlv", f"MH{k}{tap}", rb if tap == 0 else f"b{k}{tap}", f"h{tap}", "VSS", "VSS",
                      SWITCH_W, "0.13u", ng=SWITCH_NG)
    return sheet, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".sch")))
    args = parser.parse_args()
    print(f"ref_column: unit {UNIT_W}u by {UNIT_L}u, {UNIT_OHM:.1f} ohm at tt")
    sheet, summary = build()
    for tag, ohm, nominal in summary:
        print(f"ref_column: {tag} {ohm:.0f} ohm, code 7 gives {nominal:.1f} ohm ({100 * (nominal / ohm - 1):+.2f} %)")
    Path(args.out).write_text(sheet.text())
    print(f"ref_column: wrote {args.out}")


if __name__ == "__main__":
    main()
