"""Tests of the merging of parallel fingers (python/domgain/merge_fingers.py)."""

from pathlib import Path

import pytest

from domgain import merge_fingers as mf

CASE = Path(__file__).parent / "cases" / "merge_fingers" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_become_one_device():
    merged = devices(mf.merge(CASE.read_text()))
    # X0, X1 and X2 join vss and y with gate a: one device of three fingers
    assert sorted(merged) == ["X0", "X3", "X4", "X5"]
    nets, params = merged["X0"]
    assert nets == ["vss", "a", "y", "vss", "sg13_lv_nmos"]
    assert params["ng"] == "3"
    assert mf.value(params["w"]) == pytest.approx(12e-6)
    assert params["l"] == "0.13u"


def test_junctions_follow_the_nets():
    # drain on vss: X0's and X2's ad (0.76 each) with X1's as (0.76), which
    # is drawn the other way round; source on y: 1.36 + 0.76 + 0.76
    _, params = devices(mf.merge(CASE.read_text()))["X0"]
    assert mf.value(params["ad"]) == pytest.approx(2.28e-12)
    assert mf.value(params["as"]) == pytest.approx(2.88e-12)
    assert mf.value(params["pd"]) == pytest.approx(13.14e-6)
    assert mf.value(params["ps"]) == pytest.approx(17.44e-6)


def test_other_gate_length_or_model_stays_apart():
    merged = devices(mf.merge(CASE.read_text()))
    assert merged["X4"][0][1] == "b" and merged["X4"][1]["ng"] == "1"
    assert merged["X5"][1]["l"] == "0.5u" and merged["X5"][1]["ng"] == "1"
    assert merged["X3"][0][4] == "sg13_lv_pmos"


def test_capacitors_are_kept():
    assert "C0 y vss 1.5f" in mf.merge(CASE.read_text())


def test_garbled_value_fails():
    text = CASE.read_text().replace("ad=0.76p pd=4.38u as=1.36p", "ad=0.76x pd=4.38u as=1.36p")
    with pytest.raises(mf.MergeError, match="garbled"):
        mf.merge(text)


def test_unclosed_subcircuit_fails():
    text = CASE.read_text().replace(".ends driver\n", "")
    with pytest.raises(mf.MergeError, match="not closed"):
        mf.merge(text)


def test_missing_input_fails(tmp_path):
    assert mf.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
