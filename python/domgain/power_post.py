# ============================================================================
# power_post.py   block-group energy per write and per read
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import waves as w

WINDOW = re.compile(r"(?m)^meas_(start|stop)_ns\s*=\s*([-+0-9.eE]+)\s*$")
ERRORS = re.compile(r"(?m)^errors\s*=\s*(\d+)\s*$")

# Only the column's block groups and the logic are counted. vvdd, vdd_drive
# (the pad buffers of the tester's pins) and vdd_other (the other fifteen
# columns' bitlines) are the bench's, not the macro's.
GROUPS = {
    # name           source      supply       budget, pJ a pair
    "logic":        ("vlogic",   "vdd_logic", 0.50),
    "timer":        ("vs_timer", "vdd_timer", 0.35),
    "control":      ("vs_ctl",   "vdd_ctl",   0.30),
    "data_wwl":     ("vs_hvd",   "vhv_data",  0.35),
    "wwl_drivers":  ("vs_wwl",   "vdd_wwl",   0.08),
    "ref_wwl":      ("vs_hvr",   "vhv_ref",   0.02),
    "rwl":          ("vs_rwl",   "vdd_rwl",   0.45),
    "rsl":          ("vs_rsl",   "vdd_rsl",   0.50),
    "level_gen":    ("vs_level", "vdd_level", 0.45),
    "ref_gen":      ("vs_ref",   "vdd_ref",   0.36),
    "bl_precharge": ("vs_pre",   "vdd_pre",   0.20),
    "sense_amp":    ("vs_sa",    "vdd_sa",    0.30),
}

# a rising CLK edge may sit this far from the middle of its access's period
EDGE_TOLERANCE = 0.05


# ----------------------------------------------------------------------------
# Tester log
# ----------------------------------------------------------------------------

def window(log_text):
    """(start, stop) in seconds, as the tester printed them."""
    found = {}
    for name, value in WINDOW.findall(log_text):
        if name in found:
            raise w.WaveError(f"the tester printed meas_{name}_ns twice")
        found[name] = float(value) * 1e-9
    if set(found) != {"start", "stop"}:
        raise w.WaveError("the tester printed no measurement window (meas_start_ns, meas_stop_ns)")
    if not found["start"] < found["stop"]:
        raise w.WaveError("the measurement window is empty or reversed")
    return found["start"], found["stop"]


def errors(log_text):
    found = ERRORS.findall(log_text)
    if len(found) != 1:
        raise w.WaveError("the tester printed no single 'errors = N' line, so it never finished")
    return int(found[0])


# ----------------------------------------------------------------------------
# Accesses
# ----------------------------------------------------------------------------

def accesses(data, start, stop, clock="clk", write="write_en", supply="vdd_logic"):
    """(begin, end, is_write) of every access in the window.

    Each access owns the CLK period that starts half a period before its
    rising edge, and the window holds whole write and read pairs. The mode
    is taken from the write enable at each edge and must alternate, write
    first.
    """
    time = data["time"]
    if start < time[0] or stop > time[-1]:
        raise w.WaveError("the measurement window lies outside the run")
    threshold = w.value_at(time, w.signal(data, supply), start) / 2
    edges = w.crossings(time, w.signal(data, clock), threshold, True)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0 or edges.size % 2:
        raise w.WaveError(f"{edges.size} rising CLK edges in the window, where whole write and read pairs must be")
    period = (stop - start) / edges.size
    found = []
    for index, edge in enumerate(edges):
        begin = start + index * period
        if abs(edge - (begin + period / 2)) > EDGE_TOLERANCE * period:
            raise w.WaveError(f"the CLK edge at {edge * 1e9:.3f} ns is not half a period into its access")
        is_write = w.value_at(time, w.signal(data, write), edge) > threshold
        if is_write != (index % 2 == 0):
            kind = "write" if is_write else "read"
            raise w.WaveError(f"access {index} at {edge * 1e9:.3f} ns is a {kind}; writes and reads must alternate, write first")
        found.append((begin, begin + period, is_write))
    return found


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def energy(time, power, begin, end):
    """Joules between two times, the signal taken as linear between samples."""
    inside = (time > begin) & (time < end)
    grid = np.concatenate(([begin], time[inside], [end]))
    return float(np.trapezoid(np.interp(grid, time, power), grid))


def group_energies(data, periods):
    """{group: (joules a write, joules a read, watts over the window)}.

    A source's current is negative when it delivers.
    """
    time = data["time"]
    begin, end = periods[0][0], periods[-1][1]
    found = {}
    for group, (source, supply, _) in GROUPS.items():
        power = -w.signal(data, f"{source}#branch") * w.signal(data, supply)
        each = [(energy(time, power, first, last), is_write) for first, last, is_write in periods]
        writes = [joules for joules, is_write in each if is_write]
        reads = [joules for joules, is_write in each if not is_write]
        found[group] = (float(np.mean(writes)), float(np.mean(reads)), energy(time, power, begin, end) / (end - begin))
    return found


def report(found):
    lines = []
    for group, (write, read, _) in found.items():
        budget = GROUPS[group][2]
        lines.append(f"# {group:<13} write {write * 1e12:6.3f}  read {read * 1e12:6.3f}  "
                     f"pair {(write + read) * 1e12:6.3f}  budget {budget:4.2f} pJ")
    for group, (write, read, _) in found.items():
        lines.append(f"{group}_write_pj = {write * 1e12:.6g}")
        lines.append(f"{group}_read_pj = {read * 1e12:.6g}")
        lines.append(f"{group}_pair_pj = {(write + read) * 1e12:.6g}")
    lines.append(f"total_uw = {sum(watts for _, _, watts in found.values()) * 1e6:.6g}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("power_post: SIGNOFF_DIR must be set by the bench")
    try:
        log = Path(folder, "run.log").read_text(errors="replace")
        errors(log)
        start, stop = window(log)
        data = w.read_wrdata(Path(folder) / "supplies.dat")
        found = group_energies(data, accesses(data, start, stop))
    except (OSError, w.WaveError) as error:
        sys.exit(f"power_post: {error}")
    print("\n".join(report(found)))


if __name__ == "__main__":
    main()
