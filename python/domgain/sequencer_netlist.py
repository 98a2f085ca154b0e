# ============================================================================
# sequencer_netlist.py   Yosys JSON netlist to an ngspice subcircuit
# ============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = ("vdd", "vss")

# Subcircuit ports of domgain_sequencer, which the column harnesses follow:
# name, direction and width, buses most significant bit first. Yosys does not
# keep the declaration order of the RTL, so the order is fixed and checked here.
SEQUENCER_PORTS = (
    ("CLK",       "input",  1),
    ("RST_N",     "input",  1),
    ("REQ",       "input",  1),
    ("WE",        "input",  1),
    ("ADDR",      "input",  4),
    ("WDATA",     "input",  2),
    ("MARGIN",    "input",  1),
    ("rest",      "input",  1),
    ("bit1",      "input",  1),
    ("bit0",      "input",  1),
    ("RDATA",     "output", 2),
    ("VALID",     "output", 1),
    ("CMP",       "output", 1),
    ("sel",       "output", 16),
    ("go",        "output", 1),
    ("write_en",  "output", 1),
    ("margin_en", "output", 1),
    ("t",         "output", 3),
)


class NetlistError(Exception):
    """The netlist or the cell library cannot be turned into a trustworthy SPICE netlist."""


# ----------------------------------------------------------------------------
# Cell library
# ----------------------------------------------------------------------------

def read_library(path):
    """{cell: [pins]} from the .subckt lines of a SPICE library, supplies left off."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"cell library {path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 4:
            raise NetlistError(f"{path}: short .subckt line '{line.strip()}'")
        name, pins = words[1], [word for word in words[2:] if "=" not in word]
        if tuple(pin.lower() for pin in pins[-2:]) != SUPPLIES:
            raise NetlistError(f"{path}: {name} does not end its pins with VDD VSS")
        if name in cells:
            raise NetlistError(f"{path}: {name} is defined twice")
        cells[name] = pins[:-2]
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    return cells


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def spice_name(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lstrip("\\").lower()).strip("_") or "net"


def port_bits(name, port):
    """(node name, bit id) of a port, most significant bit first."""
    bits = port["bits"]
    if len(bits) == 1:
        return [(name, bits[0])]
    offset = port.get("offset", 0)
    indices = [offset + k for k in range(len(bits))]
    if port.get("upto", 0):
        pairs = list(zip(indices, bits))
    else:
        pairs = list(zip(indices, bits))[::-1]
    return [(f"{name}{index}", bit) for index, bit in pairs]


def convert(design, library, top, order=None):
    """Ports and instance lines of a SPICE subcircuit for module top of a Yosys JSON design.

    order lists the ports in subcircuit order, each a name or a (name, direction, width)
    tuple, and must name every port exactly once; without it the netlist's own order is kept."""
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"the netlist holds no module {top}")
    module = modules[top]
    if not isinstance(module.get("ports"), dict) or not isinstance(module.get("cells"), dict):
        raise NetlistError(f"module {top} has no ports or no cells")

    found = module["ports"]
    if order is not None:
        expected = [entry if isinstance(entry, tuple) else (entry, None, None) for entry in order]
        order = [name for name, _, _ in expected]
        missing, extra = sorted(set(found) - set(order)), sorted(set(order) - set(found))
        if missing or extra or len(order) != len(set(order)):
            raise NetlistError(f"module {top} has the ports {', '.join(found)}, not those of the fixed order "
                               f"(missing {', '.join(missing) or 'none'}, extra {', '.join(extra) or 'none'})")
        for name, direction, width in expected:
            port = found[name]
            if direction is not None and port.get("direction") != direction:
                raise NetlistError(f"port {name} is an {port.get('direction')}, the fixed order has an {direction}")
            if width is not None and len(port.get("bits", [])) != width:
                raise NetlistError(f"port {name} has {len(port.get('bits', []))} bits, the fixed order has {width}")
    else:
        order = list(found)

    # ports name their nets first
    names, ports, taken = {}, [], set(SUPPLIES)
    for name in order:
        port = found[name]
        if port.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {name} is neither input nor output")
        for node, bit in port_bits(spice_name(name), port):
            if not isinstance(bit, int):
                raise NetlistError(f"port {node} is tied to the constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node} are the same net")
            if node in taken:
                raise NetlistError(f"port name {node} is used twice")
            names[bit] = node
            taken.add(node)
            ports.append(node)

    # then the design's own names, then numbers
    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        bits = net.get("bits", [])
        for k, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                node = spice_name(name) + (f"_{k + net.get('offset', 0)}" if len(bits) > 1 else "")
                while node in taken:
                    node += "_"
                names[bit] = node
                taken.add(node)

    def node_of(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to the constant {bit}; map constants to tie cells")
        if bit not in names:
            node = f"n{bit}"
            while node in taken:
                node += "_"
            names[bit] = node
            taken.add(node)
        return names[bit]

    lines, instances = [], set()
    for name, cell in module["cells"].items():
        kind = cell.get("type", "")
        if kind not in library:
            raise NetlistError(f"cell {name} is of type {kind or '(none)'}, which the library does not hold")
        pins = library[kind]
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise NetlistError(f"cell {name} ({kind}) connects {', '.join(unknown)}, which {kind} does not have")
        nodes = []
        for pin in pins:
            if pin not in connections:
                if directions.get(pin) != "output":
                    raise NetlistError(f"cell {name} ({kind}) leaves its input {pin} open")
                nodes.append(f"open_{spice_name(name)}_{pin}")
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {name} ({kind}) has {len(bits)} bits on pin {pin}")
            nodes.append(node_of(bits[0], f"{name}.{pin}"))
        instance = "X" + spice_name(name)
        while instance in instances:
            instance += "_"
        instances.add(instance)
        lines.append(" ".join([instance] + nodes + list(SUPPLIES) + [kind]))

    return ports, lines


def write(ports, lines, top, source, output):
    rule = "* " + "=" * 76
    header = [
        rule,
        f"* {Path(output).name}   {top} in sg13g2_stdcell cells",
        rule,
        "",
        f"* written from {source} by domgain.sequencer_netlist; do not edit",
        "* bus bits are separate ports named NAME<bit>, most significant first:",
    ]
    row = "*  "
    for node in ports + list(SUPPLIES):
        if len(row) + len(node) > 78:
            header.append(row.rstrip())
            row = "*  "
        row += node + " "
    header.append(row.rstrip())
    body = wrap([".subckt", top] + ports + list(SUPPLIES)) + lines + [f".ends {top}"]
    return "\n".join(header + [""] + body) + "\n"


def wrap(words, width=100):
    """SPICE lines of at most width characters, continued with '+'."""
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    return lines + [line]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON netlist to an ngspice subcircuit")
    parser.add_argument("json")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--top", default="domgain_sequencer")
    args = parser.parse_args(argv)
    try:
        try:
            design = json.loads(Path(args.json).read_text())
        except (OSError, ValueError) as error:
            raise NetlistError(f"{args.json} is not a readable JSON netlist ({error})") from None
        order = SEQUENCER_PORTS if args.top == "domgain_sequencer" else None
        ports, lines = convert(design, read_library(args.library), args.top, order)
    except NetlistError as error:
        sys.exit(f"sequencer_netlist: {error}")
    Path(args.output).write_text(write(ports, lines, args.top, args.json, args.output))
    print(f"sequencer_netlist: {len(lines)} cells, {len(ports)} ports into {args.output}")


if __name__ == "__main__":
    main()
