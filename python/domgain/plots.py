# ============================================================================
# plots.py   datasheet plots from leakage tables and a pattern run
# ============================================================================

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import allocation, waves  # noqa: E402

STATES = {"low_wbl0": "RSL at VSS", "high_wbl0": "RSL at VDD, WBL at VSS", "high_wbl1": "RSL at VDD, WBL at VDD"}


def leakage_plot(table, output):
    record = json.loads(Path(table).read_text())
    sn = np.asarray(record["sn_v"])
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for state, label in STATES.items():
        current = np.asarray(record["current_a"][state]["total"])
        axis.semilogy(sn, np.abs(current) * 1e12, label=label)
    gate = np.asarray(record["current_a"]["low_wbl0"]["st_gate"])
    axis.semilogy(sn, np.abs(gate) * 1e12, "k:", label="ST gate alone, RSL at VSS")
    axis.set_xlabel("storage node (V)")
    axis.set_ylabel("|current leaving SN| (pA)")
    axis.set_title(f"Hold leakage, ff, {record['temp']:g} C, VDD {record['vdd']:g} V", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def allocation_plot(tables, rules, output):
    cells = [allocation.load_cell(path) for path in tables]
    seconds, placed = allocation.allocate(cells, rules)
    baseline = allocation.uniform(rules, max(rules.floor_v / cell.vdd for cell in cells))
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=110)
    for x, (title, levels) in enumerate((("allocated", placed), ("uniform", baseline))):
        for name, value in levels.items():
            style = "b-" if name.startswith("L") else "r--"
            axis.plot([x - 0.3, x + 0.3], [value, value], style, linewidth=2 if name.startswith("L") else 1)
            axis.text(x + 0.33, value, name, fontsize=7, va="center")
    axis.set_xticks([0, 1], ["allocated", "uniform from the floor"])
    axis.set_xlim(-0.5, 1.7)
    axis.set_ylabel("level, fraction of VDD")
    axis.set_title(f"Levels (solid) and references (dashed)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def pattern_plot(run_folder, output):
    data = waves.read_wrdata(Path(run_folder) / "column.dat")
    time = data["time"] * 1e9
    figure, axis = plt.subplots(figsize=(6.0, 3.2), dpi=110)
    for row in range(4):
        axis.plot(time, data[f"xcol.xcore.xrows.xcell{row}.sn"], linewidth=0.8, label=f"row {row} SN")
    for index, name in enumerate(("R01", "R12", "R23")):
        axis.plot(time, data[f"xcol.xcore.xbase.xref{index}.sn"], "k", linewidth=0.5, alpha=0.6)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("Pattern at tt: storage nodes of rows 0 to 3 and the references (black)", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--leakage", required=True)
    parser.add_argument("--allocation", nargs="+", required=True)
    parser.add_argument("--pattern-run", required=True)
    parser.add_argument("--floor", type=float, required=True)
    parser.add_argument("--read-margin", type=float, required=True)
    parser.add_argument("--hold-margin", type=float, required=True)
    parser.add_argument("--coupling", type=float, required=True)
    parser.add_argument("--reads", type=int, default=0)
    parser.add_argument("--disturb-per-read", nargs="+", metavar="VOLTS")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    folder = Path(args.output)
    folder.mkdir(parents=True, exist_ok=True)
    leakage_plot(args.leakage, folder / "leakage.png")
    vdd = min(allocation.load_cell(path).vdd for path in args.allocation)
    disturb = allocation.parse_disturb(args.disturb_per_read) if args.disturb_per_read else {}
    rules = allocation.Rules(args.floor, args.read_margin, args.hold_margin, 1.0 - args.coupling / vdd,
                             args.reads, disturb)
    allocation_plot(args.allocation, rules, folder / "allocation.png")
    pattern_plot(args.pattern_run, folder / "pattern.png")


if __name__ == "__main__":
    main()
