# ============================================================================
# cycle.py   shortest read and write CLK period, logic as cells
# ============================================================================

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

FIRST_PS = 9000
LIMIT_PS = 12000
UP_PS = 1500
DOWN_PS = (1500, 750)
GRID_PS = 10
RUNS = 3

# the tester's own period around the accesses under test
RATED_PS = 12000
START_NS = 20

ERRORS = re.compile(r"(?m)^errors\s*=\s*(\d+)\s*$")
FAILED = re.compile(r"(?m)^(Error|ERROR)\b|[Tt]imestep too small|simulation\(s\) aborted|doAnalyses: TRAN")

SAVED = ("clk go rest bit1 bit0 write_en valid rdata1 rdata0 sel0 sel5 sel10 sel15 wbl xcol.out xcol.outb "
         "xcol.xcore.xrows.xcell0.sn xcol.xcore.xrows.xcell5.sn xcol.xcore.xrows.xcell10.sn xcol.xcore.xrows.xcell15.sn")


class CycleError(Exception):
    """A run could not be built or simulated, so it proves nothing either way."""


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def next_period(history):
    """The period to try after these (period, errors) runs, or None when nothing is left to try.

    Passes alone step down, failures alone step up to the limit, and a
    failure below the shortest pass is closed in by halving.
    """
    if not history:
        return FIRST_PS
    passed = [period for period, errors in history if errors == 0]
    failed = [period for period, errors in history if errors != 0]
    if passed:
        shortest = min(passed)
        below = [period for period in failed if period < shortest]
        if below:
            period = GRID_PS * round((max(below) + shortest) / 2 / GRID_PS)
        else:
            period = shortest - DOWN_PS[min(len(passed), len(DOWN_PS)) - 1]
    else:
        if max(failed) >= LIMIT_PS:
            return None
        period = min(LIMIT_PS, max(failed) + UP_PS)
    if any(period == tried for tried, _ in history):
        return None
    return period


def search(run, runs=RUNS):
    """[(period, errors)] of at most 'runs' runs, in the order tried."""
    history = []
    while len(history) < runs:
        period = next_period(history)
        if period is None:
            break
        history.append((period, run(period)))
    return history


def shortest_pass(history):
    """The shortest passing period with no failure above it, or None."""
    failed = [period for period, errors in history if errors != 0]
    passed = [period for period, errors in history if errors == 0 and all(period > other for other in failed)]
    return min(passed) if passed else None


def figure_ps(history):
    """The figure of a search: its shortest pass, or, when nothing passed,
    just above the longest failure, which no row can take for a pass."""
    if not history:
        raise CycleError("the search made no run")
    found = shortest_pass(history)
    if found is None:
        found = max(period for period, _ in history) + GRID_PS
    return found


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def errors_of(log_text):
    found = ERRORS.findall(log_text)
    if len(found) != 1:
        raise CycleError("the tester printed no single 'errors = N' line")
    return int(found[0])


def stop_ns(period):
    """Reset, four writes, four reads and the idle edges around them, with
    every period taken at the longer of the one under test and the rated one."""
    return START_NS + 16 * max(period, RATED_PS) // 1000 + 10


def deck_text(root, header, netlist, model, stop):
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return "\n".join([
        "* domgain cycle run",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells}",
        "vlevel level 0 pwl(0 0 10n {vdd})",
        f'.model tester d_cosim simulation="ivlng" delay=100p sim_args=["{model}"]',
        f".include {root}/benches/column_cells.sp",
        f".include {root}/benches/tester_cosim.sp",
        ".control",
        f"save {SAVED}",
        f"tran 100p {stop}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata cycle.dat {SAVED}",
        ".endc",
        ".end",
        "",
    ])


def simulate(root, folder, kind, period):
    """Build the tester for this period, run the column once, and return the wrong reads."""
    name = f"{kind}_{period}"
    model = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", f'-Pdomgain_cosim_cells.PROGRAM="cycle_{kind}"',
                            f"-Pdomgain_cosim_cells.PERIOD_PS={period}", "-o", str(model),
                            str(root / "benches/cosim_cells.sv"), str(root / "benches/tester.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise CycleError(f"iverilog failed for {name}: {build.stderr.strip()[:200]}")

    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    deck = run / "run.sp"
    deck.write_text(deck_text(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], model,
                              stop_ns(period)))
    log = run / "run.log"
    # line-buffered, so that a run that dies keeps its last words in the log
    with open(log, "w") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=run, stdout=stream,
                              stderr=subprocess.STDOUT, env=os.environ | {"ROOT": str(root)})
    text = log.read_text(errors="replace")
    if done.returncode != 0 or FAILED.search(text):
        raise CycleError(f"ngspice failed for {name} with exit status {done.returncode}; see {log}")
    return errors_of(text)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def summary(kind, history):
    runs = ", ".join(f"{period / 1000:.3f} ns {'pass' if errors == 0 else f'{errors} wrong'}"
                     for period, errors in history)
    lines = [f"# {kind}: {runs}"]
    if shortest_pass(history) is None:
        lines.append(f"# {kind}: no period up to {max(period for period, _ in history) / 1000:.3f} ns passed; "
                     "the figure is a lower bound")
    lines.append(f"{kind}_ns = {figure_ps(history) / 1000:.4g}")
    return lines


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"cycle: {name} must be set by the bench")
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not (root / "build/logic/sequencer.spice").is_file():
        sys.exit("cycle: build/logic/sequencer.spice is missing; run make logic first")

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {kind: pool.submit(search, lambda period, kind=kind: simulate(root, folder, kind, period))
                    for kind in ("read", "write")}
            results = {kind: job.result() for kind, job in jobs.items()}
        lines = [line for kind, history in results.items() for line in summary(kind, history)]
    except CycleError as error:
        sys.exit(f"cycle: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
