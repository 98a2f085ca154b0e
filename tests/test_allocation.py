# ============================================================================
# test_allocation.py   level allocation against a table with a known answer
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from domgain import allocation as a
from domgain import disturb

CASES = Path(__file__).parent / "cases"
RATE = 100.0     # V/s: 1 pA out of 10 fF


def table(path, falling="high_wbl0", vdd=1.0, lift=1.0, channel=0.0):
    """Every level above 50 mV falls at RATE in one WBL state and holds in the other.

    The node at rest is 'lift' times its read-state voltage, and the read
    state adds 'channel' farads of channel capacitance at every voltage.
    """
    sn = np.linspace(0, 1.6, 81)
    fall = np.where(sn > 0.05, 1e-12, 0.0)
    current = {state: {"total": (fall if state == falling else 0 * fall).tolist()} for state in a.WBL_STATES}
    fractions = np.linspace(0, 1, 21)
    hold = {state: {"start_v": (fractions * vdd).tolist(), "lifted_v": (fractions * vdd * lift).tolist(),
                    "end_v": (fractions * vdd).tolist()} for state in a.WBL_STATES}
    record = {"vdd": vdd, "hold_seconds": 3e-5, "sn_v": sn.tolist(), "current_a": current,
              "capacitance_f": {"sn_v": [0.0, 1.6], "rsl_low": [1e-14 + channel] * 2, "rsl_high": [1e-14, 1e-14]},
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
    assert written["R23"] == pytest.approx(0.81 * 1.2)


def test_every_reference_rises_with_its_divider():
    parasitics = a.Parasitics(30e-15, 7e-15, 2.5e-15)
    c_v, c_f = np.array([0.0, 0.4, 1.6]), np.array([33e-15, 37e-15, 37e-15])
    sizes = {"seg_a": 11.0, "seg_b": 6.0, "ref01": 4.7, "ref12": 7.0, "ref23": 11.0}
    small = a.achieved(sizes, 1.2, c_v, c_f, parasitics)
    large = a.achieved(sizes | {"ref23": 12.0}, 1.2, c_v, c_f, parasitics)
    assert large["R23"] > small["R23"] + 5e-3
    assert 0.9 < small["R23"] < 1.1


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


# ----------------------------------------------------------------------------
# Read disturb
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("falling", a.WBL_STATES)
def test_reads_take_their_loss_from_the_hold(tmp_path, falling):
    cell = a.load_cell(table(tmp_path / "t.json", falling))
    rules = a.Rules(0.3, 0.05, 0.02, 1.0, reads=600, disturb_v={"L1": 0.05e-3, "L2": 0.05e-3, "L3": 0.05e-3})
    seconds, placed = a.allocate([cell], rules)
    # 600 reads take 30 mV of the 0.18 V that each level may lose
    assert seconds == pytest.approx(0.15 / RATE, rel=0.01)
    for name, value in {"L1": 0.5, "R12": 0.55, "L2": 0.75, "R23": 0.8}.items():
        assert placed[name] == pytest.approx(value, abs=2e-3)
    assert a.retention([cell], rules, placed) == pytest.approx(seconds, rel=0.01)
    # a 30 us hold loses 3 mV, so 177 mV remain for reads
    for level, volts in a.read_reserves(cell, rules, placed).items():
        assert volts == pytest.approx(0.177, abs=2e-3), level


def test_reads_fall_at_rest_through_the_lift(tmp_path):
    cell = a.load_cell(table(tmp_path / "t.json", falling="none", lift=1.25))
    rules = a.Rules(0.3, 0.05, 0.02, 1.0, reads=600, disturb_v={"L1": 0.1e-3, "L2": 0.1e-3, "L3": 0.1e-3})
    _, placed = a.allocate([cell], rules)
    # 60 mV at rest is 48 mV in the read state, above the read margin
    assert placed["L1"] == pytest.approx(0.3 + 0.02 + 0.048, abs=2e-3)
    reserves = a.read_reserves(cell, rules, placed)
    assert reserves["L1"] == pytest.approx(0.06, abs=2e-3)


def test_levels_without_a_figure_scale_by_channel_charge(tmp_path):
    cell = a.load_cell(table(tmp_path / "t.json", channel=4e-15))
    assert cell.channel_charge(0.5) == pytest.approx(2e-15, rel=1e-6)
    rules = a.Rules(0.3, 0.05, 0.02, 0.9, reads=100, disturb_v={"L3": 0.2e-3})
    # the charge grows with the level from 0 V, and L3 sits at 0.9 V
    assert a.loss_share(cell, rules, "L1", 0.45) == pytest.approx(0.5, rel=1e-6)
    assert a.read_drop(cell, rules, "L2", 0.6) == pytest.approx(100 * 0.2e-3 * 0.6 / 0.9, rel=1e-6)
    assert a.read_drop(cell, rules, "L3", 0.9) == pytest.approx(0.02, rel=1e-6)
    given = a.Rules(0.3, 0.05, 0.02, 0.9, reads=100, disturb_v={"L1": 0.05e-3, "L3": 0.2e-3})
    assert a.loss_share(cell, given, "L1", 0.45) == pytest.approx(0.25, rel=1e-6)
    assert a.read_drop(cell, a.Rules(0.3, 0.05, 0.02, 0.9), "L3", 0.9) == 0.0
    flat = a.load_cell(table(tmp_path / "flat.json"))
    with pytest.raises(a.TableError, match="no channel charge"):
        a.read_drop(flat, rules, "L1", 0.45)


def test_the_worse_table_sets_the_hold_with_reads(tmp_path):
    falling = a.load_cell(table(tmp_path / "falling.json"))
    steady = a.load_cell(table(tmp_path / "steady.json", falling="none"))
    rules = a.Rules(0.3, 0.05, 0.02, 1.0, reads=600, disturb_v={"L1": 0.05e-3, "L2": 0.05e-3, "L3": 0.05e-3})
    for cells in ([falling, steady], [steady, falling]):
        seconds, _ = a.allocate(cells, rules)
        assert seconds == pytest.approx(0.15 / RATE, rel=0.01)


def test_disturb_figures_parse():
    assert a.parse_disturb(["0.15e-3"]) == {"L3": 0.15e-3}
    assert a.parse_disturb(["L1=2e-5", "L3=1.5e-4"]) == {"L1": 2e-5, "L3": 1.5e-4}
    for words in (["L1=2e-5"], ["L4=1e-4", "L3=1e-4"], ["L3=-1e-4"], ["L3=abc"], ["L3=1e-4", "L3=2e-4"]):
        with pytest.raises(ValueError):
            a.parse_disturb(words)


def test_reads_need_a_loss_per_read(tmp_path):
    with pytest.raises(SystemExit):
        a.main(["t.json", "--capacitance", "t.json", "--floor", "0.3", "--read-margin", "0.05", "--hold-margin", "0.02",
                "--coupling", "0.02", "--cell-segment", "3e-14", "--reference-line", "7e-15", "--switch-node", "2.5e-15",
                "--reads", "600", "--output", str(tmp_path / "a.spice")])


def test_the_disturb_post_reads_the_reserve(tmp_path):
    cells = [a.load_cell(table(tmp_path / f"{vdd}.json", vdd=vdd, channel=4e-15)) for vdd in (1.08, 1.32)]
    rules = a.Rules(0.4, 0.05, 0.02, 0.98, reads=600, disturb_v={"L3": 0.15e-3})
    _, placed = a.allocate(cells, rules)
    text = "\n".join(a.reserve_lines(cells, rules, placed)) + "\n"
    reserve, share = disturb.allocation_reserve(text, 1.32)
    expected = a.read_reserves(cells[1], rules, placed)
    for level in a.DATA_LEVELS:
        assert reserve[level] == pytest.approx(expected[level], abs=1e-5)
    assert share["L2"] == pytest.approx(placed["L2"] / 0.98, abs=1e-4)

