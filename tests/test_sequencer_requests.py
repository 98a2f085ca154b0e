# ============================================================================
# test_sequencer_requests.py   sequencer RTL against a timer stand-in
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests/sequencer_requests.sv", ROOT / "rtl/sequencer.sv", ROOT / "rtl/sequencer_cells.sv",
           ROOT / "tests/timer_standin.sv"]


def simulate(tmp_path, sources=SOURCES, **parameters):
    image = tmp_path / "requests.vvp"
    options = [f"-Psequencer_requests.{name}={value}" for name, value in parameters.items()]
    build = subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0 and not build.stderr.strip(), build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", run.stdout, re.M)}
    return run.stdout, figures


# The rated cycle with the column busy past the falling edge, the same with
# inputs held only 100 ps after the edge, and 20 MHz with the column back at
# rest while CLK is still high.
@pytest.mark.parametrize("parameters", [
    {"PERIOD_PS": 9000, "ACCESS_PS": 7500},
    {"PERIOD_PS": 9000, "ACCESS_PS": 7500, "HOLD_PS": 100},
    {"PERIOD_PS": 50000, "ACCESS_PS": 8000},
])
def test_every_request_served_once(tmp_path, parameters):
    log, figures = simulate(tmp_path, **parameters)
    assert "error" not in log.replace("errors = 0", ""), log
    assert figures["errors"] == 0, log
    assert figures["requests"] == 118
    assert figures["accesses"] == figures["requests"]
    assert figures["reads"] == 76


# ----------------------------------------------------------------------------
# The bench must see a broken sequencer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("original, broken, parameters", [
    (".a2(idle_pending)", ".a2(1'b0)", {}),
    (".b(requested), .y(go)", ".b(1'b1), .y(go)", {}),
    ("RDATA <= {bit1, bit0}", "RDATA <= {bit0, bit1}", {}),
    ("domgain_nor2b open_gate       (.a(go),", "domgain_nor2b open_gate       (.a(1'b0),", {"HOLD_PS": 100}),
])
def test_broken_sequencer_fails(tmp_path, original, broken, parameters):
    text = SOURCES[1].read_text()
    assert original in text
    copy = tmp_path / "sequencer.sv"
    copy.write_text(text.replace(original, broken))
    _, figures = simulate(tmp_path, [SOURCES[0], copy, *SOURCES[2:]], **parameters)
    assert figures["errors"] > 0
