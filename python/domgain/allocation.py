# ============================================================================
# allocation.py   storage and reference level allocation
# ============================================================================

"""Levels and references that reach their bounds at the same time.

Each stored level drifts in the hold as

    dVh/dt = -I(Vh) / Ch(Vh)

where Vh is the storage node in the hold (RSL at VDD, so the node is lifted
above its written read-state value Vr), I is the current leaving the node
and Ch the node's capacitance in that state.  Charge conservation maps
Vr to Vh when RSL rises and back when it falls (the lift map).  A level is
read against the references on either side, so at the end of a hold of
length T it must stay a margin m_hold inside them under the worse WBL state,
and when written it must lie a margin m_read from both (the mismatch margin
at the slow corner).  The allocation finds the longest T for which the four
levels and three references fit between 0 and VDD with R01 no lower than the
sensing floor, which places every level on its bound at that same T.

With reads, each level also carries the read disturb of that many reads of
its row within the hold: the node loses charge to the ST's channel at every
read, so the level falls at rest by the reads times its loss per read.
"""

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

WBL_STATES        = ("high_wbl0", "high_wbl1")
LEVELS            = ("L0", "R01", "L1", "R12", "L2", "R23", "L3")
DATA_LEVELS       = ("L1", "L2", "L3")
READ_HOLD_SECONDS = 30e-6


class TableError(Exception):
    """A leakage table is missing, garbled or not of the hold states needed."""


# ----------------------------------------------------------------------------
# Cell model from one leakage table
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Cell:
    vdd: float
    sn_v: np.ndarray
    current_a: dict
    c_hold_v: np.ndarray
    c_hold_f: np.ndarray
    c_read_f: np.ndarray
    lift_read_v: np.ndarray
    lift_hold_v: np.ndarray
    check: dict

    def hold_rate(self, volts, state):
        """dVh/dt in the hold."""
        current = np.interp(volts, self.sn_v, self.current_a[state])
        return -current / np.interp(volts, self.c_hold_v, self.c_hold_f)

    def lift(self, read_v):
        return float(np.interp(read_v, self.lift_read_v, self.lift_hold_v))

    def unlift(self, hold_v):
        return float(np.interp(hold_v, self.lift_hold_v, self.lift_read_v))

    def channel_charge(self, read_v):
        """Charge that the node holds in the ST's channel in the read state, over the hold state."""
        grid = np.linspace(0.0, read_v, 201)
        excess = np.clip(np.interp(grid, self.c_hold_v, self.c_read_f) - np.interp(grid, self.c_hold_v, self.c_hold_f), 0.0, None)
        return float(np.trapezoid(excess, grid))

    def after_hold(self, read_v, seconds, state, drop_v=0.0):
        """The read-state level after a hold of this length and a further fall of drop_v at rest."""
        if seconds <= 0 and drop_v == 0:
            return float(read_v)
        hold_v = self.lift(read_v)
        if seconds > 0:
            solution = solve_ivp(lambda time, v: self.hold_rate(v, state), (0.0, seconds), [hold_v],
                                 method="LSODA", rtol=1e-8, atol=1e-9)
            if not solution.success:
                raise TableError(f"the hold of {read_v:.3f} V could not be integrated ({solution.message})")
            hold_v = float(solution.y[0, -1])
        return self.unlift(hold_v - drop_v)

    def extreme(self, read_v, seconds, side, drop_v=0.0):
        """The lowest (side -1) or highest (side +1) level over both WBL states, the written level included.

        Reads only lower a level, so drop_v counts on the low side alone.
        """
        if side > 0:
            return max([read_v] + [self.after_hold(read_v, seconds, state) for state in WBL_STATES])
        return min([self.after_hold(read_v, 0.0, None, drop_v)] + [self.after_hold(read_v, seconds, state, drop_v) for state in WBL_STATES])


def load_cell(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path} is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path} is not a leakage table ({error})") from None
    try:
        sn = np.asarray(record["sn_v"], float)
        current = {state: np.asarray(record["current_a"][state]["total"], float) for state in WBL_STATES}
        capacitance = record["capacitance_f"]
        c_v = np.asarray(capacitance["sn_v"], float)
        c_hold = np.asarray(capacitance["rsl_high"], float)
        c_read = np.asarray(capacitance["rsl_low"], float)
        hold = record["hold"]
        read_v = np.asarray(hold["high_wbl0"]["start_v"], float)
        lifted_v = np.asarray(hold["high_wbl0"]["lifted_v"], float)
        check = {state: (np.asarray(hold[state]["start_v"], float), np.asarray(hold[state]["end_v"], float)) for state in WBL_STATES}
        vdd = float(record["vdd"])
        seconds = float(record["hold_seconds"])
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path} lacks a part of the leakage table ({error!r})") from None
    arrays = [sn, c_v, c_hold, c_read, read_v, lifted_v, *current.values()]
    if any(array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)) for array in arrays):
        raise TableError(f"{path} holds an empty, short or non-finite column")
    if len(sn) != len(current["high_wbl0"]) or len(sn) != len(current["high_wbl1"]) or len(c_v) != len(c_hold) or len(c_v) != len(c_read):
        raise TableError(f"{path} has columns of unequal length")
    if np.any(np.diff(sn) <= 0) or np.any(np.diff(c_v) <= 0) or np.any(np.diff(read_v) <= 0) or np.any(np.diff(lifted_v) <= 0):
        raise TableError(f"{path} has a sweep or lift map that is not rising")
    if np.any(c_hold <= 0) or np.any(c_read <= 0):
        raise TableError(f"{path} has a capacitance that is not positive")
    cell = Cell(vdd, sn, current, c_v, c_hold, c_read, read_v, lifted_v, {"seconds": seconds, **check})
    return cell


def model_error_mv(cell):
    """Largest gap between the model's hold and the bench's transient hold, in mV."""
    worst = 0.0
    seconds = cell.check["seconds"]
    for state in WBL_STATES:
        start, end = cell.check[state]
        for level, measured in zip(start, end):
            worst = max(worst, abs(cell.after_hold(level, seconds, state) - measured))
    return 1e3 * worst


# ----------------------------------------------------------------------------
# Allocation
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Rules:
    """Margins, the top level, and the reads of one row carried within the hold.

    disturb_v holds the loss per read at rest, in volts, of the levels given;
    L3 must be among them whenever reads are carried.
    """

    floor_v: float
    read_margin_v: float
    hold_margin_v: float
    top_fraction: float
    reads: int = 0
    disturb_v: dict = dataclasses.field(default_factory=dict)


def loss_share(cell, rules, level, read_v):
    """Loss per read of a level at this read-state voltage, as a share of L3's at the same supply."""
    if level in rules.disturb_v:
        return rules.disturb_v[level] / rules.disturb_v["L3"]
    # A level without its own figure takes L3's scaled by the ST's channel
    # charge, through which its gate tunnels. Tunnelling falls far faster than
    # the charge below L3, so this overstates the loss of L1 and L2.
    top = cell.channel_charge(rules.top_fraction * cell.vdd)
    if not top > 0:
        raise TableError(f"the {cell.vdd:.2f} V table shows no channel charge at L3 to scale the loss per read by")
    return cell.channel_charge(read_v) / top


def read_drop(cell, rules, level, read_v):
    """Fall at rest of a level from all the reads that the rules carry."""
    if not rules.reads:
        return 0.0
    return rules.reads * rules.disturb_v["L3"] * loss_share(cell, rules, level, read_v)


def _lowest_level(cells, rules, seconds, reference, level):
    """The lowest written fraction of this level that stays above this reference fraction."""

    def short(fraction):
        return max(reference * cell.vdd + rules.hold_margin_v
                   - cell.extreme(fraction * cell.vdd, seconds, -1, read_drop(cell, rules, level, fraction * cell.vdd))
                   for cell in cells)

    least = reference + max(rules.read_margin_v / cell.vdd for cell in cells)
    if short(least) <= 0:
        return least
    if short(1.0) > 0:
        return math.inf
    return brentq(short, least, 1.0, xtol=1e-7)


def _reference_above(cells, rules, seconds, level):
    return max(max(level + rules.read_margin_v / cell.vdd, (cell.extreme(level * cell.vdd, seconds, 1) + rules.hold_margin_v) / cell.vdd)
               for cell in cells)


def pack(cells, rules, seconds):
    """Fractions of VDD placed from the bottom for a hold of this length, or None if L3 does not fit."""
    placed = {"L0": 0.0}
    placed["R01"] = max(max(rules.floor_v / cell.vdd for cell in cells), _reference_above(cells, rules, seconds, 0.0))
    for level, reference, above in (("L1", "R01", "R12"), ("L2", "R12", "R23")):
        placed[level] = _lowest_level(cells, rules, seconds, placed[reference], level)
        if not math.isfinite(placed[level]):
            return None
        placed[above] = _reference_above(cells, rules, seconds, placed[level])
    if _lowest_level(cells, rules, seconds, placed["R23"], "L3") > rules.top_fraction:
        return None
    placed["L3"] = rules.top_fraction
    return placed


def allocate(cells, rules, shortest=1e-7, longest=1.0):
    """The longest hold that the levels allow, and the levels for it."""
    if pack(cells, rules, shortest) is None:
        raise TableError("no allocation fits even without a hold: the margins or the floor leave no room")
    low, high = math.log(shortest), math.log(longest)
    if pack(cells, rules, longest) is not None:
        return longest, pack(cells, rules, longest)
    for _ in range(40):
        middle = 0.5 * (low + high)
        if pack(cells, rules, math.exp(middle)) is None:
            high = middle
        else:
            low = middle
    seconds = math.exp(low)
    return seconds, pack(cells, rules, seconds)


def uniform(rules, floor_fraction):
    """Even spacing from the sensing floor to the top level."""
    step = (rules.top_fraction - floor_fraction) / 5
    return {"L0": 0.0, **{name: floor_fraction + step * k for k, name in enumerate(LEVELS[1:])}}


def retention(cells, rules, placed, longest=1.0):
    """The first time at which a level of this placement reaches its bound."""

    def fits(seconds):
        for cell in cells:
            volts = {name: placed[name] * cell.vdd for name in LEVELS}
            for level, below, above in (("L0", None, "R01"), ("L1", "R01", "R12"), ("L2", "R12", "R23"), ("L3", "R23", None)):
                if below:
                    drop = read_drop(cell, rules, level, volts[level])
                    if cell.extreme(volts[level], seconds, -1, drop) < volts[below] + rules.hold_margin_v:
                        return False
                if above and cell.extreme(volts[level], seconds, 1) > volts[above] - rules.hold_margin_v:
                    return False
        return True

    if not fits(0.0):
        return 0.0
    if fits(longest):
        return longest
    low, high = math.log(1e-9), math.log(longest)
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if fits(math.exp(middle)) else (low, middle)
    return math.exp(low)


def read_reserves(cell, rules, placed, seconds=READ_HOLD_SECONDS):
    """{level: fall at rest that the level can still take from reads after this hold}.

    The bound is the reference below plus the hold margin, both in the read
    state, so each is lifted to the node's voltage at rest.
    """
    reserves = {}
    for level, below in zip(DATA_LEVELS, ("R01", "R12", "R23")):
        lowest = cell.extreme(placed[level] * cell.vdd, seconds, -1)
        reserves[level] = cell.lift(lowest) - cell.lift(placed[below] * cell.vdd + rules.hold_margin_v)
    return reserves


# ----------------------------------------------------------------------------
# Capacitor ratios
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Parasitics:
    """Fixed capacitance on each shared line, besides the drawn MIMs and the node."""

    cell_segment_f: float
    reference_line_f: float
    switch_node_f: float
    mim_area_f_per_um2: float = 1.5e-15
    mim_perimeter_f_per_um: float = 40e-18
    mim_min_um: float = 1.5


def node_charge(capacitance_v, capacitance_f, volts):
    """Charge taken by the storage node from 0 V to this voltage (read state)."""
    grid = np.linspace(0.0, volts, 201)
    return float(np.trapezoid(np.interp(grid, capacitance_v, capacitance_f), grid))


def mim_side(capacitance, parasitics):
    """Side of a square MIM of this capacitance, on a 5 nm grid."""
    area, perimeter = parasitics.mim_area_f_per_um2, parasitics.mim_perimeter_f_per_um
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    if side < parasitics.mim_min_um:
        raise TableError(f"a MIM of {capacitance * 1e15:.2f} fF is under the smallest drawn size")
    return round(side / 0.005) * 0.005


def mim_value(side, parasitics):
    return parasitics.mim_area_f_per_um2 * side ** 2 + parasitics.mim_perimeter_f_per_um * 4 * side


def capacitors(placed, vdd, capacitance_v, capacitance_f, parasitics, coupling_v, extra=None):
    """MIM sizes of the level segments and the reference dividers.

    A written level is the charge share of the precharged capacitors with the
    node; a data level is written above its target by the WWL-fall coupling.
    The references' word line is held high, so they see no coupling.  Segment
    A alone gives L1 and A with B gives L2.  Every reference shares a divider
    precharged to VDD into its erased line, which includes its cell's node,
    because the write transistor erases a node fast at every corner but has
    too little overdrive at ss to lift it to VDD.  'extra' adds a calibrated
    capacitance to the side of each share that starts at 0 V.
    """

    def charge(volts):
        return node_charge(capacitance_v, capacitance_f, volts)

    extra = {name: 0.0 for name in SHARED} | (extra or {})
    written = {name: min(placed[name] * vdd + (0.0 if name.startswith("R") else coupling_v), vdd)
               for name in LEVELS}
    total_fixed = parasitics.cell_segment_f

    # L1 is A shared into B, the segment and the node; L2 is A and B shared
    # into the segment and the node; the node starts at 0 V in both
    v1, v2 = written["L1"], written["L2"]
    k1 = ((total_fixed + extra["L1"]) * v1 + charge(v1)) / (vdd - v1)
    g1 = v1 / (vdd - v1)
    k2 = ((total_fixed + extra["L2"]) * v2 + charge(v2)) / (vdd - v2)
    a = (k1 + g1 * k2) / (1 + g1) - parasitics.switch_node_f
    b = k2 - a - 2 * parasitics.switch_node_f
    if a <= 0 or b <= 0:
        raise TableError("the level targets give a segment of no capacitance")
    sizes = {"seg_a": mim_side(a, parasitics), "seg_b": mim_side(b, parasitics)}

    line = parasitics.reference_line_f
    for name, key in (("R01", "ref01"), ("R12", "ref12"), ("R23", "ref23")):
        volts = written[name]
        # divider at vdd, line and node at 0 V
        divider = ((line + extra[name]) * volts + charge(volts)) / (vdd - volts) - parasitics.switch_node_f
        sizes[key] = mim_side(divider, parasitics)
    return sizes, written


SHARED = ("L1", "L2", "R01", "R12", "R23")


def achieved(sizes, vdd, capacitance_v, capacitance_f, parasitics, extra=None):
    """Written levels that these drawn sizes give, from the same charge balance."""
    extra = {name: 0.0 for name in SHARED} | (extra or {})

    def share(high_f, low_f, node_start):
        def balance(volts):
            node = node_charge(capacitance_v, capacitance_f, volts) - node_charge(capacitance_v, capacitance_f, node_start)
            return high_f * (volts - vdd) + low_f * volts + node
        return brentq(balance, 0.0, vdd)

    node = parasitics.switch_node_f
    a, b = mim_value(sizes["seg_a"], parasitics) + node, mim_value(sizes["seg_b"], parasitics) + node
    fixed, line = parasitics.cell_segment_f, parasitics.reference_line_f
    return {
        "L1": share(a, b + fixed + extra["L1"], 0.0),
        "L2": share(a + b, fixed + extra["L2"], 0.0),
        "R01": share(mim_value(sizes["ref01"], parasitics) + node, line + extra["R01"], 0.0),
        "R12": share(mim_value(sizes["ref12"], parasitics) + node, line + extra["R12"], 0.0),
        "R23": share(mim_value(sizes["ref23"], parasitics) + node, line + extra["R23"], 0.0),
    }


def calibrate(sizes, measured, vdd, capacitance_v, capacitance_f, parasitics):
    """The extra capacitance on each share's 0 V side that makes the model give the measured level."""
    node = parasitics.switch_node_f
    low = {"L1": mim_value(sizes["seg_b"], parasitics) + node + parasitics.cell_segment_f, "L2": parasitics.cell_segment_f,
           "R01": parasitics.reference_line_f, "R12": parasitics.reference_line_f,
           "R23": parasitics.reference_line_f}
    found = {}
    for name in SHARED:
        def error(value, name=name):
            return achieved(sizes, vdd, capacitance_v, capacitance_f, parasitics, {name: value})[name] - measured[name]
        try:
            found[name] = brentq(error, -0.9 * low[name], 60e-15, xtol=1e-19)
        except ValueError:
            raise TableError(f"no extra capacitance explains the measured {name}") from None
    return found


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def load_written(path):
    """{'sizes': side in um of each MIM, 'levels': volts} measured by the write_levels bench."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        sizes = {key: float(record["sizes"][key]) for key in ("seg_a", "seg_b", "ref01", "ref12", "ref23")}
        levels = {name: float(record["levels"][name]) for name in SHARED}
    except FileNotFoundError:
        raise TableError(f"{path} is missing") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path} is not a table of written levels ({error!r})") from None
    return {"sizes": sizes, "levels": levels}


def disturb_text(rules):
    if not rules.reads:
        return "none"
    given = ", ".join(f"{name} {1e3 * rules.disturb_v[name]:.4f} mV" for name in DATA_LEVELS if name in rules.disturb_v)
    return f"{rules.reads} reads of one row, {given} a read at rest"


def reserve_lines(cells, rules, placed):
    """Comment lines of each level's read reserve after the hold and its share of L3's loss per read."""
    lines = [f"* Read disturb carried within the hold: {disturb_text(rules)}",
             f"* Reserve for reads after a {READ_HOLD_SECONDS * 1e6:.0f} us hold, volts at rest, and each",
             "* level's loss per read as a share of L3's:"]
    for cell in cells:
        for level, volts in read_reserves(cell, rules, placed).items():
            lines.append(f"*   {f'reserve_{cell.vdd:.2f}v_{level.lower()}_v':<22s}= {volts:.5f}")
        for level in DATA_LEVELS[:2]:
            share = loss_share(cell, rules, level, placed[level] * cell.vdd)
            lines.append(f"*   {f'share_{cell.vdd:.2f}v_{level.lower()}':<22s}= {share:.5f}")
    return lines


def include_text(sizes, placed, seconds, uniform_seconds, sources, reserves):
    lines = [
        "* " + "=" * 76,
        "* allocation.spice   drawn MIM sizes of the level allocation",
        "* " + "=" * 76,
        "",
        "* Generated by python/domgain/allocation.py (make allocation) from",
        *[f"* {source}" for source in sources],
        "* Do not edit: run the generator again.",
        "*",
        "* Target levels as fractions of VDD, read state, after the WWL fall:",
        "*   " + "  ".join(f"{name} {placed[name]:.4f}" for name in LEVELS),
        f"* Longest hold with every level inside its bounds, reads below included: {seconds * 1e6:.1f} us",
        f"* (uniform spacing from the floor: {uniform_seconds * 1e6:.1f} us)",
        "*",
        *reserves,
        "",
    ]
    for key, side in sizes.items():
        lines.append(f".param {key + '_side':<14s} = {side:.3f}u")
    return "\n".join(lines) + "\n"


def parse_disturb(words):
    """{level: volts per read} from one figure for L3 or from NAME=VALUE pairs that include L3."""
    if len(words) == 1 and "=" not in words[0]:
        words = [f"L3={words[0]}"]
    found = {}
    for word in words:
        name, _, value = word.partition("=")
        if name not in DATA_LEVELS or name in found:
            raise ValueError(f"'{word}' names no level of {', '.join(DATA_LEVELS)} or names one twice")
        found[name] = float(value)
        if not found[name] > 0:
            raise ValueError(f"'{word}' is not a loss above zero")
    if "L3" not in found:
        raise ValueError("the loss per read of L3 must be given")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="level allocation from leakage tables")
    parser.add_argument("tables", nargs="+", help="leakage tables (leakage.json) at the fast, hot corner")
    parser.add_argument("--capacitance", required=True, help="leakage table at the typical corner, for the node's charge")
    parser.add_argument("--floor", type=float, required=True, help="sensing floor in volts")
    parser.add_argument("--read-margin", type=float, required=True, help="margin to each reference when written, volts")
    parser.add_argument("--hold-margin", type=float, required=True, help="margin to each reference after the hold, volts")
    parser.add_argument("--coupling", type=float, required=True, help="WWL-fall coupling onto the node, volts")
    parser.add_argument("--cell-segment", type=float, required=True, help="fixed capacitance of the cell segment, farads")
    parser.add_argument("--reference-line", type=float, required=True, help="fixed capacitance of a reference line, farads")
    parser.add_argument("--switch-node", type=float, required=True, help="switch junctions on each segment or divider node, farads")
    parser.add_argument("--written", help="levels written at tt by the write_levels bench, with the sizes used")
    parser.add_argument("--reads", type=int, help="reads of one row carried within the hold")
    parser.add_argument("--disturb-per-read", nargs="+", metavar="VOLTS",
                        help="loss per read at rest of L3, or NAME=VOLTS of L3 and any of L1 and L2")
    parser.add_argument("--output", required=True, help="generated SPICE include")
    args = parser.parse_args(argv)
    if (args.reads is None) != (args.disturb_per_read is None):
        parser.error("--reads and --disturb-per-read go together")
    disturb = {}
    if args.reads is not None:
        if args.reads < 0:
            parser.error("--reads cannot be negative")
        try:
            disturb = parse_disturb(args.disturb_per_read)
        except ValueError as error:
            parser.error(f"--disturb-per-read: {error}")
    try:
        cells = [load_cell(path) for path in args.tables]
        typical = load_cell(args.capacitance)
        rules = Rules(args.floor, args.read_margin, args.hold_margin, 1.0 - args.coupling / min(cell.vdd for cell in cells),
                      args.reads or 0, disturb)
        seconds, placed = allocate(cells, rules)
        floor_fraction = max(args.floor / cell.vdd for cell in cells)
        baseline = uniform(rules, floor_fraction)
        baseline_seconds = retention(cells, rules, baseline)
        parasitics = Parasitics(args.cell_segment, args.reference_line, args.switch_node)
        raw = json.loads(Path(args.capacitance).read_text())["capacitance_f"]
        c_v, c_f = np.asarray(raw["sn_v"], float), np.asarray(raw["rsl_low"], float)
        extra = {}
        if args.written:
            record = load_written(args.written)
            extra = calibrate(record["sizes"], record["levels"], typical.vdd, c_v, c_f, parasitics)
        sizes, written = capacitors(placed, typical.vdd, c_v, c_f, parasitics, args.coupling, extra)
        drawn = achieved(sizes, typical.vdd, c_v, c_f, parasitics, extra)
        reserves = {cell.vdd: read_reserves(cell, rules, placed) for cell in cells}
        lines = reserve_lines(cells, rules, placed)
    except TableError as error:
        sys.exit(f"allocation: {error}")
    sources = [Path(path).name for path in [*args.tables, args.capacitance, *([args.written] if args.written else [])]]
    Path(args.output).write_text(include_text(sizes, placed, seconds, baseline_seconds, sources, lines))
    for cell in cells:
        print(f"model_error_{cell.vdd:.2f}v_mv = {model_error_mv(cell):.4g}")
    print(f"retention_us = {seconds * 1e6:.6g}")
    print(f"uniform_retention_us = {baseline_seconds * 1e6:.6g}")
    for name in LEVELS:
        print(f"{name.lower()}_fraction = {placed[name]:.5f}")
    for name, volts in drawn.items():
        print(f"{name.lower()}_drawn_error_mv = {1e3 * (volts - written[name]):.4g}")
    for name, value in extra.items():
        print(f"{name.lower()}_extra_ff = {value * 1e15:.4g}")
    for vdd, found in reserves.items():
        for level, volts in found.items():
            print(f"read_reserve_{vdd:.2f}v_{level.lower()}_v = {volts:.5g}")


if __name__ == "__main__":
    main()
