# ============================================================================
# test_sequencer_netlist.py   Yosys JSON to SPICE against known netlists
# ============================================================================

import copy
import json
import os
from pathlib import Path

import pytest

from domgain import sequencer_netlist as netlist

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "sequencer_netlist_cells.spice"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


@pytest.fixture
def small():
    return json.loads((CASES / "sequencer_netlist_small.json").read_text())


def convert(design, order=None):
    return netlist.convert(design, netlist.read_library(LIBRARY), "small", order)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_pins_follow_the_library_order(small):
    ports, lines = convert(small)
    assert ports == ["clk", "d1", "d0", "gclk", "q"]
    assert lines == [
        "Xabc_12_auto_1 both_set d0 d1 vdd vss sg13g2_nand2_1",
        "Xgate gclk clk both_set d1 vdd vss sg13g2_slgcp_1",
        "Xstore_0 q gclk both_set d0 vdd vss sg13g2_dfrbpq_1",
    ]


def test_fixed_port_order(small):
    ports, _ = convert(small, ["q", "d", "clk", "gclk"])
    assert ports == ["q", "d1", "d0", "clk", "gclk"]


def test_sequencer_port_order():
    design = json.loads((CASES / "sequencer_netlist_ports.json").read_text())
    ports, _ = netlist.convert(design, {}, "domgain_sequencer", netlist.SEQUENCER_PORTS)
    assert ports == ("clk rst_n req we addr3 addr2 addr1 addr0 wdata1 wdata0 margin rest bit1 bit0 "
                     "rdata1 rdata0 valid cmp sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 "
                     "sel5 sel4 sel3 sel2 sel1 sel0 go write_en margin_en t3 t2 t1").split()


@pytest.mark.parametrize("port, key, value, message", [
    ("t", "bits", [40, 41], "has 2 bits, the fixed order has 3"),
    ("rest", "direction", "output", "is an output, the fixed order has an input"),
])
def test_sequencer_port_mismatch_fails(port, key, value, message):
    design = json.loads((CASES / "sequencer_netlist_ports.json").read_text())
    design["modules"]["domgain_sequencer"]["ports"][port][key] = value
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.convert(design, {}, "domgain_sequencer", netlist.SEQUENCER_PORTS)


def test_written_subcircuit(small, tmp_path):
    ports, lines = convert(small)
    text = netlist.write(ports, lines, "small", "small.json", tmp_path / "small.spice")
    body = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert body[0] == ".subckt small clk d1 d0 gclk q vdd vss"
    assert body[-1] == ".ends small"
    assert len(body) == 5


def test_long_port_list_is_continued():
    lines = netlist.wrap([".subckt", "top"] + [f"port{k}" for k in range(40)], width=60)
    assert all(len(line) <= 60 for line in lines)
    assert all(line.startswith("+ ") for line in lines[1:])
    assert " ".join(line.lstrip("+ ") for line in lines).split() == [".subckt", "top"] + [f"port{k}" for k in range(40)]


def test_library_continuation_and_supplies():
    cells = netlist.read_library(LIBRARY)
    assert cells["sg13g2_slgcp_1"] == ["GCLK", "CLK", "GATE", "SCE"]
    assert cells["sg13g2_nand2_1"] == ["Y", "A", "B"]


def test_kit_library():
    cells = netlist.read_library(KIT_LIBRARY)
    assert cells["sg13g2_nand2_1"] == ["Y", "A", "B"]
    assert cells["sg13g2_dlhrq_1"] == ["Q", "D", "GATE", "RESET_B"]
    assert cells["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE"]


# ----------------------------------------------------------------------------
# Inputs that must stop the build
# ----------------------------------------------------------------------------

def test_garbled_json_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        netlist.main([str(CASES / "sequencer_netlist_garbled.json"), str(LIBRARY), str(tmp_path / "out.spice"), "--top", "small"])
    assert "not a readable JSON netlist" in str(stop.value)
    assert not (tmp_path / "out.spice").exists()


def test_unknown_cell_fails(small):
    small["modules"]["small"]["cells"]["gate"]["type"] = "sg13g2_lgcp_2"
    with pytest.raises(netlist.NetlistError, match="does not hold"):
        convert(small)


def test_unknown_pin_fails(small):
    small["modules"]["small"]["cells"]["$abc$12$auto$1"]["connections"]["C"] = [4]
    with pytest.raises(netlist.NetlistError, match="does not have"):
        convert(small)


def test_open_input_fails(small):
    del small["modules"]["small"]["cells"]["store[0]"]["connections"]["RESET_B"]
    with pytest.raises(netlist.NetlistError, match="leaves its input RESET_B open"):
        convert(small)


def test_constant_fails(small):
    small["modules"]["small"]["cells"]["gate"]["connections"]["SCE"] = ["0"]
    with pytest.raises(netlist.NetlistError, match="constant"):
        convert(small)


def test_aliased_ports_fail(small):
    small["modules"]["small"]["ports"]["q"]["bits"] = [5]
    with pytest.raises(netlist.NetlistError, match="same net"):
        convert(small)


@pytest.mark.parametrize("order", [["q", "d", "clk"], ["q", "d", "clk", "gclk", "reset"], ["q", "d", "d", "clk", "gclk"]])
def test_wrong_port_order_fails(small, order):
    with pytest.raises(netlist.NetlistError, match="fixed order"):
        convert(copy.deepcopy(small), order)


def test_library_without_supplies_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt sg13g2_inv_1 Y A VSS VDD\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="VDD VSS"):
        netlist.read_library(broken)


def test_missing_library_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.read_library(tmp_path / "none.spice")
