#!/usr/bin/env python3
"""Read strobe schematic generator: writes xschem/strobe.sch.

Usage: python3 xschem/strobe.py xschem/strobe.sch [param=value ...]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schgen import write  # noqa: E402

def inv(n, a, y, wp="1u", wn="0.5u", note=""):
    return [("plv", f"MP{n}", (y, a, "VDD", "VDD"), f"w={wp} l=0.13u ng=1 m=1", note),
            ("nlv", f"MN{n}", (y, a, "VSS", "VSS"), f"w={wn} l=0.13u ng=1 m=1", "")]

def stage(p, a, y, cx, nm, note):
    x, nx, xb, xc = f"{p.lower()}x", f"{p.lower()}n", f"{p.lower()}b", f"{p.lower()}c"
    return [("plv", f"M{p}R", (x, a, "VDD", "VDD"), "w=1u l=0.13u ng=1 m=1", "resets the ramp while the input is low"),
            ("nlv", f"M{p}S", (x, a, nx, "VSS"), "w=1u l=0.13u ng=1 m=1", ""),
            ("nlv", f"M{p}I", (nx, "VBN", "VSS", "VSS"), f"w=2u l=2u ng=1 m={nm}", f"{2*nm} uA from VBN"),
            ("mim", f"C{p}", (x, "VSS"), f"w={cx} l={cx} m=1", note),
            ("plv", f"M{p}DP", (xb, x, "VDD", "VDD"), f"w={P['dpw']} l=0.5u ng=1 m=1", "weak pull-up puts the threshold near the NMOS threshold, which tracks the slow corner"),
            ("nlv", f"M{p}DN", (xb, x, "VSS", "VSS"), f"w={P['dnw']} l=0.13u ng=1 m=1", ""),
            ] + inv(f"{p}K", xb, xc) + inv(f"{p}Y", xc, y)

def nand_buf(p, a, b, y, note="high while idle too, so the comparator inputs never float"):
    m, yb, yc = f"{p.lower()}m", f"{p.lower()}n", f"{p.lower()}c"
    return [("plv", f"M{p}P1", (yb, a, "VDD", "VDD"), "w=1u l=0.13u ng=1 m=1", ""),
            ("plv", f"M{p}P2", (yb, b, "VDD", "VDD"), "w=1u l=0.13u ng=1 m=1", ""),
            ("nlv", f"M{p}N1", (yb, a, m, "VSS"), "w=1u l=0.13u ng=1 m=1", ""),
            ("nlv", f"M{p}N2", (m, b, "VSS", "VSS"), "w=1u l=0.13u ng=1 m=1", "")] + inv(f"{p}K", yb, yc) + inv(f"{p}Y", yc, y, "4u", "2u", note)

def nor_buf(p, a, b, y):
    m, yb, yc = f"{p.lower()}m", f"{p.lower()}n", f"{p.lower()}c"
    return [("plv", f"M{p}P1", (m, a, "VDD", "VDD"), "w=2u l=0.13u ng=1 m=1", ""),
            ("plv", f"M{p}P2", (yb, b, m, "VDD"), "w=2u l=0.13u ng=1 m=1", ""),
            ("nlv", f"M{p}N1", (yb, a, "VSS", "VSS"), "w=0.5u l=0.13u ng=1 m=1", ""),
            ("nlv", f"M{p}N2", (yb, b, "VSS", "VSS"), "w=0.5u l=0.13u ng=1 m=1", "")] + inv(f"{p}K", yb, yc) + inv(f"{p}Y", yc, y, "4u", "2u", "drives five legs")

P = dict(cwl="1.6u", nwl=4, cpbl="2.2u", npbl=4, cset="2.2u", nset=4, ct="3.6u", nt=4, dpw="0.3u", dnw="1u")
P.update(dict(a.split("=") for a in sys.argv[2:]))
pins = [("SEN", "i"), ("VBN", "i"), ("WLUP", "i"), ("DONE0", "i"), ("DONE1", "i"), ("DONE2", "i"), ("DONE3", "i"),
        ("WLGO", "o"), ("EN", "o"), ("PBL", "o"), ("PRE", "o"), ("AZ", "o"), ("STB", "o"), ("LD", "o"),
        ("VDD", "b"), ("VSS", "b")]
groups = [
    ("Read enable buffer", inv("E1", "SEN", "senb", "4u", "2u") + inv("E2", "senb", "EN", "24u", "12u", "drives about 0.3 pF, most of it the legs' 50 fF charge-return MIMs")),
    ("Word-line tap", stage("W", "EN", "wlraw", P["cwl"], P["nwl"], "sets when the word line may rise") + inv("WB1", "wlraw", "wlrawb") + inv("WB2", "wlrawb", "WLGO", "2u", "1u")),
    ("Replica word line back to VDD", [
        ("nhv", "MWU", ("VDD", "WLUP", "wu", "VSS"), "w=0.6u l=0.45u ng=1 m=1", "thick oxide takes the VDDH swing and passes VDD once the line is past VDD plus a threshold"),
        ("nlv", "MWD", ("wu", "senb", "VSS", "VSS"), "w=0.5u l=0.13u ng=1 m=1", "")] + inv("WU1", "wu", "wub") + inv("WU2", "wub", "wlhigh")
        + stage("P", "wlhigh", "pbl_off", P["cpbl"], P["npbl"], "bit lines held while the word line finishes its edge")),
    ("Settle, then release", stage("S", "pbl_off", "pre_off", P["cset"], P["nset"], "settle with the sense nodes held") + inv("A1", "pre_off", "azb") + inv("A2", "azb", "az_off")),
    ("Comparator tap", stage("T", "az_off", "stbi", P["ct"], P["nt"], "development time before the comparators fire") + inv("TB1", "stbi", "stbib") + inv("TB2", "stbib", "STB", "4u", "2u", "drives ten comparators")),
    ("Phase outputs", nor_buf("PB", "senb", "pbl_off", "PBL") + nand_buf("PR", "EN", "pre_off", "PRE", "holds the sense nodes while idle and until the settle ends") + nand_buf("AZ", "EN", "az_off", "AZ")),
    ("All comparators decided", [
        ("plv", "MLP0", ("ldb", "DONE0", "VDD", "VDD"), "w=1u l=0.13u ng=1 m=1", ""),
        ("plv", "MLP1", ("ldb", "DONE1", "VDD", "VDD"), "w=1u l=0.13u ng=1 m=1", ""),
        ("plv", "MLP2", ("ldb", "DONE2", "VDD", "VDD"), "w=1u l=0.13u ng=1 m=1", ""),
        ("plv", "MLP3", ("ldb", "DONE3", "VDD", "VDD"), "w=1u l=0.13u ng=1 m=1", ""),
        ("nlv", "MLN0", ("ldb", "DONE0", "ld1", "VSS"), "w=2u l=0.13u ng=1 m=1", "four in series, so twice the width"),
        ("nlv", "MLN1", ("ld1", "DONE1", "ld2", "VSS"), "w=2u l=0.13u ng=1 m=1", ""),
        ("nlv", "MLN2", ("ld2", "DONE2", "ld3", "VSS"), "w=2u l=0.13u ng=1 m=1", ""),
        ("nlv", "MLN3", ("ld3", "DONE3", "VSS", "VSS"), "w=2u l=0.13u ng=1 m=1", "")] + inv("LO", "ldb", "LD", "4u", "2u", "loads twenty latch gates")),
]
write(sys.argv[1], "Read strobe (generated by xschem/strobe.py)", pins, groups)
