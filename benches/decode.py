#!/usr/bin/env python3
# Read decoding for the column benches
"""Decodes DOUT, FL, FU and FH at the expected read times and counts misclassified reads.

Usage: decode.py BENCH [--trace FILE] [--decided FILE] [--expect FILE] [--vectors FILE] [--log FILE]
The trace is ngspice wrdata output with a single time scale and vector names
(time, dout, fl, fu, fh, vdd), and the decided trace the same with (time, LD), the AND of the
four comparator decisions; the expect and vector files come from benches/vectors.py, and
the log is the run's ngspice log with its rusage lines. A read counts only if LD rose above
half the supply in the high half of its own cycle, because the latches otherwise hold the
previous read. A hold line (row -1) must show its state at every trace sample from the line
before it to its own time.
Prints one line per read, then 'errors = N', the cycle count and the run time.
Exits non-zero on any input it cannot read.
"""
import argparse
import os
import sys

BENCHES = ("column", "read", "orders")
STATES = ("L", "0", "U", "1", "H")
OUTPUTS = ("dout", "fl", "fu", "fh")


class DecodeError(Exception):
    pass


def read_trace(path):
    with open(path) as f:
        head = f.readline().split()
        names = [n.lower() for n in head]
        want = ["time"] + [f"v({o})" for o in OUTPUTS] + ["v(vdd)"]
        if names != want:
            raise DecodeError(f"{path}: columns {head}, expected {want}")
        rows = []
        for number, line in enumerate(f, start=2):
            fields = line.split()
            if len(fields) != len(want):
                raise DecodeError(f"{path}:{number}: {len(fields)} fields, expected {len(want)}")
            try:
                rows.append([float(x) for x in fields])
            except ValueError:
                raise DecodeError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise DecodeError(f"{path}: no samples")
    for a, b in zip(rows, rows[1:]):
        if b[0] < a[0]:
            raise DecodeError(f"{path}: time goes back at {b[0]:.4e} s")
    return rows


def read_decided(path):
    with open(path) as f:
        head = f.readline().split()
        if len(head) != 2 or head[0].lower() != "time":
            raise DecodeError(f"{path}: columns {head}, expected time and one decision")
        rows = []
        for number, line in enumerate(f, start=2):
            fields = line.split()
            if len(fields) != 2:
                raise DecodeError(f"{path}:{number}: {len(fields)} fields, expected 2")
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise DecodeError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise DecodeError(f"{path}: no samples")
    return rows


def decided_in(decided, start, end, threshold):
    """True when the decision trace rises above threshold between start and end."""
    if start < decided[0][0] or end > decided[-1][0]:
        raise DecodeError(f"decision window {start:.4e} to {end:.4e} s lies outside the trace")
    values = [v for t, v in decided if start <= t <= end]
    for edge in (start, end):
        for (t0, v0), (t1, v1) in zip(decided, decided[1:]):
            if t0 <= edge <= t1:
                values.append(v0 if t1 == t0 else v0 + (edge - t0) / (t1 - t0) * (v1 - v0))
                break
    return max(values) > threshold


def read_expect(path):
    reads = []
    with open(path) as f:
        for number, line in enumerate(f, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split(None, 3)
            if len(fields) < 3 or fields[2] not in STATES:
                raise DecodeError(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                reads.append((float(fields[0]), int(fields[1]), fields[2],
                              fields[3].strip() if len(fields) > 3 else ""))
            except ValueError:
                raise DecodeError(f"{path}:{number}: cannot read '{line.strip()}'")
    if not reads:
        raise DecodeError(f"{path}: no reads")
    return reads


def sample(rows, time):
    if time < rows[0][0] or time > rows[-1][0]:
        raise DecodeError(f"read at {time:.4e} s lies outside the trace")
    for a, b in zip(rows, rows[1:]):
        if a[0] <= time <= b[0]:
            if b[0] == a[0]:
                return b[1:]
            share = (time - a[0]) / (b[0] - a[0])
            return [x + share * (y - x) for x, y in zip(a[1:], b[1:])]
    raise DecodeError(f"no sample at {time:.4e} s")


def state_of(levels):
    """Maps the four output bits to a state, or None for a code the decode table never gives."""
    dout, fl, fu, fh = levels
    code = (dout, fl, fu, fh)
    table = {(0, 1, 0, 0): "L", (0, 0, 0, 0): "0", (0, 0, 1, 0): "U", (1, 0, 1, 0): "U",
             (1, 0, 0, 0): "1", (1, 0, 0, 1): "H"}
    return table.get(code)


def count_cycles(path):
    """Counts the rising CLK edges of a d_source vector file."""
    cycles = 0
    with open(path) as f:
        for number, line in enumerate(f, start=1):
            if not line.strip() or line.startswith("*"):
                continue
            fields = line.split()
            if len(fields) < 2 or fields[1] not in ("0s", "1s"):
                raise DecodeError(f"{path}:{number}: cannot read '{line.strip()}'")
            cycles += fields[1] == "1s"
    if cycles == 0:
        raise DecodeError(f"{path}: no clock edge")
    return cycles


def run_seconds(path):
    """Returns the simulation time that ngspice's rusage printed in the run log."""
    seconds = None
    with open(path, errors="replace") as f:
        for line in f:
            if line.startswith(("Total elapsed time (seconds)", "Total CPU time (seconds)")):
                try:
                    seconds = float(line.split("=")[1])
                except (IndexError, ValueError):
                    raise DecodeError(f"{path}: cannot read '{line.strip()}'")
    if seconds is None:
        raise DecodeError(f"{path}: no run time from rusage")
    return seconds


def level_state(time, values):
    vdd = values[4]
    if vdd <= 0:
        raise DecodeError(f"no supply at {time:.4e} s")
    levels = []
    for v in values[:4]:
        if v > 0.7 * vdd:
            levels.append(1)
        elif v < 0.3 * vdd:
            levels.append(0)
        else:
            levels.append(None)
    return state_of(levels) if None not in levels else None


def first_change(rows, start, end, want):
    """Returns the first sample after start and up to end whose state is not want, or None."""
    for row in rows:
        if start < row[0] <= end:
            got = level_state(row[0], row[1:])
            if got != want:
                return row[0], got
    return None


PERIOD = 20e-9
READ_AT = 0.95


def decode(rows, reads, decided=None):
    results = []
    previous = None
    for time, row, want, label in reads:
        got = level_state(time, sample(rows, time))

        # check that every comparator decided in the read's own high half
        if row >= 0 and decided is not None:
            start = time - READ_AT * PERIOD
            vdd = sample(rows, time)[4]
            if not decided_in(decided, start, start + PERIOD / 2, 0.5 * vdd):
                got = None
                label = f"{label} (comparators undecided)"

        # check a hold over the whole stretch since the line before it
        if row < 0:
            if previous is None:
                raise DecodeError(f"hold at {time:.4e} s has no read before it")
            change = first_change(rows, previous, time, want)
            if change:
                got = change[1]
                label = f"{label} (changed at {change[0] * 1e9:.2f} ns)"
        results.append((time, row, want, got, label))
        previous = time
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--trace")
    parser.add_argument("--decided")
    parser.add_argument("--expect")
    parser.add_argument("--vectors")
    parser.add_argument("--log")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    trace = args.trace or os.path.join(folder, args.bench + ".trace")
    decided_trace = args.decided or os.path.join(folder, "decided.trace")
    expect = args.expect or os.path.join("tests", "cases", args.bench + ".expect")
    vectors = args.vectors or os.path.join("tests", "cases", args.bench + ".vec")
    log = args.log or os.path.join(folder, "run.log")
    try:
        rows = read_trace(trace)
        decided = read_decided(decided_trace)
        reads = read_expect(expect)
        results = decode(rows, reads, decided)
        cycles = count_cycles(vectors)
        seconds = run_seconds(log)
    except (OSError, DecodeError) as err:
        print(f"decode: {err}", file=sys.stderr)
        return 2
    errors = 0
    for time, row, want, got, label in results:
        ok = got == want
        errors += not ok
        kind = "hold" if row < 0 else "read"
        print(f"{kind} at {time * 1e9:8.1f} ns row {row:2d}: expected {want}, got {got or 'invalid'}"
              f"{'' if ok else '  MISS'}  {label}")
    print(f"reads = {len(results)}")
    print(f"errors = {errors}")
    print(f"cycles = {cycles}")
    print(f"run_s = {seconds:.0f}")
    print(f"run_s_per_cycle = {seconds / cycles:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
