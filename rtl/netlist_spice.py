#!/usr/bin/env python3
"""Kit cell stubs and SPICE check for the synthesised column control."""

import argparse
import re
import sys

SUPPLIES = ["VDD", "VSS"]


class NetlistError(Exception):
    pass


def read_text(path):
    with open(path) as handle:
        return handle.read()


def read_kit_spice(path):
    """Return {cell: [ports]} from the kit's .subckt lines."""
    cells = {}
    with open(path) as handle:
        for line in handle:
            tokens = line.split()
            if tokens and tokens[0].lower() == ".subckt":
                cells[tokens[1]] = tokens[2:]
    if not cells:
        raise NetlistError(f"{path}: no .subckt lines")
    return cells


def read_kit_directions(path):
    """Return {cell: {pin: direction}} from the kit's Verilog models."""
    text = read_text(path)
    directions = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\(.*?\);(.*?)\bendmodule", text, re.S):
        pins = {}
        for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]*);", match.group(2), re.M):
            for name in names.split(","):
                pins[name.strip()] = direction
        directions[match.group(1)] = pins
    return directions


def write_stubs(kit_spice, kit_verilog, out):
    """Write blackbox modules whose port order is the kit SPICE order."""
    cells = read_kit_spice(kit_spice)
    directions = read_kit_directions(kit_verilog)
    lines = []
    for cell, ports in cells.items():
        if ports[-2:] != SUPPLIES:
            raise NetlistError(f"{cell}: supplies are not the last two ports")
        signals = ports[:-2]
        if cell not in directions:
            raise NetlistError(f"{cell}: no Verilog model")
        missing = [pin for pin in signals if pin not in directions[cell]]
        if missing:
            raise NetlistError(f"{cell}: no direction for {missing}")
        lines.append("(* blackbox *)")
        lines.append(f"module {cell}({', '.join(signals)});")
        lines.extend(f"  {directions[cell][pin]} {pin};" for pin in signals)
        lines.append("endmodule")
        lines.append("")
    with open(out, "w") as handle:
        handle.write("\n".join(lines))


def spice_name(net):
    """Map a Verilog bit select a[3] to the SPICE name a_3."""
    match = re.fullmatch(r"\\?([A-Za-z_][\w$]*)(?:\s*\[(\d+)\])?", net.strip())
    if not match:
        raise NetlistError(f"net {net!r} is not a plain wire or bit")
    return match.group(1) if match.group(2) is None else f"{match.group(1)}_{match.group(2)}"


def parse_verilog_cells(body, where):
    """Return [(type, name, {pin: net})] of a module body, in file order."""
    cells = []
    pattern = r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);"
    for cell_type, name, pins in re.findall(pattern, body, re.M | re.S):
        if cell_type in ("input", "output", "inout", "wire", "assign"):
            continue
        connections = dict(re.findall(r"\.(\w+)\(([^()]*)\)", pins))
        if not connections:
            raise NetlistError(f"{name}: no named connections")
        cells.append((cell_type, name, connections))
    if re.search(r"^\s*assign\b", body, re.M):
        raise NetlistError(f"{where}: assign left in the netlist (port tied to port or constant)")
    return cells


def read_verilog_cells(path):
    """Return [(type, name, {pin: net})] in file order."""
    text = read_text(path)
    body = re.search(r"\bmodule\s+\w+\s*\(.*?\);(.*)\bendmodule", text, re.S)
    if not body:
        raise NetlistError(f"{path}: no module")
    return parse_verilog_cells(body.group(1), path)


def read_yosys_spice(path, top):
    """Return (header ports, [(name, nodes, type)]) of the subcircuit top."""
    header = None
    calls = []
    inside = False
    with open(path) as handle:
        for line in handle:
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            keyword = tokens[0].lower()
            if keyword == ".subckt" and tokens[1] == top:
                header = tokens[2:]
                inside = True
            elif keyword == ".ends":
                inside = False
            elif inside and tokens[0][0] in "Xx":
                calls.append((tokens[0], tokens[1:-1], tokens[-1]))
            elif inside:
                raise NetlistError(f"{path}: unparsed line {line.strip()!r}")
    if header is None:
        raise NetlistError(f"{path}: no subcircuit {top}")
    return header, calls


def expand_ports(spec):
    """Expand 'clk ra[3:0]' to ['clk', 'ra_0', 'ra_1', 'ra_2', 'ra_3']."""
    ports = []
    for item in spec.split():
        match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", item)
        if match:
            high, low = int(match.group(2)), int(match.group(3))
            ports.extend(f"{match.group(1)}_{bit}" for bit in range(low, high + 1))
        elif re.fullmatch(r"\w+", item):
            ports.append(item)
        else:
            raise NetlistError(f"port {item!r} not understood")
    return ports


def finish(raw_spice, verilog, kit_spice, top, port_spec, out, cells_out):
    """Check every call against the kit order and write the final subcircuit."""
    kit = read_kit_spice(kit_spice)
    header, calls = read_yosys_spice(raw_spice, top)
    cells = read_verilog_cells(verilog)
    if not calls:
        raise NetlistError(f"{raw_spice}: no cell calls")
    if len(calls) != len(cells):
        raise NetlistError(f"{len(calls)} SPICE calls but {len(cells)} Verilog cells")

    expected = expand_ports(port_spec)
    got = [spice_name(port.replace(".", "[", 1) + "]") if "." in port else port for port in header]
    if got != expected[: len(got)] or len(got) != len(expected):
        raise NetlistError(f"subcircuit ports {got} differ from {expected}")

    lines = [f".subckt {top} {' '.join(expected + SUPPLIES)}"]
    used = {}
    names = {}
    for (call, nodes, cell_type), (verilog_type, name, connections) in zip(calls, cells):
        if cell_type != verilog_type:
            raise NetlistError(f"{call} is {cell_type} but Verilog cell {name} is {verilog_type}")
        if cell_type not in kit:
            raise NetlistError(f"{call}: {cell_type} is not a kit cell")
        order = kit[cell_type][:-2]
        if kit[cell_type][-2:] != SUPPLIES:
            raise NetlistError(f"{cell_type}: supplies are not the last two kit ports")
        if set(connections) != set(order):
            raise NetlistError(f"{name}: pins {sorted(connections)} differ from kit {order}")
        wanted = [spice_name(connections[pin]) for pin in order]
        for pin in order:
            net = connections[pin].strip()
            if names.setdefault(spice_name(net), net) != net:
                raise NetlistError(f"nets {net} and {names[spice_name(net)]} share a SPICE name")
        renamed = [spice_name(node.replace(".", "[", 1) + "]") if "." in node else node for node in nodes]
        if renamed != wanted:
            raise NetlistError(f"{call} ({cell_type}) nodes {renamed} differ from kit order {wanted}")
        if any(node in SUPPLIES for node in renamed):
            raise NetlistError(f"{call} ({cell_type}) ties a signal pin to a supply")
        used[cell_type] = used.get(cell_type, 0) + 1
        lines.append(f"{call} {' '.join(renamed + SUPPLIES)} {cell_type}")
    lines.append(f".ends {top}")

    with open(out, "w") as handle:
        handle.write(f"* {top} gate netlist\n")
        handle.write("\n".join(lines) + "\n")
    with open(cells_out, "w") as handle:
        handle.write("".join(f"{cell}\n" for cell in sorted(used)))
    print(f"{top}: {len(calls)} cells of {len(used)} kinds, port order checked")
    return used


def trim_sdf(source, out):
    """Drop the top-level interconnect block and header corners that Icarus rejects."""
    text = read_text(source)
    cells = [match.start() for match in re.finditer(r"\(CELL\s", text)]
    top = text.find('(CELLTYPE "column_control")')
    if top < 0 or "(IOPATH" not in text:
        raise NetlistError(f"{source}: no top cell or no IOPATH delays")
    start = max(position for position in cells if position < top)
    following = [position for position in cells if position > top]
    if not following:
        raise NetlistError(f"{source}: no cell after the top block")
    end = following[0]
    text = text[:start] + text[end:]
    text = re.sub(r"^\s*\((VOLTAGE|PROCESS|TEMPERATURE) [^)]*\)\n", "", text, flags=re.M)
    with open(out, "w") as handle:
        handle.write(text)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    stubs = commands.add_parser("stubs")
    stubs.add_argument("kit_spice")
    stubs.add_argument("kit_verilog")
    stubs.add_argument("out")
    check = commands.add_parser("finish")
    check.add_argument("raw_spice")
    check.add_argument("verilog")
    check.add_argument("kit_spice")
    check.add_argument("--top", required=True)
    check.add_argument("--ports", required=True)
    check.add_argument("--out", required=True)
    check.add_argument("--cells", required=True)
    sdf = commands.add_parser("sdf")
    sdf.add_argument("source")
    sdf.add_argument("out")
    args = parser.parse_args(argv)
    try:
        if args.command == "stubs":
            write_stubs(args.kit_spice, args.kit_verilog, args.out)
        elif args.command == "sdf":
            trim_sdf(args.source, args.out)
        else:
            finish(args.raw_spice, args.verilog, args.kit_spice, args.top, args.ports, args.out, args.cells)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
