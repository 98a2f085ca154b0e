# ============================================================================
# test_allocation.py   level allocation against a table with a known answer
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from domgain import allocation as a

CASES = Path(__file__).parent / "cases"
RATE = 100.0     # V/s: 1 pA out of 10 fF


def table(path, falling="high_wbl0", vdd=1.0):
    """Every level above 50 mV falls at RATE in one WBL state and holds in the other; no lift."""
    sn = np.linspace(0, 1.6, 81)
    fall = np.where(sn > 0.05, 1e-12, 0.0)
    current = {state: {"total": (fall if state == falling else 0 * fall).tolist()} for state in a.WBL_STATES}
    fractions = np.linspace(0, 1, 21)
    hold = {state: {"start_v": (fractions * vdd).tolist(), "lifted_v": (fractions * vdd).tolist(),
                    "end_v": (fractions * vdd).tolist()} for state in a.WBL_STATES}
    record = {"vdd": vdd, "hold_seconds": 3e-5, "sn_v": sn.tolist(), "current_a": current,
              "capacitance_f": {"sn_v": [0.0, 1.6], "rsl_low": [1e-14, 1e-14], "rsl_high": [1e-14, 1e-14]},
              "hold": hold}
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("falling", a.WBL_STATES)
def test_levels_of_a_uniform_fall(tmp_path, falling):
    cell = a.load_cell(table(tmp_path / "t.json", falling))
    rules = a.Rules(floor_v=0.3, read_margin_v=0.05, hold_margin_v=0.02, top_fraction=1.0)
    seconds, placed = a.allocate([cell], rules)
    # 1 = floor + 3 (hold margin + fall) + 2 read margins, so the fall is 0.18 V
    assert seconds == pytest.approx(0.18 / RATE, rel=0.01)
    expected = {"L0": 0.0, "R01": 0.3, "L1": 0.5, "R12": 0.55, "L2": 0.75, "R23": 0.8, "L3": 1.0}
    for name, value in expected.items():
        assert placed[name] == pytest.approx(value, abs=2e-3)


def test_uniform_spacing_retains_less(tmp_path):
    cell = a.load_cell(table(tmp_path / "t.json"))
    rules = a.Rules(floor_v=0.3, read_margin_v=0.05, hold_margin_v=0.02, top_fraction=1.0)
    seconds, placed = a.allocate([cell], rules)
    baseline = a.retention([cell], rules, a.uniform(rules, 0.3))
    # uniform steps of 0.14 V leave 0.12 V of fall above the hold margin
    assert baseline == pytest.approx(0.12 / RATE, rel=0.01)
    assert a.retention([cell], rules, placed) == pytest.approx(seconds, rel=0.01)


def test_drawn_sizes_give_their_targets_back():
    parasitics = a.Parasitics(30e-15, 7e-15, 2.5e-15)
    c_v, c_f = np.array([0.0, 0.4, 1.6]), np.array([33e-15, 37e-15, 37e-15])
    placed = {"L0": 0.0, "R01": 0.46, "L1": 0.57, "R12": 0.62, "L2": 0.76, "R23": 0.81, "L3": 0.98}
    sizes, written = a.capacitors(placed, 1.2, c_v, c_f, parasitics, 0.02)
    drawn = a.achieved(sizes, 1.2, c_v, c_f, parasitics)
    for name, volts in drawn.items():
        assert volts == pytest.approx(written[name], abs=2e-3)
    assert written["L1"] == pytest.approx(0.57 * 1.2 + 0.02)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(a.TableError, match="missing"):
        a.load_cell(tmp_path / "none.json")
    with pytest.raises(a.TableError, match="not a leakage table"):
        a.load_cell(CASES / "leakage_garbled.json")
    with pytest.raises(a.TableError, match="lacks"):
        a.load_cell(CASES / "leakage_no_hold.json")


def test_calibration_recovers_a_known_extra_capacitance():
    parasitics = a.Parasitics(30e-15, 7e-15, 2.5e-15)
    c_v, c_f = np.array([0.0, 0.4, 1.6]), np.array([33e-15, 37e-15, 37e-15])
    sizes = {"seg_a": 10.7, "seg_b": 6.0, "ref01": 4.9, "ref12": 3.9, "ref23": 2.1}
    truth = {"L1": 3e-15, "L2": -2e-15, "R01": 5e-15, "R12": 1e-15, "R23": -1e-15}
    measured = a.achieved(sizes, 1.2, c_v, c_f, parasitics, truth)
    found = a.calibrate(sizes, measured, 1.2, c_v, c_f, parasitics)
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, abs=1e-18)
    placed = {"L0": 0.0, "R01": 0.46, "L1": 0.57, "R12": 0.62, "L2": 0.76, "R23": 0.81, "L3": 0.98}
    new_sizes, written = a.capacitors(placed, 1.2, c_v, c_f, parasitics, 0.02, found)
    for name, volts in a.achieved(new_sizes, 1.2, c_v, c_f, parasitics, found).items():
        assert volts == pytest.approx(written[name], abs=2e-3)


def test_garbled_written_levels_fail(tmp_path):
    (tmp_path / "w.json").write_text('{"sizes": {"seg_a": 1}, "levels": {}}')
    with pytest.raises(a.TableError, match="not a table of written levels"):
        a.load_written(tmp_path / "w.json")
