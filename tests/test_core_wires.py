"""Tests of the core's wire loads from its extraction (python/domgain/core_wires.py)."""

import json
from pathlib import Path

import pytest

from domgain import core_wires as cw

CASES = Path(__file__).parent / "cases" / "core_wires"
SCHEMATIC = CASES / "column_core.spice"


def test_wiring_is_the_core_less_its_leaves():
    # rbl: 12.5 fF in the core less 3.5 (leaf_a.bl) and 1.5 (leaf_b.bl, a level down)
    # wbl: 6 fF in the core less 1 (leaf_a.wb); the MIM devices and a capacitor
    # with both ends on one net count nothing
    loads = cw.wire_loads(CASES / "extracted", SCHEMATIC, lines=["rbl", "wbl"])
    assert loads["rbl"] == pytest.approx(7.5e-15, rel=1e-9)
    assert loads["wbl"] == pytest.approx(5.0e-15, rel=1e-9)


def test_pins_follow_the_hierarchy():
    pins = cw.pins_on_lines(*cw.schematic_cells(SCHEMATIC))
    assert sorted(pins["rbl"]) == [("leaf_a", "bl"), ("leaf_b", "bl")]
    assert pins["wbl"] == [("leaf_a", "wb")]


def test_units_of_capacitance():
    assert cw.farads("2e-15") == pytest.approx(2e-15)
    assert cw.farads("2f") == pytest.approx(2e-15)
    assert cw.farads("3p") == pytest.approx(3e-12)
    with pytest.raises(cw.WireError):
        cw.farads("4x")


def test_garbled_capacitance_fails():
    with pytest.raises(cw.WireError, match="garbled"):
        cw.wire_loads(CASES / "garbled", SCHEMATIC, lines=["rbl", "wbl"])


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(cw.WireError, match="missing"):
        cw.wire_loads(tmp_path, SCHEMATIC, lines=["rbl"])


def test_leaf_without_the_pin_fails():
    with pytest.raises(cw.WireError, match="no pin leaf_a.wb"):
        cw.wire_loads(CASES / "no_pin", SCHEMATIC, lines=["wbl"])


def test_line_on_no_leaf_fails():
    with pytest.raises(cw.WireError, match="no leaf pin"):
        cw.wire_loads(CASES / "extracted", SCHEMATIC, lines=["rbl", "vdd"])


def full_loads(value):
    names = list(cw.LINES) + [f"{name}{row}" for name in cw.ROW_LINES for row in range(cw.DATA_ROWS)]
    return {name: value for name in names}


def test_table_means_rows_and_takes_macro_from_estimates():
    loads = full_loads(1e-15)
    loads["rwl3"] = 17e-15        # mean of rwl: (15 * 1 + 17) / 16 = 2 fF
    rows = dict(cw.table(loads, {"wwl_macro": 5.0, "rwl_macro": 6.0, "rsl_macro": 7.0}))
    assert rows["rwl_row"] == pytest.approx(2.0)
    assert rows["wwl_row"] == pytest.approx(1.0)
    assert rows["rbl"] == pytest.approx(1.0)
    assert rows["rwl_macro"] == pytest.approx(6.0)


def test_negative_wiring_fails():
    loads = full_loads(1e-15)
    loads["rblr"] = -2e-15
    with pytest.raises(cw.WireError, match="negative wiring on rblr"):
        cw.table(loads, {"wwl_macro": 5.0, "rwl_macro": 6.0, "rsl_macro": 7.0})


def test_missing_macro_estimate_fails():
    with pytest.raises(cw.WireError, match="rsl_macro"):
        cw.table(full_loads(1e-15), {"wwl_macro": 5.0, "rwl_macro": 6.0})


def test_garbled_estimates_fail(tmp_path):
    estimates = tmp_path / "estimates.json"
    estimates.write_text("{not json")
    assert cw.main([str(CASES / "extracted"), str(SCHEMATIC), str(estimates), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
