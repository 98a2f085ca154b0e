# ============================================================================
# test_written.py   written levels and sizes read back
# ============================================================================

import pytest

from domgain import written

INCLUDE = """* header
.param seg_a_side     = 10.735u
.param seg_b_side     = 6.025u
.param ref01_side     = 4.930u
.param ref12_side     = 3.920u
.param ref23_side     = 2.105u
"""
POST = "".join(f"written_{name}_v = {value}\n" for name, value in
               (("l0", -0.02), ("l1", 0.69), ("l2", 0.92), ("l3", 1.19), ("r01", 0.57), ("r12", 0.75), ("r23", 0.99)))


def test_sizes_and_levels_are_read_exactly():
    assert written.sizes_of(INCLUDE)["ref12"] == 3.92
    assert written.levels_of(POST) == {"L1": 0.69, "L2": 0.92, "R01": 0.57, "R12": 0.75, "R23": 0.99}


def test_missing_or_doubled_figures_fail():
    with pytest.raises(written.WrittenError, match="sizes"):
        written.sizes_of(INCLUDE.replace(".param ref23_side     = 2.105u\n", ""))
    with pytest.raises(written.WrittenError, match="2 times"):
        written.levels_of(POST + "written_r12_v = 0.7\n")
    with pytest.raises(written.WrittenError, match="0 times"):
        written.levels_of(POST.replace("written_l1_v", "level_l1_v"))
