# ============================================================================
# test_stimulus.py   tester event table to sources
# ============================================================================

from pathlib import Path

import pytest

from domgain import stimulus as s

CASES = Path(__file__).parent / "cases"


def test_edges_start_at_each_change_and_keep_direction():
    found = s.waveforms(s.read_table(CASES / "stimulus_small.txt"))
    assert found["clk"] == [(0, 0), (1000, 0), (1080, 1), (3000, 1), (3080, 0), (5000, 0), (5080, 1)]
    assert found["rst_n"] == [(0, 0), (3000, 0), (3080, 1)]
    assert found["addr2"] == [(0, 0), (3000, 0), (3080, 1)]
    assert found["addr3"] == [(0, 0)]
    assert found["wbl_hold"] == [(0, 0), (3000, 0), (3080, 1)]


def test_sources_name_every_signal_at_vdd():
    text = s.sources(s.waveforms(s.read_table(CASES / "stimulus_small.txt")), "small")
    assert text.count("vstim_") == len(s.SIGNALS)
    assert "vstim_clk clk_a 0 pwl(0p 0 1000p 0 1080p {vdd}" in text


def test_missing_garbled_and_reversed_tables_fail(tmp_path):
    with pytest.raises(s.StimulusError, match="missing"):
        s.read_table(tmp_path / "none.txt")
    with pytest.raises(s.StimulusError, match="binary"):
        s.read_table(CASES / "stimulus_garbled.txt")
    lines = (CASES / "stimulus_small.txt").read_text().splitlines()
    (tmp_path / "back.txt").write_text("\n".join(lines[:3] + [lines[2].replace("1000", "500")]) + "\n")
    with pytest.raises(s.StimulusError, match="goes back"):
        s.read_table(tmp_path / "back.txt")


def test_unknown_and_missing_columns_fail(tmp_path):
    with pytest.raises(s.StimulusError, match="unknown: force, missing: none"):
        s.read_table(CASES / "stimulus_unknown_column.txt")
    lines = (CASES / "stimulus_small.txt").read_text().splitlines()
    (tmp_path / "old.txt").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(s.StimulusError, match="unknown: none, missing: wbl_hold"):
        s.read_table(tmp_path / "old.txt")
