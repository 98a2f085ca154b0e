# ============================================================================
# test_disturb.py   loss per read on synthetic bursts
# ============================================================================

import numpy as np
import pytest

from domgain import disturb as d
from domgain import waves as w

VDD    = 1.32
PERIOD = 9e-9
FIRST  = 56e-9
STEP   = 10e-12
NAMES  = ("clk", "rest", "sel5", "t1", "t2", "t3", "rsl5", "xcol.wwl_en", "xcol.rsl_r", "xcol.xcore.xrows.xcell5.sn")

INCLUDE = """\
* Read disturb carried: 600 reads of one row, 0.1500 mV a read at L3, at rest
*   reserve_1.32v_l1_v  = {l1}
*   reserve_1.32v_l2_v  = {l2}
*   reserve_1.32v_l3_v  = {l3}
*   share_1.32v_l1      = 0.3000
*   share_1.32v_l2      = {share}
"""


def column(program, loss, first_extra=0.0, row_select=True):
    """Waves of a run of ('write', level) and ('read', count) accesses; each read
    takes 'loss[level]' volts off the node, the first after a write 'first_extra' more."""
    accesses = []
    for kind, value in program:
        accesses += [(kind, value)] if kind == "write" else [("read", None)] * value
    stop = FIRST + (len(accesses) + 3) * PERIOD
    time = np.arange(0.0, stop, STEP)
    waves = {name: np.zeros_like(time) for name in NAMES}
    waves["rest"][:] = VDD
    waves["rsl5"][:] = VDD
    waves["sel5"][:] = VDD if row_select else 0.0

    def pulse(name, start, end, high=VDD):
        waves[name][(time >= start) & (time < end)] = high

    for edge in FIRST + PERIOD * np.arange(len(accesses) + 3):
        pulse("clk", edge, edge + PERIOD / 2)

    node, level, first = 0.0, 0, False
    for index, (kind, value) in enumerate(accesses):
        edge = FIRST + index * PERIOD
        pulse("rest", edge + 0.2e-9, edge + 5e-9, 0.0)
        if kind == "write":
            level, node, first = value, value * VDD / 3, True
            for bit in range(value):
                pulse(f"t{bit + 1}", edge - PERIOD / 2, edge + PERIOD / 2)
            pulse("xcol.wwl_en", edge + 1e-9, edge + 3e-9)
        else:
            pulse("xcol.rsl_r", edge + 1e-9, edge + 3.5e-9)
            pulse("rsl5", edge + 1.1e-9, edge + 3.6e-9, 0.0)
            node -= loss[level] + (first_extra if first else 0.0)
            first = False
        waves["xcol.xcore.xrows.xcell5.sn"][time >= edge + 2e-9] = node
    waves["time"] = time
    return waves


PROGRAM = [("write", 3), ("read", 16), ("write", 1), ("read", 16)]
LOSS    = {3: 0.15e-3, 1: 0.02e-3}


# ----------------------------------------------------------------------------
# Loss per read
# ----------------------------------------------------------------------------

def test_staircase_gives_its_loss_per_read():
    found = d.figures(column(PROGRAM, LOSS, first_extra=2e-3), VDD)
    assert found["loss_per_read_l3_mv"] == pytest.approx(0.15, rel=1e-6)
    assert found["loss_per_read_l1_mv"] == pytest.approx(0.02, rel=1e-6)
    assert found["reads_l3"] == 16 and found["reads_l1"] == 16
    assert found["rsl_low_ns"] == pytest.approx(2.5, abs=0.02)
    assert found["rest_l3_v"] == pytest.approx(VDD - 2e-3 - 0.15e-3, abs=1e-9)


def test_bursts_in_the_other_order_keep_their_levels():
    program = [("write", 1), ("read", 14), ("write", 3), ("read", 14)]
    found = d.figures(column(program, LOSS), VDD)
    assert found["loss_per_read_l3_mv"] == pytest.approx(0.15, rel=1e-6)
    assert found["loss_per_read_l1_mv"] == pytest.approx(0.02, rel=1e-6)


def test_rising_level_gives_a_negative_loss_that_cannot_pass():
    found = d.figures(column(PROGRAM, {3: -0.1e-3, 1: 0.02e-3}), VDD)
    assert found["loss_per_read_l3_mv"] == pytest.approx(-0.1, rel=1e-6)
    reserve, share = {"L1": 0.05, "L2": 0.05, "L3": 0.09}, {"L2": 0.7}
    with pytest.raises(d.DisturbError, match="does not fall"):
        d.reads_carried(reserve, share, 1e-3 * found["loss_per_read_l3_mv"], 1e-3 * found["loss_per_read_l1_mv"])


def test_short_burst_and_missing_level_fail():
    with pytest.raises(d.DisturbError, match="fewer than"):
        d.figures(column([("write", 3), ("read", 8), ("write", 1), ("read", 16)], LOSS), VDD)
    with pytest.raises(d.DisturbError, match="no burst of reads at L1"):
        d.figures(column([("write", 3), ("read", 16)], LOSS), VDD)


def test_no_reads_or_another_row_fails():
    with pytest.raises(d.DisturbError, match="no read"):
        d.figures(column([("write", 3), ("write", 1)], LOSS), VDD)
    with pytest.raises(d.DisturbError, match="not to row 5"):
        d.figures(column(PROGRAM, LOSS, row_select=False), VDD)


def test_missing_node_fails():
    waves = column(PROGRAM, LOSS)
    del waves["xcol.xcore.xrows.xcell5.sn"]
    with pytest.raises(w.WaveError, match="xcell5"):
        d.figures(waves, VDD)


# ----------------------------------------------------------------------------
# Reads carried
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reserve, worst", [
    ({"L1": 0.00411, "L2": 0.090, "L3": 0.090}, 205),
    ({"L1": 0.090, "L2": 0.02255, "L3": 0.090}, 300),
    ({"L1": 0.090, "L2": 0.090, "L3": 0.01506}, 100),
])
def test_reads_carried_takes_the_worst_level(reserve, worst):
    # L3 loses 0.15 mV a read, L2 half of it, L1 0.02 mV
    assert d.reads_carried(reserve, {"L2": 0.5}, 0.15e-3, 0.02e-3) == worst


def test_reserve_is_read_for_the_run_supply():
    text = INCLUDE.format(l1=0.03, l2=0.04, l3=0.09, share=0.62)
    reserve, share = d.allocation_reserve(text, 1.32)
    assert reserve == {"L1": 0.03, "L2": 0.04, "L3": 0.09}
    assert share["L2"] == 0.62
    with pytest.raises(d.DisturbError, match="1.08 V"):
        d.allocation_reserve(text, 1.08)


def test_include_without_reserve_fails():
    with pytest.raises(d.DisturbError, match="make allocation"):
        d.allocation_reserve(".param seg_a_side     = 11.020u\n", 1.32)
    with pytest.raises(d.DisturbError, match="make allocation"):
        d.allocation_reserve(INCLUDE.format(l1=0.03, l2="", l3=0.09, share=0.6), 1.32)


def write_run(folder, waves):
    names = [name for name in NAMES if name in waves]
    table = np.column_stack([waves["time"]] + [waves[name] for name in names])
    lines = [" ".join(["time", *names])] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    (folder / "column.dat").write_text("\n".join(lines) + "\n")


def test_post_prints_reads_carried(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, column(PROGRAM, LOSS))
    include = tmp_path / "allocation.spice"
    include.write_text(INCLUDE.format(l1=0.05, l2=0.08, l3=0.0901, share=0.7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    d.main(["--allocation", str(include)])
    printed = capsys.readouterr().out
    assert "loss_per_read_l3_mv = 0.15\n" in printed
    assert "reads_carried = 600\n" in printed


def test_post_fails_without_waves_or_reserve(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    with pytest.raises(SystemExit, match="missing"):
        d.main(["--allocation", str(tmp_path / "allocation.spice")])
    write_run(tmp_path, column(PROGRAM, LOSS))
    with pytest.raises(SystemExit, match="cannot be read"):
        d.main(["--allocation", str(tmp_path / "allocation.spice")])
