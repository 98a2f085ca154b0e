# ============================================================================
# test_cycle.py   cycle search against known thresholds
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from domgain import cycle


def threshold(shortest):
    return lambda period: 0 if period >= shortest else 3


def periods(history):
    return [period for period, _ in history]


# ----------------------------------------------------------------------------
# Search order
# ----------------------------------------------------------------------------

def test_passes_step_down():
    history = cycle.search(threshold(6000))
    assert periods(history) == [9000, 7500, 6750]
    assert cycle.figure_ps(history) == 6750


def test_failure_below_a_pass_is_halved():
    history = cycle.search(threshold(8000))
    assert periods(history) == [9000, 7500, 8250]
    assert cycle.figure_ps(history) == 8250
    history = cycle.search(threshold(8500))
    assert periods(history) == [9000, 7500, 8250]
    assert cycle.figure_ps(history) == 9000


def test_failures_step_up_to_the_limit():
    history = cycle.search(threshold(11000))
    assert periods(history) == [9000, 10500, 12000]
    assert cycle.figure_ps(history) == 12000
    history = cycle.search(threshold(10000))
    assert periods(history) == [9000, 10500, 9750]
    assert cycle.figure_ps(history) == 10500


def test_nothing_passes_gives_a_failing_figure():
    history = cycle.search(threshold(10**6))
    assert periods(history) == [9000, 10500, 12000]
    assert cycle.figure_ps(history) > cycle.LIMIT_PS
    lines = cycle.summary("read", history)
    assert "lower bound" in lines[1]
    assert lines[-1] == "read_ns = 12.01"


def test_failure_above_a_pass_is_not_a_pass():
    assert cycle.shortest_pass([(9000, 0), (7500, 2), (8250, 1)]) == 9000
    assert cycle.shortest_pass([(9000, 2), (10500, 0), (9750, 0)]) == 9750
    assert cycle.shortest_pass([(9000, 0), (10500, 4)]) is None
    assert cycle.shortest_pass([(10500, 4), (9000, 0)]) is None


def test_search_never_exceeds_its_runs():
    for shortest in (1000, 6000, 7000, 8000, 8500, 9500, 10000, 11000, 12500):
        calls = []
        cycle.search(lambda period: calls.append(period) or threshold(shortest)(period))
        assert 1 <= len(calls) <= cycle.RUNS
        assert max(calls) <= cycle.LIMIT_PS


def test_run_length_covers_the_program():
    # reset, four accesses, two idle edges, four accesses and two closing edges
    for period in (6750, 9000, 12000):
        longest = max(period, cycle.RATED_PS)
        assert cycle.stop_ns(period) * 1000 >= cycle.START_NS * 1000 + 16 * longest


# ----------------------------------------------------------------------------
# Run results and inputs
# ----------------------------------------------------------------------------

def test_errors_line_must_be_single():
    assert cycle.errors_of("wrong read at 5 ps\nerrors = 0\n") == 0
    assert cycle.errors_of("errors = 12\n") == 12
    with pytest.raises(cycle.CycleError):
        cycle.errors_of("no result\n")
    with pytest.raises(cycle.CycleError):
        cycle.errors_of("errors = 1\nerrors = 0\n")
    with pytest.raises(cycle.CycleError):
        cycle.errors_of("errors = two\n")


def test_empty_search_has_no_figure():
    with pytest.raises(cycle.CycleError):
        cycle.figure_ps([])


def test_bench_fails_without_its_environment(tmp_path):
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run([sys.executable, "-m", "domgain.cycle"], capture_output=True, text=True, cwd=tmp_path,
                          env={"PYTHONPATH": str(root / "python"), "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "must be set" in done.stderr
    environment = {"PYTHONPATH": str(root / "python"), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.sp",
                   "SIGNOFF_NETLIST": "netlist.sp", "PDK_ROOT": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "domgain.cycle"], capture_output=True, text=True, cwd=tmp_path,
                          env=environment)
    assert done.returncode != 0
    assert "sequencer.spice is missing" in done.stderr
