# ============================================================================
# test_cycle.py   cycle search against a known threshold
# ============================================================================

import pytest

from domgain import cycle


def threshold(shortest):
    return lambda period: 0 if period >= shortest else 3


def test_search_closes_in_from_the_limit():
    passed, history = cycle.search(threshold(3137))
    assert [period for period, _ in history] == [4000, 3000, 3500, 3250, 3120]
    assert passed == 3250
    assert len(history) == cycle.RUNS


def test_search_goes_up_when_the_limit_fails():
    passed, history = cycle.search(threshold(5000))
    assert history[0] == (4000, 3)
    assert passed == 5000


def test_nothing_passes():
    passed, history = cycle.search(threshold(10**6))
    assert passed is None
    assert all(errors for _, errors in history)


def test_errors_line_must_be_single():
    assert cycle.errors_of("x\nerrors = 0\n") == 0
    assert cycle.errors_of("errors = 12\n") == 12
    with pytest.raises(cycle.CycleError):
        cycle.errors_of("no result\n")
    with pytest.raises(cycle.CycleError):
        cycle.errors_of("errors = 1\nerrors = 0\n")
