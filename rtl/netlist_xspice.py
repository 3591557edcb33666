#!/usr/bin/env python3
"""Map the synthesised column control onto XSPICE digital gates.

The column bench simulates the control logic as the gate netlist that Yosys wrote for the
kit's standard cells, one XSPICE primitive (or two, for the and-or cells) for each kit cell,
so that its events are solved inside ngspice and none is lost between simulators (design
review DR-10). Each kit cell keeps its instance and its nets; only its transistors are
replaced by its Boolean function. The subcircuit's pins are the module's ports in header
order, buses most significant bit first, a bus bit named NAME_I.

    netlist_xspice.py column_control.v --top column_control --out column_control.xspice
"""

import argparse
import re
import sys

from netlist_spice import NetlistError, parse_verilog_cells, spice_name

# kit cell -> list of (model, inputs, output) per primitive; '~' inverts an input,
# '@' names a node inside the cell. Functions from the kit's Verilog models.
GATES = {
    "a21o":   [("g_and", ["A1", "A2"], "@x"), ("g_or", ["@x", "B1"], "X")],
    "a21oi":  [("g_and", ["A1", "A2"], "@x"), ("g_nor", ["@x", "B1"], "Y")],
    "o21ai":  [("g_or", ["A1", "A2"], "@x"), ("g_nand", ["@x", "B1"], "Y")],
    "and2":   [("g_and", ["A", "B"], "X")],
    "and3":   [("g_and", ["A", "B", "C"], "X")],
    "and4":   [("g_and", ["A", "B", "C", "D"], "X")],
    "or2":    [("g_or", ["A", "B"], "X")],
    "or3":    [("g_or", ["A", "B", "C"], "X")],
    "or4":    [("g_or", ["A", "B", "C", "D"], "X")],
    "buf":    [("g_buf", ["A"], "X")],
    "inv":    [("g_inv", ["A"], "Y")],
    "nand2":  [("g_nand", ["A", "B"], "Y")],
    "nand2b": [("g_nand", ["~A_N", "B"], "Y")],
    "nand3":  [("g_nand", ["A", "B", "C"], "Y")],
    "nand4":  [("g_nand", ["A", "B", "C", "D"], "Y")],
    "nor2":   [("g_nor", ["A", "B"], "Y")],
    "nor2b":  [("g_nor", ["A", "~B_N"], "Y")],
    "nor3":   [("g_nor", ["A", "B", "C"], "Y")],
    "nor4":   [("g_nor", ["A", "B", "C", "D"], "Y")],
    "xor2":   [("g_xor", ["A", "B"], "X")],
    "xnor2":  [("g_xnor", ["A", "B"], "Y")],
}
# storage cells: rising-edge flop with active-low reset, latch open while GATE_N is low with
# active-low reset; both start at 0, the state the reset gives them
STORAGE = {
    "dfrbpq": ("g_dff", ["D", "CLK"], "RESET_B", "Q"),
    "dllrq":  ("g_latch", ["D", "~GATE_N"], "RESET_B", "Q"),
}
TIES = {"tiehi": ("g_high", "L_HI"), "tielo": ("g_low", "L_LO")}

# 20 ps a gate: about a kit gate's delay at tt with a light load, far below the 20 ns cycle
MODELS = """\
.model g_and d_and(rise_delay=20p fall_delay=20p input_load=0)
.model g_nand d_nand(rise_delay=20p fall_delay=20p input_load=0)
.model g_or d_or(rise_delay=20p fall_delay=20p input_load=0)
.model g_nor d_nor(rise_delay=20p fall_delay=20p input_load=0)
.model g_xor d_xor(rise_delay=20p fall_delay=20p input_load=0)
.model g_xnor d_xnor(rise_delay=20p fall_delay=20p input_load=0)
.model g_inv d_inverter(rise_delay=20p fall_delay=20p input_load=0)
.model g_buf d_buffer(rise_delay=20p fall_delay=20p input_load=0)
.model g_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=20p fall_delay=20p)
.model g_latch d_dlatch(data_delay=30p enable_delay=30p set_delay=30p reset_delay=30p ic=0
+ rise_delay=20p fall_delay=20p)
.model g_high d_pullup(load=0)
.model g_low d_pulldown(load=0)"""


def read_module(text, top):
    match = re.search(r"\bmodule\s+%s\s*\((.*?)\);(.*?)\bendmodule" % re.escape(top), text, re.S)
    if not match:
        raise NetlistError(f"no module {top}")
    header = [name.strip() for name in match.group(1).split(",") if name.strip()]
    body = match.group(2)
    widths = {}
    for _, rng, name in re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\])?\s*(\w+)\s*;", body, re.M):
        if rng:
            hi, lo = map(int, re.findall(r"\d+", rng))
            widths[name] = (hi, lo)
        else:
            widths[name] = None
    pins = []
    for name in header:
        if name not in widths:
            raise NetlistError(f"port {name} has no direction")
        if widths[name] is None:
            pins.append(name)
        else:
            hi, lo = widths[name]
            step = -1 if hi >= lo else 1
            pins += [f"{name}_{i}" for i in range(hi, lo + step, step)]
    cells = parse_verilog_cells(body, top)
    if not cells:
        raise NetlistError(f"module {top} has no kit cells")
    return pins, cells


def connect(pin, conns, typ, inst):
    invert = pin.startswith("~")
    name = pin.lstrip("~")
    if name not in conns:
        raise NetlistError(f"{inst} ({typ}): pin {name} is not connected")
    return ("~" if invert else "") + conns[name]


def convert(text, top, subckt):
    pins, cells = read_module(text, top)
    lines = [f"* {subckt}: {top} on XSPICE digital gates, written by rtl/netlist_xspice.py",
             f".subckt {subckt} " + " ".join(pins), MODELS]
    for typ, inst, connections in cells:
        conns = {pin: spice_name(net) for pin, net in connections.items()}
        base = re.sub(r"_\d+$", "", typ[len("sg13g2_"):]) if typ.startswith("sg13g2_") else typ
        name = "a" + re.sub(r"\W", "_", inst)
        used = set()
        if base in GATES:
            for k, (model, inputs, output) in enumerate(GATES[base]):
                ins = [f"{name}_{p[1:]}" if p.startswith("@") else connect(p, conns, typ, inst)
                       for p in inputs]
                out = f"{name}_{output[1:]}" if output.startswith("@") else connect(output, conns, typ, inst)
                used |= {p.lstrip("~") for p in inputs + [output] if not p.startswith("@")}
                tag = chr(ord("a") + k) if len(GATES[base]) > 1 else ""
                ins_text = ins[0] if len(ins) == 1 else "[" + " ".join(ins) + "]"
                lines.append(f"{name}{tag} {ins_text} {out} {model}")
        elif base in STORAGE:
            model, (data, clock), reset, out = STORAGE[base]
            lines.append(f"{name} {connect(data, conns, typ, inst)} {connect(clock, conns, typ, inst)} "
                         f"null ~{connect(reset, conns, typ, inst)} {connect(out, conns, typ, inst)} "
                         f"{name}_qb {model}")
            used |= {data, clock.lstrip("~"), reset, out}
        elif base in TIES:
            model, out = TIES[base]
            lines.append(f"{name} {connect(out, conns, typ, inst)} {model}")
            used |= {out}
        else:
            raise NetlistError(f"{inst}: kit cell {typ} has no XSPICE mapping")
        extra = set(conns) - used
        if extra:
            raise NetlistError(f"{inst} ({typ}): pins {sorted(extra)} are not mapped")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("--top", required=True)
    parser.add_argument("--subckt", help="subcircuit name (default: TOP_gates)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.verilog) as handle:
            text = convert(handle.read(), args.top, args.subckt or f"{args.top}_gates")
    except (OSError, NetlistError) as error:
        print(f"netlist_xspice: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
