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
        self.drops = {}            # net -> x of a Via3 to a Metal4 line between rows
        self.gates = {}            # net -> (x, y) of a gate's Metal4 stub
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
        # gates rise on Metal4, away from the Metal2 of their own drains
        box(self.cell, self.d, "Via1", xg - VIA / 2, ys + 0.15 - VIA / 2, xg + VIA / 2, ys + 0.15 + VIA / 2)
        for layer in ("Metal2", "Metal3"):
            box(self.cell, self.d, layer, xg - 0.13, ys - 0.01, xg + 0.13, ys + 0.55)
        for layer in ("Via2", "Via3"):
            box(self.cell, self.d, layer, xg - VIA / 2, ys + 0.40 - VIA / 2, xg + VIA / 2, ys + 0.40 + VIA / 2)
        self.gates.setdefault(gate, []).append((xg, ys + 0.40))
        self.top = max(self.top, ys + 0.55)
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
        nets = [n for n in first if not n or n in here]
        nets += [p for p in self.ports if p not in nets and p in here]
        nets += sorted(n for n in here if n not in nets)
        y0 = self.top + 0.60
        self.track_y = {}
        islands = [xi + 0.63 for d, x, xi in self.caps]
        self.right = snap(max([self.x] + islands))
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
            if net in self.ports and self.full:
                x1, x2 = min(x1, 0.0), max(x2, self.right)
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
            self.track_x[net] = (x1, x2)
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


def leaf(drawing, name, order=(), caps=(), first=(), full=False, rows=None, pairs=()):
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
    x = 0.0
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
    return leaf(drawing, "gc_cell", order=CELL_ORDER, caps=["XCS"], first=CELL_TRACKS, full=True)


def ref_cell(drawing):
    return leaf(drawing, "ref_cell", order=CELL_ORDER, caps=["XCS"], first=CELL_TRACKS, full=True)


def dummy_cell(drawing):
    return leaf(drawing, "dummy_cell", full=True)


def wwl_driver(drawing):
    return leaf(drawing, "wwl_driver")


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
    # enable and footer timing below, the latch with its input and
    # regeneration pairs in common centroid in the middle, the decision
    # gates and the output latch on top.
    return leaf(drawing, "sense_amp", rows=[
        [["XSAEP", "XENP1", "XENP2", "XD1P", "XFAP", "XFBP"],
         ["XFBN", "XFAN", "XD1N", "XENN2", "XENN1", "XSAEN"]],
        [["XF", "XN:a", "XNB:a", "XNB:b~", "XN:b~", "XFB~"],
         ["XRST", "XP:a", "XPB:a", "XEQX", "XPB:b~", "XP:b~", "XRSTB~"]],
        [["XSB2P", "XSB1P", "XXIP", "XRIP", "XXBIP~", "XS1P~", "XS2P~"],
         ["XSB2N", "XSB1N", "XXIN", "XRIN", "XXBIN~", "XS1N~", "XS2N~"],
         ["XO1NA", "XO1NB", "XO1NC", "XO2NA", "XO2NB", "XO3NA", "XO3NB", "XO3NC", "XO4NA", "XO4NB"],
         ["XO1PA", "XO1PB", "XO1PC", "XO2PA", "XO2PB", "XO3PA", "XO3PB", "XO3PC", "XO4PA", "XO4PB"]]],
        first=["", "x", "", "xb", "", "rbl", "fire", "rblr", ""], pairs=[(("x", "xb"), 1, "en")])


def level_gen(drawing):
    return leaf(drawing, "level_gen", caps=["XCA", "XCB"], first=["seg_a", "seg_b", "vss"])


def ref_gen(drawing):
    return leaf(drawing, "ref_gen", caps=["XC0", "XC1", "XC2"],
                first=["div0", "div1", "div2", "vss"])


LEAVES = [gc_cell, ref_cell, dummy_cell, wwl_driver, rwl_driver, rsl_driver,
          bl_precharge, sense_amp, level_gen, ref_gen]


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def main():
    os.makedirs(OUT, exist_ok=True)
    only = globals().get("only_cells")
    for build in LEAVES:
        if only and build.__name__ not in only.split(","):
            continue
        drawing = Drawing()
        row = build(drawing)
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.clear_cells()
        options.add_cell(row.cell.cell_index())
        path = os.path.join(OUT, row.cell.name + ".gds")
        drawing.layout.write(path, options)
        bbox = row.cell.dbbox()
        print("%-14s %7.2f x %6.2f um" % (row.cell.name, bbox.width(), bbox.height()))


main()
