# ============================================================================
# core_wires.py   wire loads of the drawn column core, from its extraction
# ============================================================================

"""The capacitance that the drawn core's wiring adds to each line between
its leaves, for the column benches that simulate the leaves extracted one
by one.

A line N of the core joins pins of several leaves. Its wiring is what the
whole core's extraction puts on N less what the leaves' own extractions put
on those pins:

    C_wire(N) = sum of C touching N in the core
                - sum over the pins p on N of (sum of C touching p in its leaf)

A capacitor between two different nets counts fully on each of them, so the
coupling of the routing to its neighbours is taken as capacitance to ground;
a capacitor with both ends on N counts nothing. The MIM devices are circuit
elements in both views and are not counted.

    python -m domgain.core_wires EXTRACTED_FOLDER SCHEMATIC ESTIMATES OUTPUT

EXTRACTED_FOLDER holds column_core.spice and one CELL.spice a leaf;
SCHEMATIC is cells/column_core.spice, which says which leaf pins each line
joins; ESTIMATES is the JSON that layout/core.py writes with -rd wires=...,
of which only the row lines over the macro's other columns are used, as
they are not drawn here.
"""

import json
import re
import sys
from collections import defaultdict
from pathlib import Path

TOP = "column_core"
DATA_ROWS = 16

# lines of the core, each a parameter c_NAME of the include
LINES = ("wbl", "rbl", "rblr", "wblr0", "wblr1", "wblr2", "wwlr", "pch_b", "wwl_en", "rwl_en",
         "rsl_en", "rsl_r", "sae", "ref_en0", "ref_en1", "ref_en2")
ROW_LINES = ("wwl", "rwl", "rsl", "sel")
MACRO_LINES = ("wwl", "rwl", "rsl")

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)F?$")


class WireError(Exception):
    """The netlists do not give every line's wiring."""


def logical_lines(text):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WireError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [instance or element lines])} of a netlist."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise WireError(f"subcircuit {current} is not closed")
            current = words[1]
            found[current] = (words[2:], [])
        elif head == ".ends":
            if current is None:
                raise WireError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise WireError(f"subcircuit {current} is not closed")
    return found


def number(word):
    """A SPICE number with its scale suffix, or None when it is garbled."""
    found = VALUE.match(word)
    return float(found.group(1)) * SCALE[found.group(2)] if found else None


def farads(word):
    value = number(word)
    if value is None:
        raise WireError(f"capacitance {word!r} is garbled")
    return value


def net_capacitance(elements):
    """{net: farads} of every parasitic capacitor touching the net."""
    total = defaultdict(float)
    for words in elements:
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise WireError(f"capacitor {words[0]} has no value")
        first, second, value = words[1], words[2], farads(words[3])
        if first != second:
            total[first] += value
            total[second] += value
    return total


def schematic_cells(path):
    """({name: (ports, body)} of the schematic, names of the leaves that it includes)."""
    path = Path(path)
    text = path.read_text()
    cells = subcircuits(text)
    if TOP not in cells:
        raise WireError(f"the schematic has no subcircuit {TOP}")
    leaves = set()
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".include":
            included = path.parent / words[1].strip("'\"")
            if not included.is_file():
                raise WireError(f"{included}, included by the schematic, is missing")
            for name, cell in subcircuits(included.read_text()).items():
                cells[name] = cell
                leaves.add(name)
    return cells, leaves


def pins_on_lines(cells, leaves):
    """{line of the top cell: [(leaf, pin), ...]} from the schematic's hierarchy."""
    joined = defaultdict(list)

    def walk(name, nets):
        ports, body = cells[name]
        for words in body:
            if words[0][0] not in "xX":
                continue
            params = [word for word in words[1:] if "=" in word]
            if params:
                raise WireError(f"instance {words[0]} of the schematic has parameters")
            *connections, child = words[1:]
            if child not in cells:
                raise WireError(f"instance {words[0]} is of {child}, which the schematic does not define")
            child_ports = cells[child][0]
            if len(connections) != len(child_ports):
                raise WireError(f"instance {words[0]} has {len(connections)} nets for {len(child_ports)} pins")
            outer = [nets.get(net) for net in connections]
            if child in leaves:
                for port, net in zip(child_ports, outer):
                    if net is not None:
                        joined[net].append((child, port))
            else:
                walk(child, {port: net for port, net in zip(child_ports, outer) if net is not None})

    walk(TOP, {port: port for port in cells[TOP][0]})
    return joined


def leaf_pin_capacitance(folder, names):
    """{leaf: {pin: farads}} from each leaf's own extraction."""
    found = {}
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise WireError(f"{path} is missing; run signoff extract first")
        cells = subcircuits(path.read_text())
        if name not in cells:
            raise WireError(f"{path} has no subcircuit {name}")
        ports, body = cells[name]
        total = net_capacitance(body)
        found[name] = {port: total.get(port, 0.0) for port in ports}
    return found


def wire_loads(folder, schematic, lines=None):
    """{line: farads of wiring} for the given lines, by default the core's lines
    and the row lines of every data row."""
    path = Path(folder) / f"{TOP}.spice"
    if not path.is_file():
        raise WireError(f"{path} is missing; run signoff extract first")
    core = subcircuits(path.read_text())
    if TOP not in core:
        raise WireError(f"{path} has no subcircuit {TOP}")
    core_total = net_capacitance(core[TOP][1])
    pins = pins_on_lines(*schematic_cells(schematic))
    used = sorted({leaf for joined in pins.values() for leaf, _ in joined})
    pin_caps = leaf_pin_capacitance(folder, used)
    wanted = lines or list(LINES) + [f"{name}{row}" for name in ROW_LINES for row in range(DATA_ROWS)]
    loads = {}
    for line in wanted:
        if line not in pins:
            raise WireError(f"no leaf pin is on line {line}")
        if line not in core_total:
            raise WireError(f"the core's extraction has no capacitance on line {line}")
        missing = [f"{leaf}.{pin}" for leaf, pin in pins[line] if pin not in pin_caps[leaf]]
        if missing:
            raise WireError("the leaves' extractions have no pin " + ", ".join(missing))
        loads[line] = core_total[line] - sum(pin_caps[leaf][pin] for leaf, pin in pins[line])
    return loads


def table(loads, estimates):
    """[(parameter, femtofarads)] of the include, in its order."""
    rows = [(line, loads[line] * 1e15) for line in LINES]
    for name in ROW_LINES:
        rows.append((f"{name}_row", sum(loads[f"{name}{row}"] for row in range(DATA_ROWS)) * 1e15 / DATA_ROWS))
    for name in MACRO_LINES:
        key = f"{name}_macro"
        if key not in estimates:
            raise WireError(f"the layout's estimates give no {key}")
        rows.append((key, float(estimates[key])))
    low = [(name, value) for name, value in rows if value < 0]
    if low:
        raise WireError("negative wiring on " + ", ".join(f"{name} ({value:.2f} fF)" for name, value in low))
    return rows


def include_text(rows, estimates):
    lines = ["* " + "=" * 76,
             "* core_wires.spice   wire loads of the drawn column core",
             "* " + "=" * 76,
             "",
             "* Generated by python/domgain/core_wires.py (make wires) from the whole",
             "* core's extraction less the leaves' own: the wiring of each line between",
             "* the leaves, its coupling to other nets taken as capacitance to ground.",
             "* Row lines are the mean of the sixteen data rows. The macro lines are the",
             "* layout script's estimate for %d further column pitches of %.2f um in"
             % (estimates.get("macro_columns", 0), estimates.get("column_pitch_um", 0.0)),
             "* Metal3, as the other columns are not drawn.",
             ""]
    lines += [".param %-12s = %.3ff" % ("c_" + name, value) for name, value in rows]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    folder, schematic, estimates, output = argv
    try:
        try:
            found = json.loads(Path(estimates).read_text())
        except json.JSONDecodeError as error:
            raise WireError(f"{estimates} is garbled: {error}") from None
        rows = table(wire_loads(folder, schematic), found)
    except (WireError, OSError) as error:
        print(f"core_wires: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(include_text(rows, found))
    for name, value in rows:
        print(f"  c_{name:12s} {value:8.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
