# ============================================================================
# test_parts.py   parallel parts of the column benches
# ============================================================================

import pytest

from domgain import parts


# ----------------------------------------------------------------------------
# Combining the parts' figures
# ----------------------------------------------------------------------------

def test_counts_add_and_margins_keep_their_worst_part():
    first = {"errors": 1, "reads": 16, "read_margin_mv": 40.0, "slowest_decision_ps": 900.0, "window_ps": 1600.0}
    second = {"errors": 2, "reads": 16, "read_margin_mv": 35.0, "slowest_decision_ps": 950.0, "window_ps": 1650.0}
    for order in ((first, second), (second, first)):
        found = parts.combine(list(order))
        assert found["errors"] == 3
        assert found["reads"] == 32
        assert found["read_margin_mv"] == 35.0
        assert found["slowest_decision_ps"] == 950.0
        assert found["window_ps"] == 1600.0


def test_a_figure_printed_by_some_parts_only_is_combined_over_those():
    found = parts.combine([{"errors": 0}, {"errors": 0, "capture_margin_ps": 700.0},
                           {"errors": 1, "capture_margin_ps": 600.0}])
    assert found["capture_margin_ps"] == 600.0
    assert found["errors"] == 1


def test_no_part_is_no_figure():
    with pytest.raises(parts.PartError):
        parts.combine([])


# ----------------------------------------------------------------------------
# Reading a part's log
# ----------------------------------------------------------------------------

def test_printed_figures_are_read_exactly():
    log = "Circuit: column\nerrors = 2\nreads = 16\n  written_l1_v = 0.6927\nwarning: foo = bar\n"
    assert parts.printed(log) == {"errors": 2.0, "reads": 16.0, "written_l1_v": 0.6927}


def test_a_figure_printed_twice_must_agree():
    assert parts.printed("errors = 0\nerrors = 0\n") == {"errors": 0.0}
    with pytest.raises(parts.PartError):
        parts.printed("errors = 0\nerrors = 3\n")


# ----------------------------------------------------------------------------
# Building a part's deck
# ----------------------------------------------------------------------------

def test_tokens_are_filled_and_paths_checked(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build/run.vvp").write_text("")
    body = 'sim_args=["PART_MODEL"]\ntran 100p PART_STOP\n.include $ROOT/benches/x.sp\n'
    text = parts.deck_text(tmp_path, "header.spice", "cells.spice", body,
                           {"PART_MODEL": "build/run.vvp", "PART_STOP": "410n"})
    assert f'sim_args=["{tmp_path}/build/run.vvp"]' in text
    assert "tran 100p 410n" in text
    assert f".include {tmp_path}/benches/x.sp" in text
    assert text.index(".include header.spice") < text.index(".include cells.spice") < text.index("tran")


def test_a_missing_model_or_an_unfilled_token_fails(tmp_path):
    with pytest.raises(parts.PartError):
        parts.deck_text(tmp_path, "h", "n", "PART_MODEL\n", {"PART_MODEL": "build/none.vvp"})
    with pytest.raises(parts.PartError):
        parts.deck_text(tmp_path, "h", "n", "PART_STOP PART_STIMULUS\n", {"PART_STOP": "1n"})


def test_every_bench_names_its_parts():
    assert len(parts.BENCHES["pattern"]["parts"]) == 4
    assert not parts.BENCHES["pattern"]["holds"]
    assert parts.BENCHES["retention"]["holds"]
    assert {tuple(sorted(part)) for part in parts.BENCHES["retention"]["parts"]} == {("PART_STIMULUS",)}


# ----------------------------------------------------------------------------
# Levels preset from the previous pass
# ----------------------------------------------------------------------------

INCLUDE = "* Target levels as fractions of VDD:\n*   L0 0.0000  R01 0.4606  L1 0.5708  R12 0.6208  L2 0.7666  R23 0.8166  L3 1.0000\n"


def test_targets_are_read_from_the_include():
    assert parts.targets(INCLUDE) == {"L0": 0.0, "L1": 0.5708, "L2": 0.7666, "L3": 1.0}
    with pytest.raises(parts.PartError):
        parts.targets("* no levels here\n")
    with pytest.raises(parts.PartError):
        parts.targets("*   L0 0.0000  L1 x  L2 0.7  L3 1.0\n")


def test_each_row_starts_at_the_previous_pass_level():
    fractions = parts.targets(INCLUDE)
    assert parts.preset_text(fractions, 1.2, 0) == ""
    lines = parts.preset_text(fractions, 1.2, 2).splitlines()
    assert len(lines) == 16
    # pass 1 leaves row r at level (r + 1) mod 4
    assert lines[0] == ".ic v(xcol.xcore.xrows.xcell0.sn)=0.6850"
    assert lines[2] == ".ic v(xcol.xcore.xrows.xcell2.sn)=1.2000"
    assert lines[3] == ".ic v(xcol.xcore.xrows.xcell3.sn)=0.0000"
