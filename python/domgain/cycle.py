# ============================================================================
# cycle.py   shortest read and write cycle, logic as cells
# ============================================================================

"""Search of the shortest CLK period at which the column still reads and
writes correctly, with the sequencer at transistor level.

An access takes three CLK periods.  Each search first tries the period of the
specification's 12 ns cycle, then halves the interval towards the shortest
period that works, five runs in all; the read and write searches run side by
side.  A run passes when the tester reports no wrong read.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

RUNS = 5
LIMIT_PS = 4000
LOWEST_PS = 2000
HIGHEST_PS = 8000
STEP_PS = 10
ERRORS = re.compile(r"(?m)^errors\s*=\s*(\d+)\s*$")
TRAN = "tran 100p {stop}n"


class CycleError(Exception):
    """A run could not be built or simulated, so it proves nothing either way."""


def next_period(passed, failed):
    """The period to try next, from the longest failing and shortest passing periods so far."""
    if passed is None and failed is None:
        return LIMIT_PS
    if passed is None:
        return min(HIGHEST_PS, max(failed * 3 // 2, failed + STEP_PS))
    low = failed if failed is not None else LOWEST_PS
    middle = (low + passed) // 2
    return STEP_PS * round(middle / STEP_PS)


def search(run, runs=RUNS):
    """(shortest passing period or None, [(period, errors)]) after at most 'runs' runs."""
    passed = failed = None
    history = []
    for _ in range(runs):
        period = next_period(passed, failed)
        if any(period == tried for tried, _ in history):
            break
        errors = run(period)
        history.append((period, errors))
        if errors == 0:
            passed = period if passed is None else min(passed, period)
        else:
            failed = period if failed is None else max(failed, period)
    return passed, history


def errors_of(log_text):
    found = ERRORS.findall(log_text)
    if len(found) != 1:
        raise CycleError("the tester printed no single 'errors = N' line")
    return int(found[0])


def deck_text(root, header, netlist, model, stop_ns):
    return "\n".join([
        "* domgain cycle run",
        f".include {header}",
        f".include {netlist}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "vlevel level 0 pwl(0 0 10n {vdd})",
        f'.model tester d_cosim simulation="ivlng" delay=100p sim_args=["{model}"]',
        f".include {root}/benches/column_cells.sp",
        f".include {root}/benches/tester_cosim.sp",
        ".control",
        TRAN.format(stop=stop_ns),
        ".endc",
        ".end",
        "",
    ])


def simulate(root, folder, kind, period):
    """Build the tester for this period, run the column once, and return the wrong reads."""
    name = f"{kind}_{period}"
    model = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", f"-Pdomgain_cosim_cells.PROGRAM=\"cycle_{kind}\"",
                            f"-Pdomgain_cosim_cells.PERIOD_PS={period}", "-o", str(model),
                            str(root / "benches/cosim_cells.sv"), str(root / "benches/tester.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise CycleError(f"iverilog failed for {name}: {build.stderr.strip()[:200]}")
    # start and reset, then four writes, four reads and the idle cycles around
    # them, all at the slower of the two periods
    stop_ns = 40 + 28 * max(period, LIMIT_PS) // 1000 + 20
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], model.name, stop_ns))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=os.environ | {"ROOT": str(root)})
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)\b|[Tt]imestep too small|simulation\(s\) aborted", text):
        raise CycleError(f"ngspice failed for {name}; see {log}")
    return errors_of(text)


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        sys.exit("cycle: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set by the bench")
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {kind: pool.submit(search, lambda period, kind=kind: simulate(root, folder, kind, period))
                    for kind in ("read", "write")}
            results = {kind: job.result() for kind, job in jobs.items()}
    except CycleError as error:
        sys.exit(f"cycle: {error}")
    for kind, (passed, history) in results.items():
        print(f"# {kind}: " + ", ".join(f"{period} ps {'pass' if errors == 0 else f'{errors} wrong'}" for period, errors in history))
        if passed is None:
            # nothing passed, so the longest period tried is only a lower bound
            longest = max(period for period, _ in history)
            print(f"# {kind}: no period up to {longest} ps worked; the figure is a lower bound")
            passed = longest + STEP_PS
        print(f"{kind}_ns = {3 * passed / 1000:.4g}")


if __name__ == "__main__":
    main()
