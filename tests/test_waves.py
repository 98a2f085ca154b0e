# ============================================================================
# test_waves.py   waveform measurements against known answers
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from domgain import waves as w
from domgain import column_post

CASES = Path(__file__).parent / "cases"
VDD = 1.2


@pytest.fixture(autouse=True)
def no_ramp(monkeypatch):
    """The synthetic waveforms have no supply ramp to skip."""
    monkeypatch.setattr(w, "SETTLED", 0.0)


def pulse(time, start, stop, high=VDD, edge=20e-12):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - stop) / edge, 0, 1)
    return high * (rise - fall)


def test_crossings_of_a_ramp_find_the_exact_time_and_direction():
    time = np.linspace(0, 4e-9, 401)
    values = pulse(time, 1e-9, 3e-9, edge=1e-9)
    rising = w.crossings(time, values, 0.6, True)
    falling = w.crossings(time, values, 0.6, False)
    assert rising == pytest.approx([1.5e-9], abs=1e-13)
    assert falling == pytest.approx([3.5e-9], abs=1e-13)


def test_reader_refuses_missing_garbled_and_ragged_files(tmp_path):
    with pytest.raises(w.WaveError, match="missing"):
        w.read_wrdata(tmp_path / "none.dat")
    with pytest.raises(w.WaveError, match="not numbers"):
        w.read_wrdata(CASES / "wrdata_garbled.dat")
    with pytest.raises(w.WaveError):
        w.read_wrdata(CASES / "wrdata_ragged.dat")


def column_waves(level, cell_volts, reference, reference_volts, extra_sel=None):
    """One write of a level into row 3, then one compare of row 3 against one reference."""
    time = np.linspace(0, 40e-9, 4001)
    names = w.column_names()
    waves = {"time": time}
    for name in names["sel"] + names["refsel"] + names["code"] + names["cell"] + names["ref"]:
        waves[name] = np.zeros_like(time)
    waves[names["sel"][3]] = np.full_like(time, VDD)
    if extra_sel is not None:
        waves[names["sel"][extra_sel]] = np.full_like(time, VDD)
    waves[names["wwl_en"]] = pulse(time, 4e-9, 10e-9)
    for k in range(level):
        waves[names["code"][k]] = pulse(time, 1e-9, 12e-9)
    waves[names["rwl_en"]] = pulse(time, 26e-9, 28e-9)
    waves[names["refsel"][reference]] = np.full_like(time, VDD)
    waves[names["cell"][3]] = np.full_like(time, cell_volts)
    waves[names["ref"][reference]] = np.full_like(time, reference_volts)
    waves["xcol.xlevel.pch_on"] = VDD - pulse(time, 4e-9, 16e-9)
    waves["xcol.xlevel.share_on"] = pulse(time, 4.2e-9, 15.85e-9)
    waves["xcol.xref.pch_on"] = VDD - pulse(time, 20e-9, 24e-9)
    waves["xcol.xref.share_on"] = pulse(time, 20.3e-9, 23.6e-9)
    return waves


def test_a_write_is_read_as_its_row_and_level():
    found = w.writes(column_waves(2, 0.8, 1, 0.72), VDD, w.column_names())
    assert [(row, level) for _, row, level in found] == [(3, 2)]


def test_margin_sign_follows_the_written_level():
    names = w.column_names()
    above = column_waves(2, 0.80, 1, 0.72)
    margins = w.read_margins(w.writes(above, VDD, names), w.compares(above, VDD, names))
    assert margins[0][3] == pytest.approx(0.08, abs=1e-9)
    below = column_waves(1, 0.80, 1, 0.72)
    margins = w.read_margins(w.writes(below, VDD, names), w.compares(below, VDD, names))
    assert margins[0][3] == pytest.approx(-0.08, abs=1e-9)


def test_two_selected_rows_are_an_error():
    with pytest.raises(w.WaveError, match="exactly one"):
        w.compares(column_waves(2, 0.8, 1, 0.72, extra_sel=5), VDD, w.column_names())


def test_gaps_take_the_worst_edge_in_either_order():
    time = np.linspace(0, 20e-9, 20001)
    precharge = VDD - pulse(time, 4e-9, 12e-9)
    share = pulse(time, 4.2e-9, 11.85e-9)
    assert min(w.nonoverlap_gaps(time, precharge, share, VDD)) == pytest.approx(150e-12, abs=2e-12)
    share = pulse(time, 4.15e-9, 11.8e-9)
    assert min(w.nonoverlap_gaps(time, precharge, share, VDD)) == pytest.approx(150e-12, abs=2e-12)
    overlap = pulse(time, 3.9e-9, 11.8e-9)
    assert min(w.nonoverlap_gaps(time, precharge, overlap, VDD)) < 0


def test_post_figures_of_a_known_run():
    found = column_post.figures(column_waves(3, 1.0, 2, 0.9), VDD)
    assert found["compares"] == 1
    assert found["read_margin_mv"] == pytest.approx(100.0, abs=1e-6)
    assert found["share_gap_ps"] == pytest.approx(150.0, abs=3)


def test_bursts_split_at_long_pauses():
    events = [(0.0,), (1e-8,), (5e-6,), (5.01e-6,), (9e-5,)]
    assert [len(group) for group in w.bursts(events, 1e-6)] == [2, 2, 1]


def test_rdata_is_sampled_at_falling_clock_with_valid():
    time = np.linspace(0, 20e-9, 2001)
    waves = {"time": time, "clk": pulse(time, 2e-9, 4e-9) + pulse(time, 6e-9, 8e-9),
             "valid": pulse(time, 5e-9, 9e-9), "rdata1": pulse(time, 5e-9, 20e-9), "rdata0": np.zeros_like(time)}
    assert w.rdata_samples(waves, VDD) == [(pytest.approx(8e-9, abs=2e-11), 2)]


def test_read_errors_pair_reads_with_results_in_order():
    writes = [(1e-9, 3, 2), (2e-9, 4, 1)]
    starts = [(10e-9, 3), (20e-9, 4)]
    assert w.read_errors(writes, starts, [(15e-9, 2), (25e-9, 1)]) == []
    assert w.read_errors(writes, starts, [(15e-9, 2), (25e-9, 3)]) == [(20e-9, 4, 1, 3)]
    assert w.read_errors(writes, starts, [(15e-9, 2)]) == [(20e-9, 4, 1, None)]
    with pytest.raises(w.WaveError, match="before any write"):
        w.read_errors(writes, [(0.5e-9, 3)], [])


def test_reader_keeps_the_last_of_repeated_times_and_refuses_reversal(tmp_path):
    (tmp_path / "twice.dat").write_text(" time a\n 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n")
    waves = w.read_wrdata(tmp_path / "twice.dat")
    assert list(waves["time"]) == [0, 1e-9, 2e-9] and list(waves["a"]) == [1, 3, 4]
    (tmp_path / "back.dat").write_text(" time a\n 0 1\n 2e-9 2\n 1e-9 3\n")
    with pytest.raises(w.WaveError, match="goes back"):
        w.read_wrdata(tmp_path / "back.dat")


def test_events_during_the_supply_ramp_are_ignored(monkeypatch):
    monkeypatch.setattr(w, "SETTLED", 15e-9)
    waves = column_waves(2, 0.8, 1, 0.72)
    assert w.writes(waves, VDD, w.column_names()) == []
    assert len(w.compares(waves, VDD, w.column_names())) == 1


def test_rsl_difference_pairs_the_same_compare_in_both_passes():
    rises = [(3, 1, True, 0.030), (3, 1, False, 0.021), (5, 0, True, 0.012), (5, 0, False, 0.010)]
    assert w.rsl_difference(rises) == pytest.approx(0.009)
    reordered = [rises[1], rises[3], rises[0], rises[2]]
    assert w.rsl_difference(reordered) == pytest.approx(0.009)
    with pytest.raises(w.WaveError, match="both"):
        w.rsl_difference([(3, 1, True, 0.03)])


def test_rsl_rise_is_the_peak_inside_the_compare():
    time = np.linspace(0, 10e-9, 1001)
    waves = {"time": time, "rsl2": pulse(time, 3.2e-9, 3.6e-9, high=0.05), "level": np.full_like(time, VDD)}
    rises = w.rsl_rises(waves, VDD, [(3e-9, 2, 1, 0.8, 0.7)])
    assert rises == [(2, 1, True, pytest.approx(0.05))]


def test_written_levels_are_taken_before_the_word_line_falls():
    waves = column_waves(2, 0.8, 1, 0.72)
    names = w.column_names()
    time = waves["time"]
    # the node settles at 0.83 V in the share and is pulled down by the WWL fall at 10 ns
    waves[names["cell"][3]] = np.where(time < 10e-9, 0.83, 0.80)
    waves[names["wwlr_en"]] = pulse(time, 18e-9, 22e-9)
    found = w.written_levels(waves, VDD, names)
    assert found["L2"] == pytest.approx(0.83)
    assert found["R12"] == pytest.approx(0.72)


def test_wrong_compares_flag_the_output_on_the_wrong_side():
    names = w.column_names()
    waves = column_waves(2, 0.8, 1, 0.72)
    time = waves["time"]
    waves["sa_out"] = pulse(time, 27e-9, 29e-9)
    events = w.compares(waves, VDD, names)
    assert w.wrong_compares(waves, VDD, names, w.writes(waves, VDD, names), events) == []
    waves["sa_out"] = np.zeros_like(time)
    assert len(w.wrong_compares(waves, VDD, names, w.writes(waves, VDD, names), events)) == 1


def two_compares(first_rise, second_rise):
    """Two compares, strobes 26-28 ns and 32-34 ns, each output rising at the given time."""
    time = np.linspace(0, 40e-9, 4001)
    waves = {"time": time, w.column_names()["rwl_en"]: pulse(time, 26e-9, 28e-9) + pulse(time, 32e-9, 34e-9)}
    waves["sa_out"] = pulse(time, first_rise, 28.5e-9) + pulse(time, second_rise, 34.5e-9)
    return waves


def test_decision_lead_is_the_time_from_the_output_rise_to_the_strobe_fall():
    leads = w.decision_leads(two_compares(27.0e-9, 33.6e-9), VDD, w.column_names())
    # both crossings sit half an edge after the start of their ramps
    assert leads == pytest.approx([1.0e-9, 0.4e-9], abs=2e-12)


def test_unequal_decision_leads_stay_with_their_compares_in_either_order():
    for first, second, expected in ((27.0e-9, 33.6e-9, [1.0e-9, 0.4e-9]), (27.6e-9, 33.0e-9, [0.4e-9, 1.0e-9])):
        leads = w.decision_leads(two_compares(first, second), VDD, w.column_names())
        assert leads == pytest.approx(expected, abs=2e-12)


def test_a_compare_that_ends_low_has_no_lead_and_a_stuck_output_fails():
    waves = two_compares(27.0e-9, 33.6e-9)
    waves["sa_out"] = pulse(waves["time"], 27.0e-9, 28.5e-9)
    assert w.decision_leads(waves, VDD, w.column_names()) == pytest.approx([1.0e-9], abs=2e-12)
    waves["sa_out"] = np.full_like(waves["time"], VDD)
    with pytest.raises(w.WaveError, match="never reset"):
        w.decision_leads(waves, VDD, w.column_names())


def test_decision_leads_need_the_sense_output():
    waves = two_compares(27.0e-9, 33.6e-9)
    del waves["sa_out"]
    with pytest.raises(w.WaveError):
        w.decision_leads(waves, VDD, w.column_names())
