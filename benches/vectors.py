#!/usr/bin/env python3
# Column bench vectors
"""Writes the pin vectors and the expected reads of the column benches.

Each bench gets NAME.vec, a d_source file with the bits CLK RA0..3 CA0..3 RE W0 W1 WW,
and NAME.expect, one line per read: sample time in s, row, expected state, label.
A line with row -1 expects the outputs to hold that state from the line before it.
The pins change on the falling edge of CLK, half a cycle before the rising edge that
samples them.
"""
import argparse
import os

PERIOD = 20e-9
START = 100e-9
ROWS = 16
PLANTED = {5: "L", 6: "U", 9: "H"}
WEAK_ROW = 12


class Program:
    def __init__(self):
        self.start = START
        self.cycles = []          # pin dict per cycle
        self.reads = []           # (cycle, row, state, label)

    def quiet(self, time):
        """Starts the first cycle later, with CLK held low."""
        self.start = START + time

    def idle(self, count=1):
        for _ in range(count):
            self.cycles.append(dict(re=0, w0=0, w1=0, ww=0, row=0))

    def write(self, row, bit, weak=False):
        pins = dict(re=0, w0=int(bit == 0), w1=int(bit == 1), ww=int(weak), row=row)
        self.cycles += [pins, dict(pins)]

    def read(self, row, state, label=""):
        self.reads.append((len(self.cycles), row, state, label))
        self.cycles.append(dict(re=1, w0=0, w1=0, ww=0, row=row))

    def hold(self, state, label):
        """Expects the outputs of the last cycle to still show state."""
        self.reads.append((len(self.cycles) - 1, -1, state, label))

    def pins(self, label, **pins):
        pins.setdefault("row", 0)
        for key in ("re", "w0", "w1", "ww"):
            pins.setdefault(key, 0)
        self.cycles.append(pins)

    def vectors(self):
        lines = []
        for k, pins in enumerate(self.cycles):
            rise = self.start + k * PERIOD
            bits = [pins["row"] >> i & 1 for i in range(4)] + [0, 0, 0, 0]
            bits += [pins["re"], pins["w0"], pins["w1"], pins["ww"]]
            lines.append((rise - PERIOD / 2, [0] + bits))
            lines.append((rise, [1] + bits))
        end = self.start + len(self.cycles) * PERIOD
        lines.append((end - PERIOD / 2, [0] + [0] * 12))
        text = []
        for time, bits in lines:
            text.append(f"{time:.4e} " + " ".join(f"{b}s" for b in bits))
        return "\n".join(text) + "\n", end + PERIOD / 2

    def expect(self):
        return "".join(f"{self.start + k * PERIOD + 0.95 * PERIOD:.4e} {row} {state} {label}\n"
                       for k, row, state, label in self.reads)


def cell_state(row, data):
    return PLANTED.get(row, "1" if data else "0")


def column_program():
    prog = Program()
    # Let the sense bias settle (about 1 us at the slow corner) before the first read.
    prog.quiet(400e-9)
    prog.idle(1)

    # checkerboard, then window read
    for row in range(ROWS):
        prog.write(row, row % 2)
    for row in range(ROWS):
        prog.read(row, cell_state(row, row % 2), "checkerboard")

    # weak write of the complement, then reread
    for row in range(ROWS):
        prog.write(row, 1 - row % 2, weak=True)
    for row in range(ROWS):
        data = row % 2
        if row == WEAK_ROW:
            data = 1 - data
        prog.read(row, cell_state(row, data), "after weak write")
    return prog


def settle_and_read(prog):
    """Waits for the bias, then reads back to back in every order of the flags."""
    # The sense bias takes about 1 us to settle at the slow corner.
    prog.quiet(1100e-9)
    prog.read(6, "U", "first read")
    prog.read(9, "H", "U then H")
    prog.read(6, "U", "H then U")
    prog.read(5, "L", "U then L")
    prog.read(6, "U", "L then U")
    prog.read(9, "H", "U then H")
    prog.read(0, "0", "H then 0")
    prog.read(1, "1", "0 then 1")


def read_program():
    prog = Program()
    settle_and_read(prog)
    return prog


def orders_program():
    prog = Program()
    settle_and_read(prog)

    # W1 into the H cell, then a P cell and the weak cell on the next cycle
    prog.write(9, 1)
    prog.read(10, "0", "right after W1 into H")
    prog.write(9, 1)
    prog.read(12, "0", "weak cell right after W1 into H")

    # illegal enables after an H read: no read, no write, outputs held
    prog.read(9, "H", "before illegal enables")
    prog.pins("RE with W0", re=1, w0=1, row=1)
    prog.hold("H", "held through RE with W0")
    prog.pins("RE with W1", re=1, w1=1, row=0)
    prog.hold("H", "held through RE with W1")
    prog.pins("W0 with W1", w0=1, w1=1, row=1)
    prog.hold("H", "held through W0 with W1")
    prog.pins("RE with W0 and W1", re=1, w0=1, w1=1, row=0)
    prog.hold("H", "held through RE with W0 and W1")

    # the cells under the illegal enables kept their states
    prog.read(1, "1", "AP cell not written")
    prog.read(0, "0", "P cell not written")
    return prog


PROGRAMS = {"column": column_program, "read": read_program, "orders": orders_program}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(PROGRAMS))
    parser.add_argument("--out", default="tests/cases")
    args = parser.parse_args()
    prog = PROGRAMS[args.bench]()
    vec, stop = prog.vectors()
    head = f"* generated by benches/vectors.py {args.bench}; stop time {stop:.4e} s\n"
    with open(os.path.join(args.out, args.bench + ".vec"), "w") as f:
        f.write(head + vec)
    with open(os.path.join(args.out, args.bench + ".expect"), "w") as f:
        f.write(head.replace("*", "#", 1) + prog.expect())
    print(f"{args.bench}: {len(prog.cycles)} cycles, {len(prog.reads)} reads, stop {stop * 1e9:.0f} ns")


if __name__ == "__main__":
    main()
