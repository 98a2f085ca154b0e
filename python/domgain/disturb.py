# ============================================================================
# disturb.py   storage-node loss per read and reads carried
# ============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import waves as w

NODE           = "xcol.xcore.xrows.xcell5.sn"
ROW_SELECT     = "sel5"
ROW_SOURCE     = "rsl5"
WRITE_STROBE   = "xcol.wwl_en"
READ_STROBE    = "xcol.rsl_r"
CODE           = ("t1", "t2", "t3")
SHORTEST_BURST = 12
SAMPLE_LEAD    = 50e-12

RESERVE = re.compile(r"(?m)^\*\s+(reserve|share)_(\d+\.\d\d)v_(l[123])(?:_v)?\s*=\s*([-+0-9.eE]+)\s*$")


class DisturbError(Exception):
    """The run or the allocation does not give what the loss per read needs."""


# ----------------------------------------------------------------------------
# Accesses of the row
# ----------------------------------------------------------------------------

def _selected(data, vdd, when, what):
    if w.value_at(data["time"], w.signal(data, ROW_SELECT), when) <= vdd / 2:
        raise DisturbError(f"the {what} at {when * 1e9:.3f} ns is not to row 5")


def writes(data, vdd):
    """(time, level) of every write of row 5, the level from the code at the rising WWL strobe."""
    found = []
    for when in w.crossings(data["time"], w.signal(data, WRITE_STROBE), vdd / 2, True, w.SETTLED):
        _selected(data, vdd, when, "write")
        found.append((float(when), len(w.high_at(data, CODE, when, vdd / 2))))
    return found


def reads(data, vdd):
    """(start, end) of the read strobe of every read of row 5."""
    time, strobe = data["time"], w.signal(data, READ_STROBE)
    found = []
    ends = w.crossings(time, strobe, vdd / 2, False, w.SETTLED)
    for start in w.crossings(time, strobe, vdd / 2, True, w.SETTLED):
        _selected(data, vdd, start, "read")
        later = ends[ends > start]
        if not later.size:
            raise DisturbError(f"the read strobe that rises at {start * 1e9:.3f} ns never falls")
        found.append((float(start), float(later[0])))
    return found


def source_low_times(data, vdd, read_windows):
    """Time that row 5's RSL spends below VDD/2 in each read."""
    time, source = data["time"], w.signal(data, ROW_SOURCE)
    times = []
    for start, end in read_windows:
        falls = w.crossings(time, source, vdd / 2, False, start)
        if not falls.size or falls[0] > end:
            raise DisturbError(f"RSL of row 5 never falls in the read at {start * 1e9:.3f} ns")
        rises = w.crossings(time, source, vdd / 2, True, falls[0])
        if not rises.size:
            raise DisturbError(f"RSL of row 5 never rises after the read at {start * 1e9:.3f} ns")
        times.append(float(rises[0] - falls[0]))
    return times


# ----------------------------------------------------------------------------
# Loss per read
# ----------------------------------------------------------------------------

def bursts(data, vdd, read_windows):
    """{level: storage node at rest before each read of the burst and after its last}."""
    time = data["time"]
    edges = w.crossings(time, w.signal(data, "clk"), vdd / 2, True, w.SETTLED)
    write_events = writes(data, vdd)
    if not read_windows:
        raise DisturbError("the run holds no read of row 5")

    # reads by the write before them
    groups = {}
    for start, end in read_windows:
        before = [(when, level) for when, level in write_events if when < start]
        if not before:
            raise DisturbError(f"row 5 is read at {start * 1e9:.3f} ns before any write")
        groups.setdefault(before[-1], []).append((start, end))

    found = {}
    for (_, level), windows in groups.items():
        if level in found:
            raise DisturbError(f"L{level} is written twice; each burst needs its own level")
        if len(windows) < SHORTEST_BURST:
            raise DisturbError(f"the L{level} burst holds {len(windows)} reads, fewer than {SHORTEST_BURST}")
        # The node is sampled just before each clock edge, at rest with RSL
        # high, so the loss is in the same at-rest volts as the reserve.
        points = []
        for start, _ in windows:
            earlier = edges[edges < start]
            if not earlier.size:
                raise DisturbError(f"no clock edge starts the read at {start * 1e9:.3f} ns")
            points.append(float(earlier[-1]))
        later = edges[edges > windows[-1][1]]
        if not later.size:
            raise DisturbError(f"the run ends before the clock edge after the L{level} burst")
        points.append(float(later[0]))
        samples = []
        for edge in points:
            when = edge - SAMPLE_LEAD
            if w.value_at(time, w.signal(data, "rest"), when) <= vdd / 2:
                raise DisturbError(f"the column is not at rest at {when * 1e9:.3f} ns, where row 5 is sampled")
            samples.append(w.value_at(time, w.signal(data, NODE), when))
        found[level] = np.array(samples)
    return found


def loss_per_read(samples):
    """Least-squares fall of the node per read, in volts; the first read after the write is left out."""
    kept = np.asarray(samples, float)[1:]
    if kept.size < 2:
        raise DisturbError("a burst needs at least two samples after its first read")
    slope = np.polyfit(np.arange(kept.size, dtype=float), kept, 1)[0]
    return -float(slope)


# ----------------------------------------------------------------------------
# Reads carried by the allocation
# ----------------------------------------------------------------------------

def allocation_reserve(text, vdd):
    """({level: reserve in volts at rest}, {level: share of L3's loss}) at this supply, from the allocation include."""
    key = f"{vdd:.2f}"
    reserve, share = {}, {}
    for kind, supply, level, value in RESERVE.findall(text):
        if supply == key:
            (reserve if kind == "reserve" else share)[level.upper()] = float(value)
    if sorted(reserve) != ["L1", "L2", "L3"] or "L2" not in share:
        raise DisturbError(f"the allocation include gives no read reserve of L1, L2 and L3 and no share of L2 at {key} V; "
                           "run make allocation")
    if not all(math.isfinite(value) for value in [*reserve.values(), *share.values()]) or share["L2"] <= 0:
        raise DisturbError("the allocation include gives a read reserve or share that is not a number")
    return reserve, share


def reads_carried(reserve, share, loss_l3, loss_l1):
    """The fewest reads within the hold that any level's reserve carries.

    L2 is not measured; its loss is L3's scaled by the share that the
    allocation gave it, which is the ratio of the ST's channel charge at L2
    to that at L3.
    """
    losses = {"L1": loss_l1, "L2": loss_l3 * share["L2"], "L3": loss_l3}
    for level, loss in losses.items():
        if not loss > 0:
            raise DisturbError(f"{level} does not fall in a burst of reads ({loss * 1e3:.4g} mV a read), "
                               "so the run shows no loss to carry")
    least = min(reserve[level] / losses[level] for level in losses)
    return max(0, math.floor(least))


# ----------------------------------------------------------------------------
# Post
# ----------------------------------------------------------------------------

def figures(data, vdd):
    read_windows = reads(data, vdd)
    found = bursts(data, vdd, read_windows)
    missing = [level for level in (3, 1) if level not in found]
    if missing:
        raise DisturbError(f"the run holds no burst of reads at {', '.join(f'L{level}' for level in missing)}")
    low = source_low_times(data, vdd, read_windows)
    return {
        "loss_per_read_l3_mv": 1e3 * loss_per_read(found[3]),
        "loss_per_read_l1_mv": 1e3 * loss_per_read(found[1]),
        "rest_l3_v": float(found[3][1]),
        "rest_l1_v": float(found[1][1]),
        "reads_l3": len(found[3]) - 1,
        "reads_l1": len(found[1]) - 1,
        "rsl_low_ns": 1e9 * max(low),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="loss per read of the disturb run")
    parser.add_argument("--allocation", default="cells/allocation.spice", help="allocation include with the read reserve")
    args = parser.parse_args(argv)
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("disturb: SIGNOFF_DIR and SIGNOFF_VDD must be set by the bench")
    vdd = float(vdd)
    try:
        found = figures(w.read_wrdata(Path(folder) / "column.dat"), vdd)
    except (w.WaveError, DisturbError) as error:
        sys.exit(f"disturb: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")

    # the losses stay in the log even when nothing can be carried
    try:
        text = Path(args.allocation).read_text()
    except OSError as error:
        sys.exit(f"disturb: the allocation include cannot be read ({error})")
    try:
        reserve, share = allocation_reserve(text, vdd)
        carried = reads_carried(reserve, share, 1e-3 * found["loss_per_read_l3_mv"], 1e-3 * found["loss_per_read_l1_mv"])
    except DisturbError as error:
        sys.exit(f"disturb: {error}")
    for level in ("L1", "L2", "L3"):
        print(f"read_reserve_{level.lower()}_mv = {1e3 * reserve[level]:.6g}")
    print(f"reads_carried = {carried}")


if __name__ == "__main__":
    main()
