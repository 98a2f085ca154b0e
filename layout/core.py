# ============================================================================
# core.py   column core of domgain drawn with the kit's PCells
# ============================================================================

# Run as: klayout -zz -r layout/core.py -rd out=build/gds
#
# Each leaf block is one row of devices. Every source and drain strip and
# every gate rises on its own Metal2 stub to a Metal3 track of its net above
# the row, and strips on the row's own supply drop in Metal1 to the tap rail
# below it. The MIM capacitors lie over the row on Metal5 and TopMetal1.
# Device sizes come from the schematics in cells/, so the two cannot drift.

import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = globals().get("out") or os.path.join(ROOT, "build", "gds")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                         "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),
    "nSD":       (7, 0),   "pSD":       (14, 0),  "NWell":     (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1":    (8, 0),   "Via1":      (19, 0),  "Metal2":    (10, 0),
    "Via2":      (29, 0),  "Metal3":    (30, 0),  "Via3":      (49, 0),
    "Metal4":    (50, 0),  "Via4":      (66, 0),  "Metal5":    (67, 0),
    "TopVia1":   (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Metal1.pin": (8, 2),  "Metal1.text": (8, 25),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
}

VIA = 0.19            # Via1 to Via4
STUB = 0.21           # Metal2 stubs
TRACK = 0.21          # Metal3 tracks
PITCH = 0.42          # track pitch
ENDCAP = 0.06         # metal past a via at a line end
RAIL = 0.30           # tap rail height
GAP_LV = 0.60         # between lv devices of one group
GAP_GROUP = 1.40      # between device groups of other well or oxide


class Drawing:
    """One layout with the kit's PCell library and the layer table."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.pcells = {}

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, drawing, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    cell.shapes(drawing.index[layer]).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def shapes_of(drawing, cell, layer):
    region = pya.Region(cell.begin_shapes_rec(drawing.index[layer]))
    return sorted([p.bbox().to_dtype(drawing.layout.dbu) for p in region.merged().each()],
                  key=lambda b: (b.left, b.bottom))


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def read_params():
    params = {}
    for line in open(os.path.join(ROOT, "cells", "allocation.spice")):
        match = re.match(r"\.param\s+(\w+)\s*=\s*([\d.]+)u", line)
        if match:
            params[match.group(1)] = float(match.group(2))
    return params


def size(text, params):
    text = text.strip("{}")
    if text in params:
        return params[text]
    match = re.match(r"([\d.]+)(u|n)?$", text)
    return float(match.group(1)) * (1e-3 if match.group(2) == "n" else 1.0)


def read_subckt(path, name):
    lines, inside = [], False
    for raw in open(path):
        line = raw.split("*")[0].strip() if not raw.startswith("+") else raw
        if re.match(r"\.subckt\s+%s\s" % name, line, re.I):
            inside = True
            ports = line.split()[2:]
            continue
        if inside and line.lower().startswith(".ends"):
            break
        if inside and line.startswith("+"):
            lines[-1] += " " + line[1:].split("*")[0].strip()
        elif inside and line:
            lines.append(line)
    return ports, lines


class Device:
    def __init__(self, name, model, nets, w=0.0, l=0.0, ng=1):
        self.name, self.model, self.nets = name, model, nets
        self.w, self.l, self.ng = w, l, ng


def devices_of(cell):
    """Devices of a leaf, kit logic gates opened into their transistors."""
    params = read_params()
    ports, lines = read_subckt(os.path.join(ROOT, "cells", cell + ".spice"), cell)
    found = {}
    for line in lines:
        words = line.split()
        keys = dict(w.split("=") for w in words if "=" in w)
        plain = [w for w in words if "=" not in w]
        model = plain[-1]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
            found[plain[0]] = Device(plain[0], model, plain[1:5], size(keys["w"], params),
                                     size(keys["l"], params), int(keys.get("ng", 1)))
        elif model == "cap_cmim":
            found[plain[0]] = Device(plain[0], model, plain[1:3], size(keys["w"], params),
                                     size(keys["l"], params))
        elif model.startswith("sg13g2_"):
            inner_ports, inner = read_subckt(KIT_CELLS, model)
            mapping = dict(zip(inner_ports, plain[1:-1]))
            for inner_line in inner:
                parts = inner_line.split()
                keys = dict(w.split("=") for w in parts if "=" in w)
                nets = [mapping.get(n, plain[0] + "_" + n) for n in parts[1:5]]
                name = plain[0] + "_" + parts[0]
                found[name] = Device(name, parts[5], nets, size(keys["w"], params),
                                     size(keys["l"], params), int(keys.get("ng", 1)))
    return ports, found


# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
         "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def um(value):
    return "%.3fu" % value


class Row:
    """Devices of one leaf in a row, wired by stubs to tracks above it."""

    def __init__(self, drawing, name, ports, devices):
        self.d = drawing
        self.cell = drawing.layout.create_cell(name)
        self.ports, self.devices = ports, devices
        self.stubs = {}            # net -> list of (x, y_bottom)
        self.x = 0.0
        self.top = 0.0             # highest strap pad
        self.rails = []            # (net, x0, x1, y, kind)
        self.caps = []             # (device, x)
        self.group_x = []
        self.drops = {}            # net -> x of a Via3 to a Metal4 line between rows
        self.gates = {}            # net -> (x, y) of a gate's Metal4 stub
        self.gate4 = False
        self.width = 0.0
        self.track_x = {}
        self.labels = True
        self.points = {}           # net -> x of a via stack up to Metal5

    # one group: devices of one kind, on one well and tap rail
    def group(self, names, gap_before=GAP_GROUP):
        first = self.devices[names[0].split(":")[0].rstrip("~")]
        model = first.model
        p_type = model.endswith("pmos")
        hv = "_hv_" in model
        rail_net = first.nets[3]
        if self.x > 0:
            self.x += gap_before
        x0 = self.x
        self.group_x.append(x0)
        self.x += 0.9                # rail slot on the left
        for entry in names:
            name = entry.split(":")[0].rstrip("~")
            device = self.devices[name]
            count = sum(1 for e in names if e.split(":")[0].rstrip("~") == name)
            self.place(device, device.w / count, max(1, device.ng // count), rail_net,
                       entry.endswith("~"))
            self.x += GAP_LV if not hv else 0.9
        self.x -= GAP_LV if not hv else 0.9
        x1 = self.x
        self.rail(rail_net, x0, x1, p_type, hv)

    def place(self, device, w, ng, rail_net, flip=False):
        params = {"w": um(w), "l": um(device.l), "ng": str(ng)}
        pcell = self.d.pcell(PCELL[device.model], params)
        activ = shapes_of(self.d, pcell, "Activ")
        left = min(b.left for b in activ)
        height = max(b.top for b in activ)
        # a mirrored device takes its gate contact on the left
        start = self.x + (0.45 if flip else 0.0)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(),
                                            pya.DTrans(start - left, 0)))
        strips = [b.moved(start - left, 0) for b in shapes_of(self.d, pcell, "Metal1")]
        polys = [b.moved(start - left, 0) for b in shapes_of(self.d, pcell, "GatPoly")]
        drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
        if flip:
            drain, source = source, drain
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            xc = strip.center().x
            if net == rail_net:
                box(self.cell, self.d, "Metal1", strip.left, -0.60, strip.right, strip.bottom + 0.01)
            else:
                yv = strip.top - 0.145
                box(self.cell, self.d, "Metal1", xc - 0.105, yv - 0.30, xc + 0.105, yv + 0.145)
                self.stub(net, xc, yv)
        # gate strap above the active area, contact beside the outer strip
        ys = height + 0.10
        if flip:
            xg = strips[0].center().x - 0.45
            box(self.cell, self.d, "GatPoly", xg - 0.15, ys, polys[-1].right, ys + 0.30)
        else:
            xg = strips[-1].center().x + 0.45
            box(self.cell, self.d, "GatPoly", polys[0].left, ys, xg + 0.15, ys + 0.30)
        box(self.cell, self.d, "Cont", xg - 0.08, ys + 0.07, xg + 0.08, ys + 0.23)
        box(self.cell, self.d, "Metal1", xg - 0.145, ys - 0.01, xg + 0.145, ys + 0.31)
        if self.gate4:
            # gates rise on Metal4, away from the Metal2 of their own drains
            box(self.cell, self.d, "Via1", xg - VIA / 2, ys + 0.15 - VIA / 2, xg + VIA / 2, ys + 0.15 + VIA / 2)
            for layer in ("Metal2", "Metal3"):
                box(self.cell, self.d, layer, xg - 0.13, ys - 0.01, xg + 0.13, ys + 0.55)
            for layer in ("Via2", "Via3"):
                box(self.cell, self.d, layer, xg - VIA / 2, ys + 0.40 - VIA / 2, xg + VIA / 2, ys + 0.40 + VIA / 2)
            self.gates.setdefault(gate, []).append((xg, ys + 0.40))
            self.top = max(self.top, ys + 0.55)
        else:
            self.stub(gate, xg, ys + 0.15)
            self.top = max(self.top, ys + 0.30)
        self.x = strips[-1].right + 0.07 if flip else xg + 0.15

    def stub(self, net, x, y):
        box(self.cell, self.d, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.stubs.setdefault(net, []).append((x, y))

    def rail(self, net, x0, x1, p_type, hv):
        y0, y1 = -0.85, -0.55
        box(self.cell, self.d, "Activ", x0, y0, x1, y1)
        box(self.cell, self.d, "Metal1", x0, y0, x1, y1)
        n = int((x1 - x0 - 0.16) / 0.36)
        start = x0 + (x1 - x0 - (n * 0.36 - 0.20)) / 2
        for k in range(n):
            xc = start + k * 0.36
            box(self.cell, self.d, "Cont", xc, y0 + 0.07, xc + 0.16, y1 - 0.07)
        if p_type:
            margin = 0.70 if hv else 0.40
            box(self.cell, self.d, "NWell", x0 - margin, y0 - margin, x1 + margin, self.top + 0.40)
        else:
            box(self.cell, self.d, "pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        if hv:
            box(self.cell, self.d, "ThickGateOx", x0 - 0.80, y0 - 0.90, x1 + 0.80, self.top + 0.60)
        self.rails.append((net, x0, x1, p_type, hv))
        box(self.cell, self.d, "Metal1", x0, y1 - 0.01, x0 + 0.40, y1 + 0.30)
        self.stub(net, x0 + 0.2, y1 + 0.145)

    # MIM beside or over the row; its island for the top plate lies to the
    # right of the bottom plate
    def mim(self, name, x):
        device = self.devices[name]
        gates = [g for points in self.gates.values() for g, _ in points]

        def clear(x0, step):
            while any(abs(x0 - g) < 0.65 for g in gates):
                x0 += step
            return snap(x0)

        bottom = clear(x + device.w / 2, 0.10)
        island = clear(x + device.w + 1.30, 0.10)
        self.caps.append((device, x, island))
        self.points.setdefault(device.nets[1], []).append(bottom)
        self.points.setdefault(device.nets[0], []).append(island)
        return snap(island + 2.60)

    # tracks, stubs and port labels, once every group is placed
    def wire(self, first=(), full=False):
        self.full = full
        here = set(self.stubs) | set(self.points) | set(self.gates)
        named = [n for n in first if n in here]
        rest = [p for p in self.ports if p not in named and p in here]
        rest += sorted(n for n in here if n not in named and n not in rest)
        if "*" not in first:
            first = list(first) + ["*"]
        nets = []
        for n in first:
            if n == "*":
                nets += rest
            elif not n or n in here:
                nets.append(n)
        y0 = self.top + 0.60
        self.track_y, self.track_x = {}, {}
        islands = [xi + 0.63 for d, x, xi in self.caps]
        self.right = snap(max([self.x, self.width] + islands))
        for k, net in enumerate(nets):
            if not net:
                continue
            y = y0 + k * PITCH
            self.track_y[net] = y
            xs = [x for x, _ in self.stubs.get(net, [])] + self.points.get(net, [])
            xs += self.drops.get(net, []) + [x for x, _ in self.gates.get(net, [])]
            x1, x2 = min(xs) - 0.15, max(xs) + 0.15
            if x2 - x1 < 0.72:
                x1, x2 = (x1 + x2) / 2 - 0.36, (x1 + x2) / 2 + 0.36
            # ports span the leaf, so the core can reach them anywhere
            if net in self.ports and (self.full is True or (self.full and net in self.full)):
                x1, x2 = min(x1, 0.0), max(x2, self.right)
            elif self.full and self.full is not True and net + "<" in self.full:
                x1 = min(x1, 0.0)
            self.track_x[net] = (snap(x1), snap(x2))
            for x, yb in self.stubs.get(net, []):
                box(self.cell, self.d, "Metal2", x - STUB / 2, yb - VIA / 2 - ENDCAP,
                    x + STUB / 2, y + VIA / 2 + ENDCAP)
                box(self.cell, self.d, "Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            for x, yb in self.gates.get(net, []):
                box(self.cell, self.d, "Metal4", x - 0.105, yb - VIA / 2 - ENDCAP,
                    x + 0.105, y + VIA / 2 + ENDCAP)
                box(self.cell, self.d, "Via3", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            for x in self.drops.get(net, []):
                box(self.cell, self.d, "Via3", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                box(self.cell, self.d, "Metal4", x - 0.15, y - 0.20, x + 0.15, y + 0.20)
            for x in self.points.get(net, []):
                box(self.cell, self.d, "Via3", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                box(self.cell, self.d, "Metal4", x - 0.20, y - 0.20, x + 0.20, y + 0.20)
                box(self.cell, self.d, "Via4", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            box(self.cell, self.d, "Metal3", x1, y - TRACK / 2, x2, y + TRACK / 2)
            if net in self.ports and self.labels:
                box(self.cell, self.d, "Metal3.pin", x1, y - TRACK / 2, x2, y + TRACK / 2)
                self.cell.shapes(self.d.index["Metal3.text"]).insert(
                    pya.DText(net, pya.DTrans(x1 + 0.1, y)))
        self.height = y0 + len(nets) * PITCH
        for net in self.ports:
            if net not in self.track_y and self.labels:
                raise RuntimeError("core.py: port %s of %s is not drawn" % (net, self.cell.name))
        for device, x, xi in self.caps:
            self.draw_mim(device, x, xi)

    def draw_mim(self, device, x, xi):
        top_net, bottom_net = device.nets
        yb, ys = self.track_y[bottom_net], self.track_y[top_net]
        y = snap((yb + ys) / 2 - device.l / 2)
        pcell = self.d.pcell("cmim", {"w": um(device.w), "l": um(device.l)})
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
        for yy in (yb, ys):
            if not y - 0.2 < yy < y + device.l + 0.2:
                raise RuntimeError("core.py: %s does not reach its tracks" % device.name)
        box(self.cell, self.d, "Metal5", xi - 0.40, ys - 0.40, xi + 0.40, ys + 0.40)
        box(self.cell, self.d, "TopVia1", xi - 0.21, ys - 0.21, xi + 0.21, ys + 0.21)
        yt = min(max(ys, y + 0.41 + 0.82), y + device.l - 0.41 - 0.82)
        box(self.cell, self.d, "TopMetal1", x + device.w - 2.0, yt - 0.82, xi + 0.63, yt + 0.82)
        box(self.cell, self.d, "TopMetal1", xi - 0.63, min(ys, yt) - 0.82, xi + 0.63, max(ys, yt) + 0.82)


# ----------------------------------------------------------------------------
# Leaf blocks
# ----------------------------------------------------------------------------

# A leaf's tracks follow its port order unless first names some ahead; an
# empty name leaves a free pitch, which keeps two long nets apart.

# ----------------------------------------------------------------------------
# ----------------------------------------------------------------------------

KINDS = ["sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"]


def leaf(drawing, name, order=(), caps=(), first=(), full=False, rows=None, pairs=(),
         caps_from=0, width=0.0):
    """Groups by device kind in netlist order; order lists the entries
    (NAME or NAME:part) of any group whose placement matters. With rows,
    each item is the order of one row of a folded leaf, bottom first."""
    ports, devices = devices_of(name)
    if rows:
        return folded(drawing, name, ports, devices, rows, first, pairs)
    row = Row(drawing, name, ports, devices)
    placed = {entry.split(":")[0].rstrip("~") for group in order for entry in group}
    groups = list(order)
    for kind in KINDS:
        rest = [n for n, d in devices.items() if d.model == kind and n not in placed]
        if rest:
            groups.append(rest)
    for names in groups:
        row.group(names)
    row.width = width
    x = row.group_x[caps_from]
    for cap in caps:
        x = row.mim(cap, x)
    row.wire(first, full)
    return row


class Folded:
    """A leaf of several rows, each in its own subcell, joined by Metal4."""

    def __init__(self, cell, rows, offsets):
        self.cell, self.rows, self.offsets = cell, rows, offsets
        self.right = max(row.right for row in rows)
        self.track_y, self.track_x = {}, {}
        for row, y0 in zip(rows, offsets):
            for net, y in row.track_y.items():
                self.track_y.setdefault(net, y + y0)
                self.track_x.setdefault(net, row.track_x[net])


def folded(drawing, name, ports, devices, orders, first, pairs=()):
    cell = drawing.layout.create_cell(name)
    rows = []
    for k, order in enumerate(orders):
        row = Row(drawing, "%s_row%d" % (name, k), ports, devices)
        row.labels = False
        row.gate4 = True
        for names in order:
            row.group(names)
        rows.append(row)
    drawn = {e.split(":")[0].rstrip("~") for order in orders for g in order for e in g}
    missing = set(devices) - drawn
    if missing:
        raise RuntimeError("core.py: %s leaves out %s" % (name, sorted(missing)))

    # nets on more than one row rise to a Metal4 line near their middle
    def present(r, n):
        return n in r.stubs or n in r.gates

    shared = sorted(n for n in {n for r in rows for n in list(r.stubs) + list(r.gates)}
                    if sum(present(r, n) for r in rows) > 1)
    gate_xs = [x for r in rows for g in r.gates.values() for x, _ in g]
    lines = {}

    # a differential pair's lines mirror each other about its row's middle
    for (a, b), row, center in pairs:
        middle = rows[row].x / 2
        offset = 2.00
        while any(abs(middle + sign * offset - g) < 0.60 for g in gate_xs for sign in (-1, 1)):
            offset += 0.10
        lines[a], lines[b] = snap(middle - offset), snap(middle + offset)
        if center:
            lines[center] = snap(middle)
    paired = list(lines.values())
    for net in shared:
        if net in lines:
            continue
        xs = sorted(x for r in rows for x, _ in r.stubs.get(net, []) + r.gates.get(net, []))
        x = snap(xs[len(xs) // 2])
        step = 0
        while (any(abs(x - other) < 1.20 for other in list(lines.values()) + gate_xs)
               or any(abs(x - other) < 2.40 for other in paired)):
            step += 1
            x = snap(xs[len(xs) // 2] + (step // 2 + 1) * 0.40 * (1 if step % 2 else -1))
        lines[net] = x
    for net, x in lines.items():
        for r in rows:
            if present(r, net):
                r.drops.setdefault(net, []).append(x)
    for row in rows:
        row.wire(first)

    offsets, y = [], 0.0
    for row in rows:
        offsets.append(y)
        cell.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(0, y)))
        y += row.height + 2.0
    leaf = Folded(cell, rows, offsets)
    for net, x in lines.items():
        ys = [r.track_y[net] + y0 for r, y0 in zip(rows, offsets) if net in r.track_y]
        box(cell, drawing, "Metal4", x - 0.15, min(ys) - 0.20, x + 0.15, max(ys) + 0.20)
    for net in ports:
        if net not in leaf.track_y:
            raise RuntimeError("core.py: port %s of %s is not drawn" % (net, name))
        x1, x2 = leaf.track_x[net]
        y = leaf.track_y[net]
        box(cell, drawing, "Metal3.pin", x1, y - TRACK / 2, x2, y + TRACK / 2)
        cell.shapes(drawing.index["Metal3.text"]).insert(pya.DText(net, pya.DTrans(x1 + 0.1, y)))
    return leaf


# SN's stubs are short and away from the word-line stub, and its track lies
# first, beside VSS, so that little couples into the stored level
CELL_ORDER = [["XWT~"], ["XST~", "XRT"]]
CELL_TRACKS = ["sn", "vss", "wbl", "rsl", "mid", "rbl", "rwl", "wwl"]


def gc_cell(drawing):
    # WBL's track reaches only the cell's left edge: sixteen cells of it load
    # every write
    return leaf(drawing, "gc_cell", order=CELL_ORDER, caps=["XCS"], first=CELL_TRACKS,
                full=["wwl", "rwl", "rsl", "rbl", "vss", "wbl<"])


def ref_cell(drawing):
    return leaf(drawing, "ref_cell", order=CELL_ORDER, caps=["XCS"], first=CELL_TRACKS, full=True)


# The dummy's tracks are as long as the cell's and its bitline has the same
# neighbours, so that RBL and RBLR carry equal wiring and the same kick from
# the read word lines. The reset strobe's track lies far from the bitline:
# sixteen dummies beside it coupled 30 fF of the precharge edge into RBLR.
def dummy_cell(drawing):
    width = gc_cell(Drawing()).right
    return leaf(drawing, "dummy_cell", full=True, width=width,
                first=["mid", "rbl", "rwl", "vss", "", "rst"])


def wwl_driver(drawing):
    # row gate beside the shifter's pull-downs, and the output stage where
    # the n and p groups meet, so that nb, a, u and the word line stay short
    return leaf(drawing, "wwl_driver", order=[
        ["XIN", "XGNT", "XGNS"], ["XGPS", "XGPT", "XIP"],
        ["XMN1", "XMN2", "XUN", "XON"], ["XOP", "XUP", "XMP2", "XMP1"]])


def rwl_driver(drawing):
    return leaf(drawing, "rwl_driver")


def rsl_driver(drawing):
    return leaf(drawing, "rsl_driver")


def bl_precharge(drawing):
    # precharge pair in common centroid, equaliser between, and the strobe's
    # track between the two lines so that it kicks both alike
    return leaf(drawing, "bl_precharge",
                order=[["XPRE:a", "XPRER:a", "XEQ", "XPRER:b~", "XPRE:b~"]],
                first=["rbl", "pch", "rblr"])


def sense_amp(drawing):
    # Three rows, so that the timing chain and the latch nodes stay short:
    # enable and footer timing at the bottom, the decision gates and output
    # latch in the middle, and the latch on top, where the read bitlines
    # come in from above. The input and regeneration pairs are in common
    # centroid and mirrored, with x and xb on mirrored lines.
    return leaf(drawing, "sense_amp", rows=[
        [["XSAEP", "XENP1", "XENP2", "XD1P", "XFAP", "XFBP"],
         ["XFBN", "XFAN", "XD1N", "XENN2", "XENN1", "XSAEN"]],
        [["XSB2P", "XSB1P", "XXIP", "XRIP", "XXBIP~", "XS1P~", "XS2P~"],
         ["XSB2N", "XSB1N", "XXIN", "XRIN", "XXBIN~", "XS1N~", "XS2N~"],
         ["XO1NA", "XO1NB", "XO1NC", "XO2NA", "XO2NB", "XO3NA", "XO3NB", "XO3NC", "XO4NA", "XO4NB"],
         ["XO1PA", "XO1PB", "XO1PC", "XO2PA", "XO2PB", "XO3PA", "XO3PB", "XO3PC", "XO4PA", "XO4PB"]],
        [["XF", "XN:a", "XNB:a", "XNB:b~", "XN:b~", "XFB~"],
         ["XRST", "XP:a", "XPB:a", "XEQX", "XPB:b~", "XP:b~", "XRSTB~"]]],
        first=["", "x", "", "xb", "", "*", "", "rbl", "fire", "rblr"], pairs=[(("x", "xb"), 2, "en")])


def logic_groups(name):
    """The kit gates of a generator, n devices and p devices."""
    devices = devices_of(name)[1]
    logic = [n for n in devices if n.startswith("x")]
    return [[n for n in logic if devices[n].model.endswith(kind)] for kind in ("nmos", "pmos")]


def level_gen(drawing):
    # the write bitline's devices meet at the edge between the n and p
    # groups, so that its own wiring stays short
    return leaf(drawing, "level_gen", order=logic_groups("level_gen") + [
        ["XNA", "XNB", "XCLR", "XNW", "XSBN", "XSAN"],
        ["XSAP", "XSBP", "XPW", "XPB", "XPA"]],
        caps=["XCA", "XCB"], first=["seg_a", "seg_b", "vss"], caps_from=2)


def ref_gen(drawing):
    # The reference lines' devices nest about the edge between their n and p
    # groups, so that the three lines stay short and all reach that edge,
    # where the core brings them in side by side.
    return leaf(drawing, "ref_gen", order=logic_groups("ref_gen") + [
        ["XN0", "XS0N", "XN1", "XS1N", "XFN", "XN2", "XS2N"],
        ["XS2P", "XFP", "XS1P", "XS0P", "XP2", "XP1", "XP0"]],
        caps=["XC0", "XC1", "XC2"], first=["div0", "div1", "div2", "vss"], caps_from=2)


LEAVES = [gc_cell, ref_cell, dummy_cell, wwl_driver, rwl_driver, rsl_driver,
          bl_precharge, sense_amp, level_gen, ref_gen]


# ----------------------------------------------------------------------------
# Column core
# ----------------------------------------------------------------------------

# Metal5 keeps clear of the MIM plates and pads of the cells, whose bottom
# plates are Metal5, and Metal4 keeps clear of their via pads.

DATA_ROWS = 16
REF_ROWS = 3
MACRO_COLUMNS = 15    # further columns on a row line
END = VIA / 2 + ENDCAP  # line past a via centre at its end
PAD = 0.40            # Metal4 pad of a via stack
SPACE = 0.21          # Metal3 to Metal5
CLEAR = 0.62          # Metal4 pads and lines, centre to centre
SHIELD = 1.00         # read bitline to its vss line
BITLINE_CLEAR = 1.00  # read bitline to the cells' own Metal5
PAIR = 1.00           # read bitlines to their centre in the periphery
ROW_GAP = 0.60

PORT_PINS = {"pch_w": "pch", "share_w": "share", "clear_w": "clear",
             "pch_r": "pch", "share_r": "share", "margin_en": "force"}


class Placed:
    """One leaf instance of the core."""

    def __init__(self, core, row, x, y, mirror=False):
        self.row, self.x0, self.y0, self.mirror = row, snap(x), snap(y), mirror
        self.trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, self.x0, self.y0)
        core.cell.insert(pya.DCellInstArray(row.cell.cell_index(), self.trans))
        for pad in shapes_of(core.d, row.cell, "Metal4"):
            core.metal4.append((None, pad.transformed(self.trans)))

    def x(self, local):
        return snap(self.x0 - local if self.mirror else self.x0 + local)

    def y(self, net):
        return snap(self.y0 + self.row.track_y[net])

    def span(self, net):
        ends = [self.x(x) for x in self.row.track_x[net]]
        return min(ends), max(ends)


def overlap(*spans):
    return max(s[0] for s in spans), min(s[1] for s in spans)


def middle(span):
    return snap((span[0] + span[1]) / 2)


def pick(span, taken, prefer=None, width=0.0, gap=CLEAR):
    """First x in span, nearest prefer, at gap from every taken x."""
    x1, x2 = span[0] + END + width, span[1] - END - width
    count = int((x2 - x1) / 0.005) + 1
    xs = [snap(x1 + k * 0.005) for k in range(count)]
    if prefer is not None:
        xs.sort(key=lambda x: abs(x - prefer))
    for x in xs:
        if all(abs(x - t) >= gap + width for t in taken):
            return x
    raise RuntimeError("core.py: no room for a line in %.2f to %.2f" % span)


class Core:
    """Top cell: instances, wiring drawn per net, port labels."""

    def __init__(self, drawing, rows):
        self.d, self.rows = drawing, rows
        self.cell = drawing.layout.create_cell("column_core")
        self.wires = {}            # (net, layer) -> boxes
        self.metal4 = []           # (net, box), leaf pads with net None
        self.labels = {}

    def place(self, name, x, y, mirror=False):
        return Placed(self, self.rows[name], x, y, mirror)

    def rect(self, net, layer, x1, y1, x2, y2):
        box(self.cell, self.d, layer, x1, y1, x2, y2)
        shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.wires.setdefault((net, layer), []).append(shape)
        if layer == "Metal4":
            self.metal4.append((net, shape))

    def hline(self, net, layer, x1, x2, y):
        self.rect(net, layer, min(x1, x2) - END, y - TRACK / 2, max(x1, x2) + END, y + TRACK / 2)

    def vline(self, net, layer, x, y1, y2):
        self.rect(net, layer, x - TRACK / 2, min(y1, y2) - END, x + TRACK / 2, max(y1, y2) + END)

    def via(self, layer, x, y):
        box(self.cell, self.d, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def stack(self, net, x, y, vias=("Via3", "Via4")):
        self.rect(net, "Metal4", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for layer in vias:
            self.via(layer, x, y)

    def tap(self, placed, pin, x):
        x1, x2 = placed.span(pin)
        if not x1 + END - 1e-6 <= x <= x2 - END + 1e-6:
            raise RuntimeError("core.py: %.3f misses %s of %s" % (x, pin, placed.row.cell.name))
        self.via("Via3", x, placed.y(pin))

    def column(self, net, x, taps, ends=()):
        """Vertical Metal4 line with a via onto each (leaf, pin)."""
        for placed, pin in taps:
            self.tap(placed, pin, x)
        ys = [placed.y(pin) for placed, pin in taps] + list(ends)
        self.vline(net, "Metal4", x, min(ys), max(ys))
        return min(ys), max(ys)

    def free(self, net, shape):
        # a shape of the same net may touch, never come closer than the rule
        grown = shape.enlarged(SPACE - 0.001, SPACE - 0.001)
        return all(not grown.overlaps(b) or (other == net and shape.overlaps(b))
                   for other, b in self.metal4)

    def drop(self, net, placed, pin, top, prefer):
        """Metal4 line from a leaf's track up to a strap at top."""
        x1, x2 = placed.span(pin)
        y = placed.y(pin)
        for x in sorted((snap(x1 + END + k * 0.005) for k in range(int((x2 - x1 - 2 * END) / 0.005) + 1)),
                        key=lambda x: abs(x - prefer)):
            # a drop keeps clear of every other line, its own net's too, whose
            # via onto the strap would sit too close
            if self.free("", pya.DBox(x - TRACK / 2, y - END, x + TRACK / 2, top + END)):
                self.column(net, x, [(placed, pin)], [top])
                self.via("Via4", x, top)
                return x
        raise RuntimeError("core.py: no room to reach %s of %s" % (pin, placed.row.cell.name))

    def port(self, net, placed, pin):
        """Metal4 pad with its label on a leaf's port track."""
        x1, x2 = placed.span(pin)
        y = placed.y(pin)
        for k in range(int((x2 - x1 - 2 * END) / 0.005) + 1):
            x = snap(x1 + END + k * 0.005)
            if self.free(net, pya.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)):
                self.stack(net, x, y, ("Via3",))
                self.label(net, "Metal4", x, y)
                return
        raise RuntimeError("core.py: no room for the port %s" % net)

    def landing(self, net, placed, pin, avoid):
        """Free spot on a leaf's track for a Via3 and Via4 from Metal5."""
        x1, x2 = placed.span(pin)
        y = placed.y(pin)
        for k in range(int((x2 - x1 - 2 * END) / 0.005) + 1):
            x = snap(x1 + END + k * 0.005)
            if (all(abs(x - a) >= CLEAR for a in avoid)
                    and self.free(net, pya.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))):
                self.stack(net, x, y)
                return x
        raise RuntimeError("core.py: no landing for %s" % net)

    def label(self, net, layer, x, y):
        if net in self.labels:
            return
        self.labels[net] = (layer, x, y)
        box(self.cell, self.d, layer + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.d.index[layer + ".text"]).insert(pya.DText(net, pya.DTrans(x, y)))


def core_ports():
    text = open(os.path.join(ROOT, "cells", "column_core.spice")).read().replace("\n+", " ")
    return re.search(r"^\.subckt\s+column_core\s+(.*)$", text, re.M).group(1).split()


def assemble(drawing, rows):
    core = Core(drawing, rows)
    gc, dummy, ref = rows["gc_cell"], rows["dummy_cell"], rows["ref_cell"]
    wwl, rwl, rsl = rows["wwl_driver"], rows["rwl_driver"], rows["rsl_driver"]
    pre, sa = rows["bl_precharge"], rows["sense_amp"]
    level, refgen = rows["level_gen"], rows["ref_gen"]

    def bb(row):
        return row.cell.dbbox()

    def ty(row, net):
        return row.track_y[net]

    def local(row, net, shift=0.0):
        return tuple(x + shift for x in row.track_x[net])

    # leaf heights in a row, so that row lines meet the cell's own tracks
    dy = {"gc": 0.0, "dummy": ty(gc, "rwl") - ty(dummy, "rwl"),
          "rsl": ty(gc, "rsl") - ty(rsl, "rsl"), "rwl": ty(gc, "rwl") - ty(rwl, "rwl"),
          "ref": 0.0, "ref_dummy": ty(ref, "rwl") - ty(dummy, "rwl"),
          "ref_rwl": ty(ref, "rwl") - ty(rwl, "rwl")}
    y_sel = dy["rsl"] + ty(rsl, "sel")
    dy["wwl"] = y_sel - ty(wwl, "sel")
    y_wwl, y_rwl = ty(gc, "wwl"), ty(gc, "rwl")
    y_wwlr = ty(ref, "wwl")
    if min(abs(y_sel - y_wwl), abs(y_sel - y_rwl)) < PITCH - 1e-6:
        raise RuntimeError("core.py: the select line meets a word line")

    # columns, left to right
    x_wwl = -bb(wwl).left
    x_jog = x_wwl + bb(wwl).right + 0.5
    x_rwl = x_jog + 0.5 - bb(rwl).left
    x_up = x_rwl + bb(rwl).right + 0.5
    x_rsl = x_up + 0.8 - bb(rsl).left
    x_rwl_down = x_rsl + bb(rsl).right + 0.6
    x_wwl_down = x_rwl_down + CLEAR
    x_gc = x_wwl_down + 0.36 - bb(gc).left
    ref_dummy = gc.right - dummy.right        # reference row dummy, in the cell column
    x_wwlr = x_gc + max(bb(gc).right, ref_dummy + bb(dummy).right) + 0.36
    x_dum = x_wwlr + 0.36 + max(-bb(ref).left, -bb(dummy).left)

    # row pitch
    extents = [(bb(wwl), dy["wwl"]), (bb(rwl), dy["rwl"]), (bb(rsl), dy["rsl"]),
               (bb(gc), dy["gc"]), (bb(dummy), dy["dummy"]), (bb(rwl), dy["ref_rwl"]),
               (bb(ref), dy["ref"]), (bb(dummy), dy["ref_dummy"])]
    low = min(b.bottom + d for b, d in extents)
    high = max(b.top + d for b, d in extents)
    pitch = snap(high - low + ROW_GAP)

    # ------------------------------------------------------------------
    # Leaves
    # ------------------------------------------------------------------

    ref_rows, data_rows = [], []
    for r in range(REF_ROWS + DATA_ROWS):
        y = r * pitch
        row = {"rwl": core.place("rwl_driver", x_rwl, y + (dy["ref_rwl"] if r < REF_ROWS else dy["rwl"]))}
        if r < REF_ROWS:
            row["cell"] = core.place("ref_cell", x_dum, y + dy["ref"])
            row["dummy"] = core.place("dummy_cell", x_gc + ref_dummy, y + dy["ref_dummy"])
            if r == REF_ROWS - 1:
                row["wwl"] = core.place("wwl_driver", x_wwl, y + dy["wwl"])
            ref_rows.append(row)
        else:
            row["wwl"] = core.place("wwl_driver", x_wwl, y + dy["wwl"])
            row["rsl"] = core.place("rsl_driver", x_rsl, y + dy["rsl"])
            row["cell"] = core.place("gc_cell", x_gc, y + dy["gc"])
            row["dummy"] = core.place("dummy_cell", x_dum, y + dy["dummy"])
            data_rows.append(row)
        row["y"] = y
    xwwlr = ref_rows[-1]["wwl"]

    # ------------------------------------------------------------------
    # Column lines over the drivers
    # ------------------------------------------------------------------

    def driver_lines(row, x0, nets):
        """Local x of each line, the supplies first at their short tracks."""
        xs = {}
        for net, pin in nets:
            if pin == "vdd" or pin == "vhv":
                xs[net] = middle(row.track_x[pin])
        for net, pin in nets:
            if net not in xs:
                xs[net] = pick(row.track_x[pin], xs.values())
        return {net: snap(x0 + x) for net, x in xs.items()}

    wwl_x = driver_lines(wwl, x_wwl, [("vdd_wwl", "vdd"), ("vhv_data", "vhv"), ("vss", "vss"),
                                      ("wwl_en", "strobe")])
    wwl_sel = snap(x_wwl + pick(wwl.track_x["sel"], [x - x_wwl for x in wwl_x.values()]))
    rwl_x = driver_lines(rwl, x_rwl, [("vdd_rwl", "vdd"), ("vss", "vss"), ("rwl_en", "strobe")])
    rwl_sel = snap(x_rwl + pick(rwl.track_x["sel"], [x - x_rwl for x in rwl_x.values()]))
    rsl_x = driver_lines(rsl, x_rsl, [("vdd_rsl", "vdd"), ("vss", "vss"), ("rsl_en", "strobe"),
                                      ("rsl_r", "strobe_r")])
    rsl_sel = snap(x_rsl + pick(rsl.track_x["sel"], [x - x_rsl for x in rsl_x.values()]))

    # ------------------------------------------------------------------
    # Column lines over the cells
    # ------------------------------------------------------------------

    # RBL and RBLR are a folded pair. Each runs in Metal5 at the same place
    # in its own column, RBL over the cells and RBLR over the dummies, with
    # one vss line in Metal4 at the same offset beside it, so that the two
    # see the same neighbours. Metal4 between close shields would put about
    # 90 fF on each line.
    gc_pads = [x for xs in gc.points.values() for x in xs]
    ref_pads = [x for xs in ref.points.values() for x in xs]
    pads = gc_pads + ref_pads
    span = overlap(local(gc, "rbl"), local(dummy, "rbl", ref_dummy), local(dummy, "rbl"), local(ref, "rbl"))
    bitline = pick(span, pads, prefer=span[1])
    for row in (gc, ref):
        for plate in shapes_of(drawing, row.cell, "Metal5"):
            if plate.left - BITLINE_CLEAR < bitline < plate.right + BITLINE_CLEAR:
                raise RuntimeError("core.py: the read bitlines meet the Metal5 of " + row.cell.name)
    span = overlap(local(gc, "vss"), local(dummy, "vss", ref_dummy), local(dummy, "vss"),
                   local(ref, "vss"), local(ref, "rsl"))
    shield = pick(span, pads + [bitline], prefer=bitline - SHIELD)
    rbl_x, rblr_x = snap(x_gc + bitline), snap(x_dum + bitline)
    shields = [snap(x_gc + shield), snap(x_dum + shield)]
    centre = snap((rbl_x + rblr_x) / 2)
    rbl_p, rblr_p = snap(centre - PAIR), snap(centre + PAIR)

    # The precharge clock runs midway between the bitlines. Two reference
    # write bitlines pass the periphery's bitline drops, one at the same
    # distance outside each.
    taken = [bitline, shield] + ref_pads
    pch_dummy = snap(x_dum + pick(local(dummy, "rst"), taken, prefer=centre - x_dum))
    taken += [pch_dummy - x_dum, rbl_p - x_dum, rblr_p - x_dum]
    wblr_x = []
    for prefer in [centre - 2 * PAIR, centre + 2 * PAIR] + [None] * (REF_ROWS - 2):
        x = pick(local(ref, "wbl"), taken, prefer=None if prefer is None else prefer - x_dum)
        wblr_x.append(snap(x_dum + x))
        taken.append(x)
    wbl_x = snap(x_gc + pick(gc.track_x["wbl"], gc_pads + [shield]))

    # ------------------------------------------------------------------
    # Periphery places
    # ------------------------------------------------------------------

    x_pre = centre - middle(pre.track_x["rblr"])
    x_sa = centre + middle(sa.track_x["rblr"])        # mirrored
    wblr_span = overlap(*[refgen.track_x["wblr%d" % k] for k in range(REF_ROWS)])
    x_ref = snap(sum(wblr_x) / REF_ROWS - middle(wblr_span))
    x_level = snap(x_ref + bb(refgen).left - 1.5 - bb(level).right)

    y_pair = low - 0.6
    y_strap = y_pair - CLEAR
    y_pch = y_strap - CLEAR
    y_pre = y_pch - 0.6 - bb(pre).top
    y_sa = y_pre + bb(pre).bottom - 0.8 - bb(sa).top
    y_wbl = y_sa + bb(sa).bottom - 0.6
    y_gen = y_wbl - 0.6
    pre_p = core.place("bl_precharge", x_pre, y_pre)
    sa_p = core.place("sense_amp", x_sa, y_sa, mirror=True)
    level_p = core.place("level_gen", x_level, y_gen - bb(level).top)
    ref_p = core.place("ref_gen", x_ref, y_gen - bb(refgen).top)
    pre_vss = middle(pre_p.span("vss"))
    pch_gc = snap(x_gc + pick(local(dummy, "rst", ref_dummy),
                              [bitline, shield, pre_vss - x_gc, wbl_x - x_gc]))

    # ------------------------------------------------------------------
    # Rows: drivers to cells
    # ------------------------------------------------------------------

    for i, row in enumerate(data_rows):
        y = row["y"]
        w, r, s, cell, dum = row["wwl"], row["rwl"], row["rsl"], row["cell"], row["dummy"]
        wwl_net, rwl_net, rsl_net, sel_net = "wwl%d" % i, "rwl%d" % i, "rsl%d" % i, "sel%d" % i

        # write word line
        core.hline(wwl_net, "Metal3", w.span("wwl")[1], x_jog, w.y("wwl"))
        core.via("Via3", x_jog, w.y("wwl"))
        core.vline(wwl_net, "Metal4", x_jog, w.y("wwl"), y + y_wwl)
        core.via("Via4", x_jog, y + y_wwl)
        core.hline(wwl_net, "Metal5", x_jog, x_wwl_down, y + y_wwl)
        core.stack(wwl_net, x_wwl_down, y + y_wwl)
        core.hline(wwl_net, "Metal3", x_wwl_down, cell.x(0), cell.y("wwl"))
        core.label(wwl_net, "Metal5", snap((x_jog + x_wwl_down) / 2), y + y_wwl)

        # read word line, on to the dummy
        core.hline(rwl_net, "Metal3", r.span("rwl")[1], x_up, r.y("rwl"))
        core.stack(rwl_net, x_up, r.y("rwl"))
        core.hline(rwl_net, "Metal5", x_up, x_rwl_down, y + y_rwl)
        core.stack(rwl_net, x_rwl_down, y + y_rwl)
        core.hline(rwl_net, "Metal3", x_rwl_down, cell.x(0), cell.y("rwl"))
        core.hline(rwl_net, "Metal3", cell.span("rwl")[1], dum.x(0), cell.y("rwl"))
        core.label(rwl_net, "Metal5", snap((x_up + x_rwl_down) / 2), y + y_rwl)

        # read select line
        core.hline(rsl_net, "Metal3", s.span("rsl")[1], cell.x(0), cell.y("rsl"))
        core.label(rsl_net, "Metal3", snap((s.span("rsl")[1] + x_rwl_down) / 2), cell.y("rsl"))

        # select
        core.stack(sel_net, wwl_sel, w.y("sel"), ("Via4",))
        core.tap(w, "sel", wwl_sel)
        core.stack(sel_net, rsl_sel, s.y("sel"), ("Via4",))
        core.tap(s, "sel", rsl_sel)
        core.tap(r, "sel", rwl_sel)
        core.vline(sel_net, "Metal4", rwl_sel, r.y("sel"), y + y_sel)
        core.via("Via4", rwl_sel, y + y_sel)
        core.hline(sel_net, "Metal5", wwl_sel, rsl_sel, y + y_sel)
        core.label(sel_net, "Metal5", snap((wwl_sel + rsl_sel) / 2), y + y_sel)

    for k, row in enumerate(ref_rows):
        y, r, cell, dum = row["y"], row["rwl"], row["cell"], row["dummy"]
        rwl_net = "rwlr%d" % k
        core.hline(rwl_net, "Metal3", r.span("rwl")[1], x_up, r.y("rwl"))
        core.stack(rwl_net, x_up, r.y("rwl"))
        core.hline(rwl_net, "Metal5", x_up, x_rwl_down, r.y("rwl"))
        core.stack(rwl_net, x_rwl_down, r.y("rwl"))
        core.hline(rwl_net, "Metal3", x_rwl_down, dum.x(0), dum.y("rwl"))
        core.hline(rwl_net, "Metal3", dum.span("rwl")[1], cell.x(0), cell.y("rwl"))
        core.label(rwl_net, "Metal5", snap((x_up + x_rwl_down) / 2), r.y("rwl"))
        core.hline("wwlr", "Metal3", x_wwlr, cell.x(0), cell.y("wwl"))
        core.via("Via3", x_wwlr, cell.y("wwl"))
        core.stack("ref_en%d" % k, rwl_x["rwl_en"], r.y("strobe"), ())
        core.tap(r, "strobe", rwl_x["rwl_en"])
        core.label("ref_en%d" % k, "Metal4", rwl_x["rwl_en"], r.y("strobe"))

    # shared reference write word line, held high by its own driver
    y_top = ref_rows[-1]["y"] + y_wwlr
    core.hline("wwlr", "Metal3", xwwlr.span("wwl")[1], x_jog, xwwlr.y("wwl"))
    core.via("Via3", x_jog, xwwlr.y("wwl"))
    core.vline("wwlr", "Metal4", x_jog, xwwlr.y("wwl"), y_top)
    core.via("Via4", x_jog, y_top)
    # RBL blocks Metal5 here, so the last step to the line passes under it
    # in Metal4, between RBL and its vss line.
    x_under = snap((shields[0] + rbl_x) / 2)
    core.hline("wwlr", "Metal5", x_jog, x_under, y_top)
    core.via("Via4", x_under, y_top)
    core.hline("wwlr", "Metal4", x_under, x_wwlr, y_top)
    core.vline("wwlr", "Metal4", x_wwlr, ref_rows[0]["cell"].y("wwl"), y_top)
    core.label("wwlr", "Metal4", x_wwlr, ref_rows[0]["cell"].y("wwl"))
    core.stack("vhv_ref", wwl_x["vhv_data"], xwwlr.y("vhv"), ())
    core.tap(xwwlr, "vhv", wwl_x["vhv_data"])
    core.label("vhv_ref", "Metal4", wwl_x["vhv_data"], xwwlr.y("vhv"))

    # ------------------------------------------------------------------
    # Column lines
    # ------------------------------------------------------------------

    def line(net, x, taps, ends=()):
        low_y, high_y = core.column(net, x, taps, ends)
        core.label(net, "Metal4", x, high_y)

    line("wwl_en", wwl_x["wwl_en"], [(row["wwl"], "strobe") for row in data_rows])
    line("vhv_data", wwl_x["vhv_data"], [(row["wwl"], "vhv") for row in data_rows])
    line("vdd_wwl", wwl_x["vdd_wwl"], [(row["wwl"], "vdd") for row in data_rows]
         + [(xwwlr, pin) for pin in ("vdd", "sel", "strobe")])
    line("rwl_en", rwl_x["rwl_en"], [(row["rwl"], "strobe") for row in data_rows])
    line("vdd_rwl", rwl_x["vdd_rwl"], [(row["rwl"], "vdd") for row in data_rows + ref_rows]
         + [(row["rwl"], "sel") for row in ref_rows])
    line("rsl_en", rsl_x["rsl_en"], [(row["rsl"], "strobe") for row in data_rows])
    line("rsl_r", rsl_x["rsl_r"], [(row["rsl"], "strobe_r") for row in data_rows])
    line("vdd_rsl", rsl_x["vdd_rsl"], [(row["rsl"], "vdd") for row in data_rows])

    # vss lines and read bitline shields
    vss_x = [wwl_x["vss"], rwl_x["vss"], rsl_x["vss"]] + shields
    core.column("vss", wwl_x["vss"], [(row["wwl"], "vss") for row in data_rows] + [(xwwlr, "vss")], [y_strap])
    core.column("vss", rwl_x["vss"], [(row["rwl"], "vss") for row in data_rows + ref_rows], [y_strap])
    core.column("vss", rsl_x["vss"], [(row["rsl"], "vss") for row in data_rows], [y_strap])
    core.column("vss", shields[0], [(row["cell"], "vss") for row in data_rows]
                + [(row["dummy"], "vss") for row in ref_rows], [y_strap])
    core.column("vss", shields[1], [(row["dummy"], "vss") for row in data_rows]
                + [(row["cell"], "vss") for row in ref_rows], [y_strap])
    for row in ref_rows:
        core.tap(row["cell"], "rsl", shields[1])
    core.label("vss", "Metal4", shields[0], data_rows[-1]["cell"].y("vss"))

    # read bitlines, each stepped in by the same length
    for net, x, x_p, cells, dummies in (("rbl", rbl_x, rbl_p, "cell", "dummy"),
                                        ("rblr", rblr_x, rblr_p, "dummy", "cell")):
        taps = [(row[cells], "rbl") for row in data_rows] + [(row[dummies], "rbl") for row in ref_rows]
        for placed, pin in taps:
            core.tap(placed, pin, x)
            core.stack(net, x, placed.y(pin), ("Via4",))
        core.vline(net, "Metal5", x, y_pair, max(placed.y(pin) for placed, pin in taps))
        core.hline(net, "Metal5", x, x_p, y_pair)
        core.via("Via4", x_p, y_pair)
        core.column(net, x_p, [(pre_p, net), (sa_p, net)], [y_pair])
        core.label(net, "Metal4", x, data_rows[-1][cells].y("rbl"))

    # precharge clock
    pch_p = pick(overlap(pre_p.span("pch"), sa_p.span("rst")), [rbl_p, rblr_p, pre_vss, wbl_x] + wblr_x,
                 prefer=pch_dummy)
    core.column("pch_b", pch_dummy, [(row["dummy"], "rst") for row in data_rows], [y_pch])
    core.column("pch_b", pch_gc, [(row["dummy"], "rst") for row in ref_rows], [y_pch])
    core.column("pch_b", pch_p, [(pre_p, "pch")], [y_pch])
    for x in (pch_dummy, pch_gc, pch_p):
        core.via("Via4", x, y_pch)

    # The sense amplifier's own Metal4 fills its area, so lines that cross
    # it run on Metal5 and come down on a free pad.
    y_over = snap(y_sa + bb(sa).top + 0.6)
    y_under = snap(y_sa + bb(sa).bottom - 0.3)
    rst_x = core.landing("pch_b", sa_p, "rst", [wbl_x] + wblr_x + [rbl_p, rblr_p])
    core.vline("pch_b", "Metal5", rst_x, sa_p.y("rst"), y_pch)
    core.hline("pch_b", "Metal5", min(pch_gc, pch_p, rst_x), max(pch_dummy, pch_p, rst_x), y_pch)
    core.label("pch_b", "Metal4", pch_dummy, data_rows[-1]["dummy"].y("rst"))

    # write bitlines to the generators
    wbl_p = pick(level_p.span("wbl"), [], prefer=wbl_x)
    line("wbl", wbl_x, [(row["cell"], "wbl") for row in data_rows], [y_over])
    core.stack("wbl", wbl_x, y_over, ("Via4",))
    core.vline("wbl", "Metal5", wbl_x, y_over, y_wbl)
    core.hline("wbl", "Metal5", wbl_x, wbl_p, y_wbl)
    core.via("Via4", wbl_p, y_wbl)
    core.column("wbl", wbl_p, [(level_p, "wbl")], [y_wbl])
    for k, row in enumerate(ref_rows):
        net = "wblr%d" % k
        line(net, wblr_x[k], [(row["cell"], "wbl")], [y_over])
        core.stack(net, wblr_x[k], y_over, ("Via4",))
        core.vline(net, "Metal5", wblr_x[k], y_over, y_under)
        core.stack(net, wblr_x[k], y_under, ("Via4",))
        core.column(net, wblr_x[k], [(ref_p, net)], [y_under])

    # vss strap and periphery drops
    for x in vss_x:
        core.via("Via4", x, y_strap)
    vss_x.append(core.drop("vss", pre_p, "vss", y_strap, pre_vss))
    vss_x.append(core.drop("vss", sa_p, "vss", y_strap, x_pre - 2.0))
    vss_x.append(core.drop("vss", level_p, "vss", y_strap, level_p.span("vss")[1]))
    vss_x.append(core.drop("vss", ref_p, "vss", y_strap, ref_p.span("vss")[0]))
    core.hline("vss", "Metal5", min(vss_x), max(vss_x), y_strap)

    # ------------------------------------------------------------------
    # Periphery ports
    # ------------------------------------------------------------------

    core.port("vdd_pre", pre_p, "vdd")
    for net in ("sae", "out", "outb"):
        core.port(net, sa_p, net)
    core.port("vdd_sa", sa_p, "vdd")
    for net in ("t1", "t2", "t3", "pch_w", "share_w", "clear_w"):
        core.port(net, level_p, PORT_PINS.get(net, net))
    core.port("vdd_level", level_p, "vdd")
    for net in ("pch_r", "share_r", "margin_en", "force_n", "vref_force"):
        core.port(net, ref_p, PORT_PINS.get(net, net))
    core.port("vdd_ref", ref_p, "vdd")

    missing = [p for p in core_ports() if p not in core.labels]
    if missing:
        raise RuntimeError("core.py: ports not labelled: " + " ".join(missing))
    core.column_pitch = snap(x_dum + bb(dummy).right - x_gc - bb(gc).left)

    # origin at the lower left corner
    corner = core.cell.dbbox()
    core.cell.transform(pya.DTrans(-snap(corner.left), -snap(corner.bottom)))
    return core


# ----------------------------------------------------------------------------
# Wire loads
# ----------------------------------------------------------------------------

def extract_coefficients():
    """First areacap and perimeter values of metal1 to metal5 (aF/um2, aF/um)."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "magic", "ihp-sg13g2-extract.tech")
    found = {}
    for text in open(path):
        match = re.match(r"\s*default(areacap|perimeter)\s+allm(\d)\s+metal\d\s+([\d.]+)", text)
        if match and 1 <= int(match.group(2)) <= 5:
            found.setdefault(("Metal" + match.group(2), match.group(1)), float(match.group(3)))
    return found


def wire_loads(core):
    """Capacitance to substrate of the top cell's wiring, in fF."""
    coefficients = extract_coefficients()
    dbu = core.d.layout.dbu
    loads = {}
    for (net, layer), shapes in core.wires.items():
        region = pya.Region()
        for shape in shapes:
            region.insert(shape.to_itype(dbu))
        region.merge()
        area = region.area() * dbu * dbu
        perimeter = region.perimeter() * dbu
        loads[net] = loads.get(net, 0.0) + (area * coefficients[(layer, "areacap")]
                                            + perimeter * coefficients[(layer, "perimeter")]) / 1000
    # Metal3 row line over the macro's other columns
    per_um = (TRACK * coefficients[("Metal3", "areacap")] + 2 * coefficients[("Metal3", "perimeter")]) / 1000
    macro = MACRO_COLUMNS * core.column_pitch * per_um

    def row_mean(name):
        return sum(loads["%s%d" % (name, i)] for i in range(DATA_ROWS)) / DATA_ROWS

    table = [(net, loads[net]) for net in ("wbl", "rbl", "rblr", "wblr0", "wblr1", "wblr2", "wwlr",
                                           "pch_b", "wwl_en", "rwl_en", "rsl_en", "rsl_r", "sae",
                                           "ref_en0", "ref_en1", "ref_en2")]
    table += [(name + "_row", row_mean(name)) for name in ("wwl", "rwl", "rsl", "sel")]
    table += [(name + "_macro", macro) for name in ("wwl", "rwl", "rsl")]
    return table


def write_wires(path, table, core):
    """The geometric estimates as JSON, for python/domgain/core_wires.py, which
    takes the core's own lines from the extraction and only the macro lines
    (over the columns that are not drawn) from here."""
    import json
    found = {"c_" + name if not name.endswith("_macro") else name: round(value, 4) for name, value in table}
    found["macro_columns"] = MACRO_COLUMNS
    found["column_pitch_um"] = round(core.column_pitch, 3)
    with open(path, "w") as stream:
        json.dump(found, stream, indent=1, sort_keys=True)
        stream.write("\n")


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def build_leaves(drawing):
    """Every leaf in the one layout, by name."""
    return {row.cell.name: row for row in (build(drawing) for build in LEAVES)}


def write(drawing, cell):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    options.add_cell(cell.cell_index())
    path = os.path.join(OUT, cell.name + ".gds")
    drawing.layout.write(path, options)
    return path


def plot(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                                       "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    bbox = view.cellview(0).layout().top_cell().dbbox()
    width = 700
    view.save_image(png, width, int(width * bbox.height() / bbox.width()))


def main():
    os.makedirs(OUT, exist_ok=True)
    only = globals().get("only_cells")
    drawing = Drawing()
    rows = build_leaves(drawing)
    for name, row in rows.items():
        if only and name not in only.split(","):
            continue
        write(drawing, row.cell)
        bbox = row.cell.dbbox()
        print("%-14s %7.2f x %6.2f um" % (name, bbox.width(), bbox.height()))
    if only:
        return

    core = assemble(drawing, rows)
    gds = write(drawing, core.cell)
    bbox = core.cell.dbbox()
    print("%-14s %7.2f x %6.2f um, (%.2f, %.2f) to (%.2f, %.2f), %.0f um2"
          % ("column_core", bbox.width(), bbox.height(), bbox.left, bbox.bottom,
             bbox.right, bbox.top, bbox.width() * bbox.height()))

    table = wire_loads(core)
    print("wire loads of the core (fF)")
    for name, value in table:
        print("  c_%-12s %8.3f" % (name, value))
    if globals().get("wires"):
        write_wires(wires if os.path.isabs(wires) else os.path.join(ROOT, wires), table, core)
    if globals().get("png"):
        plot(gds, os.path.join(ROOT, png))


main()
