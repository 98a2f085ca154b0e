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
    """One write of a level into row 3, then one compare of row 3 against one
    reference: its word line rises at 25 ns and the precharge falls at 26 ns."""
    time = np.linspace(0, 40e-9, 4001)
    names = w.column_names()
    waves = {"time": time}
    for name in names["sel"] + names["ref_en"] + names["code"] + names["cell"] + names["ref"]:
        waves[name] = np.zeros_like(time)
    waves[names["sel"][3]] = np.full_like(time, VDD)
    if extra_sel is not None:
        waves[names["sel"][extra_sel]] = np.full_like(time, VDD)
    waves[names["wwl_en"]] = pulse(time, 4e-9, 10e-9)
    for k in range(level):
        waves[names["code"][k]] = pulse(time, 1e-9, 12e-9)
    waves[names["ref_en"][reference]] = pulse(time, 25e-9, 27e-9)
    waves[names["pch_b"]] = VDD - pulse(time, 26e-9, 28.5e-9)
    waves[names["share_r"]] = pulse(time, 20.3e-9, 30e-9)
    waves[names["cell"][3]] = np.full_like(time, cell_volts)
    waves[names["ref"][reference]] = np.full_like(time, reference_volts)
    waves[names["out"]] = np.zeros_like(time)
    waves[names["outb"]] = np.zeros_like(time)
    waves["xcol.pch_w"] = VDD - pulse(time, 4e-9, 16e-9)
    waves["xcol.share_w"] = pulse(time, 4.2e-9, 15.85e-9)
    waves["xcol.pch_r"] = VDD - pulse(time, 20e-9, 31e-9)
    waves["xcol.share_r"] = waves[names["share_r"]]
    return waves


def test_a_write_is_read_as_its_row_and_level():
    found = w.writes(column_waves(2, 0.8, 1, 0.72), VDD, w.column_names())
    assert [(row, level) for _, row, level in found] == [(3, 2)]


def test_a_compare_starts_where_the_precharge_falls_after_its_word_line():
    found = w.compares(column_waves(2, 0.8, 1, 0.72), VDD, w.column_names())
    assert len(found) == 1
    start, row, reference, cell, volts = found[0]
    assert start == pytest.approx(26.01e-9, abs=2e-12)
    assert (row, reference) == (3, 1)
    assert (cell, volts) == (pytest.approx(0.8), pytest.approx(0.72))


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


def test_a_compare_that_never_starts_is_an_error():
    waves = column_waves(2, 0.8, 1, 0.72)
    waves[w.column_names()["pch_b"]] = np.full_like(waves["time"], VDD)
    with pytest.raises(w.WaveError, match="never starts"):
        w.compares(waves, VDD, w.column_names())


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
    waves = column_waves(3, 1.0, 2, 0.9)
    waves["xcol.out"] = pulse(waves["time"], 27.0e-9, 28.5e-9)
    found = column_post.figures(waves, VDD)
    assert found["compares"] == 1
    assert found["read_margin_mv"] == pytest.approx(100.0, abs=1e-6)
    assert found["share_gap_ps"] == pytest.approx(150.0, abs=3)
    assert found["wrong_compares"] == 0
    assert found["slowest_decision_ps"] == pytest.approx(1000.0, abs=3)
    assert found["window_ps"] == pytest.approx(2500.0, abs=3)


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


def test_levels_are_taken_at_the_first_compare_of_a_read():
    waves = column_waves(2, 0.8, 1, 0.72)
    names = w.column_names()
    time = waves["time"]
    # the node is written at 0.83 V, falls with the WWL at 10 ns and rises
    # again in the read; only the compare's value counts
    waves[names["cell"][3]] = np.where(time < 10e-9, 0.83, np.where(time < 20e-9, 0.80, 0.86))
    found = w.written_levels(waves, VDD, names, w.compares(waves, VDD, names))
    assert found["L2"] == pytest.approx(0.86)
    assert found["R12"] == pytest.approx(0.72)


def two_compares(first, second):
    """Two compares of row 3 holding L2, against R12 (window 26 to 28.5 ns)
    and R23 (window 30 to 33 ns, ended by the share). Each argument is
    (output that rises, time) or None for a compare that never decides."""
    waves = column_waves(2, 0.8, 1, 0.72)
    names = w.column_names()
    time = waves["time"]
    waves[names["ref_en"][2]] = pulse(time, 29.5e-9, 31e-9)
    waves[names["pch_b"]] = VDD - pulse(time, 26e-9, 28.5e-9) - pulse(time, 30e-9, 34e-9)
    waves[names["share_r"]] = pulse(time, 20.3e-9, 33e-9)
    waves["xcol.share_r"] = waves[names["share_r"]]
    waves[names["ref"][2]] = np.full_like(time, 0.95)
    for decision, stop in ((first, 28.5e-9), (second, 34e-9)):
        if decision is not None:
            side, when = decision
            waves[names[side]] = waves[names[side]] + pulse(time, when, stop)
    return waves


def decided_of(waves):
    names = w.column_names()
    return w.decisions(waves, VDD, names, w.compares(waves, VDD, names))


def test_decisions_take_the_first_output_inside_each_window():
    found = decided_of(two_compares(("out", 27.0e-9), ("outb", 31.2e-9)))
    assert [(round(start * 1e12), round(end * 1e12)) for start, end, *_ in found] == [(26010, 28510), (30010, 33010)]
    assert [when for _, _, when, _ in found] == [pytest.approx(27.01e-9, abs=2e-12), pytest.approx(31.21e-9, abs=2e-12)]
    assert [high for *_, high in found] == [True, False]


def test_unequal_decisions_give_the_slowest_and_the_shortest_lead_in_either_order():
    for first, second in (((("out", 27.0e-9)), ("outb", 32.4e-9)), (("out", 28.0e-9), ("outb", 30.6e-9))):
        slowest, window, lead = w.decision_times(decided_of(two_compares(first, second)))
        expected = max(first[1] - 26e-9, second[1] - 30e-9)
        assert slowest == pytest.approx(expected, abs=2e-12)
        assert window == pytest.approx(2.5e-9, abs=2e-12)
        assert lead == pytest.approx(min(28.5e-9 - first[1], 33e-9 - second[1]), abs=2e-12)


def test_wrong_and_missing_decisions_are_counted():
    names = w.column_names()
    right = two_compares(("out", 27.0e-9), ("outb", 31.2e-9))
    writes = w.writes(right, VDD, names)
    events = w.compares(right, VDD, names)
    assert w.wrong_compares(writes, events, decided_of(right)) == []
    swapped = two_compares(("outb", 27.0e-9), ("outb", 31.2e-9))
    assert [reference for _, _, reference, _ in w.wrong_compares(writes, events, decided_of(swapped))] == [1]
    silent = two_compares(("out", 27.0e-9), None)
    assert [reference for _, _, reference, _ in w.wrong_compares(writes, events, decided_of(silent))] == [2]
    with pytest.raises(w.WaveError, match="no compare decided"):
        w.decision_times(decided_of(two_compares(None, None)))


def test_decisions_need_the_latch_outputs():
    waves = two_compares(("out", 27.0e-9), ("outb", 31.2e-9))
    del waves["xcol.outb"]
    with pytest.raises(w.WaveError):
        decided_of(waves)


def test_capture_margin_runs_from_the_registering_edge_to_the_next_latch_change():
    time = np.linspace(0, 60e-9, 6001)
    clock = pulse(time, 10e-9, 15e-9) + pulse(time, 20e-9, 25e-9) + pulse(time, 30e-9, 35e-9)
    bit1 = pulse(time, 17e-9, 22.0e-9)
    bit0 = pulse(time, 18e-9, 31.5e-9)
    waves = {"time": time, "clk": clock, "bit1": bit1, "bit0": bit0}
    margins = w.capture_margins(waves, VDD, "clk", ["bit1", "bit0"], [19e-9, 29e-9])
    assert margins == [pytest.approx(2.0e-9, abs=2e-12), pytest.approx(1.5e-9, abs=2e-12)]
    swapped = {"time": time, "clk": clock, "bit1": bit0, "bit0": bit1}
    assert w.capture_margins(swapped, VDD, "clk", ["bit1", "bit0"], [19e-9, 29e-9]) == margins
    with pytest.raises(w.WaveError, match="no clock edge"):
        w.capture_margins(waves, VDD, "clk", ["bit1", "bit0"], [40e-9])


def test_the_whole_core_extracted_flat_names_its_cells_by_row_and_net():
    names = w.column_names(flat=True)
    assert names["cell"][7] == "xcol.xcore.xrows_xcell7_sn"
    assert names["ref"][2] == "xcol.xcore.xbase_xref2_sn"
    assert w.column_names()["cell"][7] == "xcol.xcore.xrows.xcell7.sn"


def test_the_column_post_reads_a_flat_core_as_the_hierarchical_one():
    waves = column_waves(2, 0.8, 1, 0.72)
    nested, flat = w.column_names(), w.column_names(flat=True)
    renamed = dict(waves)
    for old, new in zip(nested["cell"] + nested["ref"], flat["cell"] + flat["ref"]):
        renamed[new] = renamed.pop(old)
    assert w.writes(renamed, VDD, flat) == w.writes(waves, VDD, nested)
    with pytest.raises(w.WaveError):
        column_post.figures({k: v for k, v in renamed.items() if k != flat["cell"][3]}, VDD)
