# ============================================================================
# test_tester.py   tester programs against the sequencer RTL and a stand-in
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests/tester_loop.sv", ROOT / "benches/tester.sv", ROOT / "rtl/sequencer.sv",
           ROOT / "rtl/sequencer_cells.sv", ROOT / "tests/timer_standin.sv"]
PERIOD = 12000
ACCESS = 7500


def run(tmp_path, program, sources=SOURCES, **parameters):
    """(log, {figure: value}, [(time, mode, row, level)] of the accesses served)."""
    image = tmp_path / "loop.vvp"
    options = [f'-Ptester_loop.PROGRAM="{program}"']
    options += [f"-Ptester_loop.{name}={value}" for name, value in parameters.items()]
    build = subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0 and not build.stderr.strip(), build.stdout + build.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (-?[0-9.]+)$", done.stdout, re.M)}
    served = [tuple(map(int, line.split()[1:])) for line in done.stdout.splitlines() if line.startswith("access ")]
    assert figures["stand_in_errors"] == 0, done.stdout
    assert figures["accesses"] == len(served)
    return done.stdout, figures, served


# ----------------------------------------------------------------------------
# Programs with a working column
# ----------------------------------------------------------------------------

def test_pattern(tmp_path):
    log, figures, served = run(tmp_path, "pattern")
    assert figures["errors"] == 0, log
    assert figures["reads"] == 64
    assert [level for _, mode, _, level in served if mode == 0][16:20] == [1, 2, 3, 0]
    assert all(b[0] - a[0] == PERIOD for a, b in zip(served, served[1:]))


def test_pattern_part_overwrites_the_previous_pass(tmp_path):
    log, figures, served = run(tmp_path, "pattern", FIRST_PASS=2, LAST_PASS=3)
    assert figures["errors"] == 0, log
    assert figures["reads"] == 32
    assert len(served) == 16 + 64
    assert [(mode, row, level) for _, mode, row, level in served[:3]] == [(0, 0, 1), (0, 1, 2), (0, 2, 3)]
    assert [(mode, row, level) for _, mode, row, level in served[16:18]] == [(0, 0, 2), (0, 1, 3)]


def test_a_preset_part_starts_with_its_own_pass(tmp_path):
    log, figures, served = run(tmp_path, "pattern", FIRST_PASS=2, LAST_PASS=2, PRESET=1)
    assert figures["errors"] == 0, log
    assert figures["reads"] == 16
    assert len(served) == 32
    assert [(mode, row, level) for _, mode, row, level in served[:2]] == [(0, 0, 2), (0, 1, 3)]


@pytest.mark.parametrize("high", [0, 1])
def test_retention(tmp_path, high):
    log, figures, served = run(tmp_path, "retention", WBL_HIGH=high)
    assert figures["errors_30us"] == 0 and figures["errors_60us"] == 0, log
    assert figures["wbl_hold_edges"] == 0
    last_write = served[8][0]
    assert served[8][1:] == (0, 15, 3)
    assert served[9][0] - last_write == 30_000_000
    assert served[17][0] - last_write == 60_000_000
    if high:
        assert figures["wbl_hold_lead_ps"] >= 2 * PERIOD
    else:
        assert "wbl_hold_lead_ps" not in figures


def test_levels_writes_then_reads_every_level(tmp_path):
    log, figures, served = run(tmp_path, "levels")
    assert figures["errors"] == 0, log
    assert [entry[1:] for entry in served] == [(0, 5 * level, level) for level in range(4)] + \
        [(1, 5 * level, -1) for level in range(4)]


def test_power_window(tmp_path):
    log, figures, served = run(tmp_path, "power")
    assert figures["errors"] == 0, log
    assert len(served) == 16
    assert all(b[0] - a[0] == 50000 for a, b in zip(served, served[1:]))
    assert figures["meas_start_ns"] * 1000 == served[2][0] - 25000
    assert figures["meas_stop_ns"] - figures["meas_start_ns"] == pytest.approx(700.0)


@pytest.mark.parametrize("kind, tested", [("read", 1), ("write", 0)])
def test_cycle_programs_run_the_part_under_test_at_the_period(tmp_path, kind, tested):
    log, figures, served = run(tmp_path, f"cycle_{kind}", PERIOD_PS=7800)
    assert figures["errors"] == 0, log
    writes, reads = served[:4], served[4:]
    fast, slow = (reads, writes) if tested else (writes, reads)
    assert all(b[0] - a[0] == 7800 for a, b in zip(fast, fast[1:]))
    assert all(b[0] - a[0] == PERIOD for a, b in zip(slow, slow[1:]))


def test_disturb(tmp_path):
    log, figures, served = run(tmp_path, "disturb")
    assert figures["errors"] == 0, log
    assert len(served) == 42
    assert figures["burst_l3_ns"] * 1000 == served[1][0]
    assert figures["burst_l1_ns"] * 1000 == served[22][0]
    assert served[21][1:] == (0, 5, 1)


def test_sequences(tmp_path):
    log, figures, served = run(tmp_path, "sequences")
    assert figures["errors"] == 0, log
    assert figures["reads"] == 12
    assert len(served) == 18


# ----------------------------------------------------------------------------
# Faults the tester must report
# ----------------------------------------------------------------------------

def test_wrong_reads_are_printed(tmp_path):
    log, figures, _ = run(tmp_path, "pattern", WRONG_ROW=6)
    assert figures["errors"] == 4
    assert "wrong read at 362000 ps: row 6, level 2 written, 11 read" in log
    assert len(re.findall(r"^wrong read at \d+ ps: row 6, level \d written, \d\d read$", log, re.M)) == 4


@pytest.mark.parametrize("original, broken, message", [
    ("VALID <= normal_read | margin_read", "VALID <= normal_read", "missing read"),
    (".a2(idle_pending)", ".a2(1'b0)", "extra VALID"),
])
def test_missing_and_extra_valid_are_errors(tmp_path, original, broken, message):
    text = SOURCES[2].read_text()
    assert original in text
    copy = tmp_path / "sequencer.sv"
    copy.write_text(text.replace(original, broken))
    log, figures, _ = run(tmp_path, "sequences", [*SOURCES[:2], copy, *SOURCES[3:]])
    assert figures["errors"] > 0
    assert message in log


def test_unknown_program_is_an_error(tmp_path):
    log, figures, _ = run(tmp_path, "patern")
    assert figures["errors"] == 1
    assert "unknown program" in log


# ----------------------------------------------------------------------------
# Tops
# ----------------------------------------------------------------------------

def test_every_top_clocks_the_tester_at_the_rated_period():
    tester = (ROOT / "benches/tester.sv").read_text()
    rated = int(re.search(r"localparam integer RATED_PS\s*=\s*(\d+);", tester).group(1))
    tops = ["benches/cosim_rtl.sv", "benches/cosim_cells.sv", "benches/stimulus.sv"]
    for top in tops:
        found = re.findall(r"parameter integer PERIOD_PS\s*=\s*(\d+),", (ROOT / top).read_text())
        assert found == [str(rated)], f"{top} clocks the tester at {found} ps, not {rated}"
