# ============================================================================
# leakage.py   leakage bench tables and their headline figures
# ============================================================================

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

STATES = ("high_wbl0", "high_wbl1", "low_wbl0", "low_wbl1")
PARTS = ("total", "st_gate", "wt", "rest")
CAPACITANCE_POINTS = [round(0.1 * k, 1) for k in range(17)]
HOLD_GROUPS = ("high_wbl0", "high_wbl1", "low_wbl0")
HOLD_FRACTIONS = [round(0.05 * k, 2) for k in range(21)]
HOLD_SECONDS = 30e-6
LIFT_SECONDS = 5e-9


class BenchOutputError(Exception):
    """A file of the leakage bench is missing, short or unreadable."""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_columns(path, names, rows=2):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise BenchOutputError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][1:] != list(names):
        raise BenchOutputError(f"{path} does not hold the columns {', '.join(names)}")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchOutputError(f"{path} has a line that is not numbers ({error})") from None
    if table.ndim != 2 or table.shape[0] < rows or table.shape[1] != len(names) + 1 or not np.all(np.isfinite(table)):
        raise BenchOutputError(f"{path} is short, ragged or holds a value that is not finite")
    return table


def read_bench(folder):
    """Every table of one leakage run, in SI units."""
    folder = Path(folder)
    tables = {"sn_v": None, "current_a": {}, "capacitance_f": {}, "hold": {}}
    for state in STATES:
        table = read_columns(folder / f"leakage_{state}.dat", PARTS)
        if tables["sn_v"] is None:
            tables["sn_v"] = table[:, 0]
        elif not np.allclose(table[:, 0], tables["sn_v"]):
            raise BenchOutputError(f"leakage_{state}.dat is swept over other SN points")
        tables["current_a"][state] = {part: table[:, k + 1] for k, part in enumerate(PARTS)}

    low, high = [], []
    for point in CAPACITANCE_POINTS:
        # the bench names these files by the sweep value as ngspice prints it
        table = read_columns(folder / f"capacitance_{'0' if point == 0 else f'{point:.1f}'}", ("c_low", "c_high"), rows=1)
        low.append(abs(table[0, 1]))
        high.append(abs(table[0, 2]))
    tables["capacitance_f"] = {"sn_v": CAPACITANCE_POINTS, "rsl_low": low, "rsl_high": high}

    names = [f"x{group}{k}.sn" for group in ("a", "b", "c") for k in range(len(HOLD_FRACTIONS))]
    table = read_columns(folder / "hold.dat", names)
    time = table[:, 0]
    if time[-1] < HOLD_SECONDS:
        raise BenchOutputError("hold.dat ends before the 30 us hold does")
    for index, group in enumerate(HOLD_GROUPS):
        columns = table[:, 1 + index * len(HOLD_FRACTIONS):1 + (index + 1) * len(HOLD_FRACTIONS)]
        start = columns[0]
        lifted = np.array([np.interp(LIFT_SECONDS, time, column) for column in columns.T])
        tables["hold"][group] = {"start_v": start.tolist(), "lifted_v": lifted.tolist(), "end_v": columns[-1].tolist()}
    return tables


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(tables, vdd):
    """The figures that the bench prints, in the units of their names."""
    sn = tables["sn_v"]
    current = tables["current_a"]
    hold = tables["hold"]

    def at(state, part, volts):
        return float(np.interp(volts, sn, current[state][part]))

    def loss_mv(group, level):
        start, end = np.array(hold[group]["start_v"]), np.array(hold[group]["end_v"])
        return 1e3 * (level - float(np.interp(level, start, end)))

    def worst_mv(group, sign):
        start, end = np.array(hold[group]["start_v"]), np.array(hold[group]["end_v"])
        return 1e3 * max(sign * (end - start))

    found = {
        "st_gate_rsl_low_vdd_na": 1e9 * at("low_wbl0", "st_gate", vdd),
        "st_gate_rsl_low_0v7_pa": 1e12 * at("low_wbl0", "st_gate", 0.7),
        "st_gate_rsl_low_0v5_pa": 1e12 * at("low_wbl0", "st_gate", 0.5),
        "wt_wbl0_vdd_pa": 1e12 * at("high_wbl0", "wt", vdd),
        "hold_total_wbl0_vdd_pa": 1e12 * at("high_wbl0", "total", vdd),
        "loss_rsl_low_mv": loss_mv("low_wbl0", min(1.2, vdd)),
        "loss_rsl_high_wbl0_mv": loss_mv("high_wbl0", min(1.2, vdd)),
        "loss_rsl_high_wbl1_mv": loss_mv("high_wbl1", min(1.2, vdd)),
        "fall_rsl_high_mv": max(worst_mv("high_wbl0", -1), worst_mv("high_wbl1", -1)),
        "rise_rsl_high_mv": max(worst_mv("high_wbl0", 1), worst_mv("high_wbl1", 1)),
        "lift_top_mv": 1e3 * (hold["high_wbl0"]["lifted_v"][-1] - hold["high_wbl0"]["start_v"][-1]),
        "c_read_ff": 1e15 * float(np.interp(min(1.2, vdd), tables["capacitance_f"]["sn_v"], tables["capacitance_f"]["rsl_low"])),
        "c_hold_ff": 1e15 * float(np.interp(min(1.2, vdd), tables["capacitance_f"]["sn_v"], tables["capacitance_f"]["rsl_high"])),
    }
    if not all(math.isfinite(value) for value in found.values()):
        raise BenchOutputError("a figure of the leakage bench is not finite")
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("leakage: SIGNOFF_DIR and SIGNOFF_VDD must be set by the bench")
    try:
        tables = read_bench(folder)
        found = figures(tables, float(vdd))
    except BenchOutputError as error:
        sys.exit(f"leakage: {error}")
    record = {
        "generated_by": "benches/leakage.sp through python/domgain/leakage.py",
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": float(vdd),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "sn_v": tables["sn_v"].tolist(),
        "current_a": {state: {part: values.tolist() for part, values in parts.items()} for state, parts in tables["current_a"].items()},
        "capacitance_f": tables["capacitance_f"],
        "hold_seconds": HOLD_SECONDS,
        "hold": tables["hold"],
    }
    Path(folder, "leakage.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
