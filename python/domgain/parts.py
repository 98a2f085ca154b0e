# ============================================================================
# parts.py   column benches cut into parallel runs
# ============================================================================

"""A long column bench run as independent parts side by side, one ngspice
thread each, whose figures are then combined into the bench's own.

Each part is the bench's deck with the part's tester program put in for the
token PART_MODEL (or its stimulus for PART_STIMULUS) and its length for
PART_STOP, after the corner's
header and netlist from signoff.  The column post reads each part's
waveforms; counts add up, and each margin keeps its worst part.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

from . import column_post
from . import waves as w

FIGURE = re.compile(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILED = re.compile(r"(?m)^(Error|ERROR)\b|[Tt]imestep too small|simulation\(s\) aborted|doAnalyses: TRAN")

BENCHES = {
    "pattern": {
        "deck": "benches/pattern.sp",
        # Part p runs pass p alone. From part 1 on, every storage node starts
        # at the level that pass p - 1 leaves there, set by initial condition
        # in place of sixteen more writes.
        "parts": [{"PART_MODEL": f"build/cosim/cosim_rtl_pattern_{part}.vvp", "PART_STOP": "490n",
                   "PART_PRESET": part} for part in range(4)],
        "holds": False,
    },
    "retention": {
        "deck": "benches/retention.sp",
        "parts": [{"PART_STIMULUS": f"build/stimulus/retention_{wbl}.sp"} for wbl in ("low", "high")],
        "holds": True,
    },
}

ALLOCATION = "cells/allocation.spice"
TARGETS = re.compile(r"(?m)^\*\s+(L0\s.*)$")

SUMS = {"errors", "reads", "errors_30us", "errors_60us", "compares", "wrong_compares"}
LEAST = {"read_margin_mv", "share_gap_ps", "window_ps", "decision_lead_ps", "capture_margin_ps"}
MOST = {"slowest_decision_ps", "rsl_rise_mv", "rsl_rise_difference_mv"}


class PartError(Exception):
    """A part could not be built, simulated or measured, so the bench has no figure."""


def combine(figures):
    """One set of figures from the parts' own: sums, worst margins and worst delays.

    A figure that only some parts print is still combined over those; a figure
    that no rule covers is taken from the first part that prints it.
    """
    if not figures:
        raise PartError("no part ran")
    found = {}
    for name in sorted({name for part in figures for name in part}):
        values = [part[name] for part in figures if name in part]
        if name in SUMS:
            found[name] = sum(values)
        elif name in LEAST or name.startswith("read_margin_burst"):
            found[name] = min(values)
        elif name in MOST:
            found[name] = max(values)
        else:
            found[name] = values[0]
    return found


def printed(log_text):
    """{name: value} of every 'name = number' line of a run's log; a name printed twice must agree."""
    found = {}
    for name, value in FIGURE.findall(log_text):
        value = float(value)
        if name in found and found[name] != value:
            raise PartError(f"the run printed {name} twice with different values")
        found[name] = value
    return found


def targets(include_text):
    """{level: fraction of VDD} of the data levels, from the allocation include."""
    found = TARGETS.search(include_text)
    if not found:
        raise PartError("the allocation include gives no target levels")
    words = found.group(1).split()
    pairs = dict(zip(words[0::2], words[1::2]))
    try:
        return {level: float(pairs[level]) for level in ("L0", "L1", "L2", "L3")}
    except (KeyError, ValueError):
        raise PartError("the allocation include's target levels are garbled") from None


def preset_text(fractions, vdd, part):
    """Initial conditions that leave row r at the level of pass part - 1, or nothing for part 0."""
    if part == 0:
        return ""
    return "\n".join(f".ic v(xcol.xcore.xrows.xcell{row}.sn)={fractions[f'L{(row + part - 1) % 4}'] * vdd:.4f}"
                     for row in range(16))


def deck_text(root, header, netlist, body, tokens, vdd=None):
    tokens = dict(tokens)
    if "PART_PRESET" in tokens:
        fractions = targets((root / ALLOCATION).read_text())
        tokens["PART_PRESET"] = preset_text(fractions, vdd, tokens["PART_PRESET"])
    for token, value in tokens.items():
        if token.endswith(("_MODEL", "_STIMULUS")):
            target = root / value
            if not target.is_file():
                raise PartError(f"{target} is missing; run make first")
            value = str(target)
        body = body.replace(token, value)
    if re.search(r"PART_[A-Z]+", body):
        raise PartError("the deck holds a part token that this bench does not fill")
    if not os.environ.get("PDK_ROOT"):
        raise PartError("PDK_ROOT is not set, so the kit's cells cannot be included")
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return "\n".join([f".include {header}", f".include {netlist}", f".include {stdcells}",
                      body.replace("$ROOT", str(root)), ".end", ""])


def run_part(root, folder, index, body, tokens, vdd, holds):
    folder = folder / f"part{index}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text("* domgain column bench part\n" + deck_text(root, os.environ["SIGNOFF_HEADER"],
                                                               os.environ["SIGNOFF_NETLIST"], body, tokens, vdd))
    log = folder / "run.log"
    with open(log, "w") as stream:
        child = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                 env=os.environ | {"ROOT": str(root)})
        # the run's own processor time, which the wall time overstates when
        # signoff's runs and the parts together outnumber the cores
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu_s.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    text = log.read_text(errors="replace")
    if child.returncode != 0 or FAILED.search(text):
        raise PartError(f"ngspice failed in part {index}; see {log}")
    found = printed(text)
    try:
        found |= column_post.figures(w.read_wrdata(folder / "column.dat"), vdd, holds)
    except w.WaveError as error:
        raise PartError(f"part {index}: {error}") from None
    return found


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"parts: name one bench of {', '.join(BENCHES)}")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            sys.exit(f"parts: {name} must be set by the bench")
    bench = BENCHES[sys.argv[1]]
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    body = (root / bench["deck"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(bench["parts"])) as pool:
            jobs = [pool.submit(run_part, root, folder, index, body, tokens, vdd, bench["holds"])
                    for index, tokens in enumerate(bench["parts"])]
            figures = [job.result() for job in jobs]
        found = combine(figures)
    except PartError as error:
        sys.exit(f"parts: {error}")
    for index, part in enumerate(figures):
        print(f"# part {index}: " + ", ".join(f"{name} {value:.6g}" for name, value in sorted(part.items())))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
