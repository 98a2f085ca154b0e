# ============================================================================
# test_power_post.py   group energies against known answers
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from domgain import power_post as p
from domgain import waves as w

PERIOD = 50e-9
START = 100e-9
PAIRS = 3
STOP = START + 2 * PAIRS * PERIOD
VDD = 1.2
VHV = 2.7
LOG = f"meas_start_ns = {START * 1e9:.3f}\nmeas_stop_ns = {STOP * 1e9:.3f}\nerrors = 0\n"


def supplies(write_amps, read_amps, writes_first=True):
    """A run with one constant current per group in every write and another in
    every read, steps 1 fs wide at the period boundaries."""
    boundaries = START + PERIOD * np.arange(-1, 2 * PAIRS + 2)
    time = np.unique(np.concatenate([boundaries - 1e-15, boundaries + 1e-15, np.linspace(0, boundaries[-1], 4001)]))
    time = time[time >= 0]
    slot = np.floor((time - START) / PERIOD).astype(int)
    writing = (slot % 2 == 0) == writes_first
    data = {"time": time}
    for group, (source, supply, _) in p.GROUPS.items():
        volts = VHV if supply.startswith("vhv") else VDD
        data[f"{source}#branch"] = -np.where(writing, write_amps[group], read_amps[group])
        data[supply] = np.full_like(time, volts)
    phase = (time - START) / PERIOD - slot
    data["clk"] = np.where(phase >= 0.5, VDD, 0.0)
    data["write_en"] = np.where(writing, VDD, 0.0)
    return data


def amps(scale):
    return {group: scale * (index + 1) * 1e-6 for index, group in enumerate(p.GROUPS)}


def measure(write, read):
    data = supplies(write, read)
    return p.group_energies(data, p.accesses(data, START, STOP))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_constant_currents_give_exact_energy():
    write, read = amps(3.0), amps(1.0)
    found = measure(write, read)
    for group, (_, supply, _) in p.GROUPS.items():
        volts = VHV if supply.startswith("vhv") else VDD
        assert found[group][0] == pytest.approx(write[group] * volts * PERIOD, rel=1e-6)
        assert found[group][1] == pytest.approx(read[group] * volts * PERIOD, rel=1e-6)
        assert found[group][2] == pytest.approx((write[group] + read[group]) * volts / 2, rel=1e-6)


def test_reads_heavier_than_writes():
    write, read = amps(0.5), amps(4.0)
    found = measure(write, read)
    assert found["logic"][0] == pytest.approx(0.5e-6 * VDD * PERIOD, rel=1e-6)
    assert found["logic"][1] == pytest.approx(4.0e-6 * VDD * PERIOD, rel=1e-6)


def test_report_names_and_total():
    write, read = amps(3.0), amps(1.0)
    lines = p.report(measure(write, read))
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["logic_write_pj"]) == pytest.approx(3e-6 * VDD * PERIOD * 1e12, rel=1e-5)
    assert float(figures["logic_read_pj"]) == pytest.approx(1e-6 * VDD * PERIOD * 1e12, rel=1e-5)
    assert float(figures["data_wwl_pair_pj"]) == pytest.approx(4 * 4e-6 * VHV * PERIOD * 1e12, rel=1e-5)
    total = sum((write[g] + read[g]) * (VHV if s.startswith("vhv") else VDD) / 2 for g, (_, s, _) in p.GROUPS.items())
    assert float(figures["total_uw"]) == pytest.approx(total * 1e6, rel=1e-5)
    assert len(figures) == 3 * len(p.GROUPS) + 1


# ----------------------------------------------------------------------------
# Wrong or missing input
# ----------------------------------------------------------------------------

def test_read_first_is_refused():
    data = supplies(amps(3.0), amps(1.0), writes_first=False)
    with pytest.raises(w.WaveError, match="alternate, write first"):
        p.accesses(data, START, STOP)


def test_window_off_the_clock_is_refused():
    data = supplies(amps(3.0), amps(1.0))
    with pytest.raises(w.WaveError, match="half a period"):
        p.accesses(data, START + PERIOD / 4, STOP + PERIOD / 4)
    with pytest.raises(w.WaveError, match="whole write and read pairs"):
        p.accesses(data, START, STOP - PERIOD)
    with pytest.raises(w.WaveError, match="outside the run"):
        p.accesses(data, START, STOP + 10 * PERIOD)


def test_missing_group_fails():
    data = supplies(amps(3.0), amps(1.0))
    del data["vs_hvd#branch"]
    with pytest.raises(w.WaveError, match="vs_hvd#branch"):
        p.group_energies(data, p.accesses(data, START, STOP))


def test_log_is_read_and_checked():
    assert p.window(LOG) == pytest.approx((START, STOP))
    assert p.errors("wrong read at 5 ps\nerrors = 2\n") == 2
    with pytest.raises(w.WaveError, match="no measurement window"):
        p.window("meas_start_ns = 1\n")
    with pytest.raises(w.WaveError, match="reversed"):
        p.window("meas_start_ns = 9\nmeas_stop_ns = 1\n")
    with pytest.raises(w.WaveError, match="twice"):
        p.window(LOG + LOG)
    with pytest.raises(w.WaveError, match="never finished"):
        p.errors("meas_start_ns = 1\n")


def write_run(folder, data, log=LOG):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    (folder / "supplies.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(log)


def run_post(folder):
    root = Path(__file__).resolve().parents[1]
    return subprocess.run([sys.executable, "-m", "domgain.power_post"], capture_output=True, text=True,
                          env={"PYTHONPATH": str(root / "python"), "SIGNOFF_DIR": str(folder)})


def test_post_prints_figures(tmp_path):
    write_run(tmp_path, supplies(amps(3.0), amps(1.0)))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert f"logic_write_pj = {3e-6 * VDD * PERIOD * 1e12:.6g}" in done.stdout
    assert "total_uw = " in done.stdout


def test_post_fails_without_its_inputs(tmp_path):
    write_run(tmp_path, supplies(amps(3.0), amps(1.0)), log="errors = 0\n")
    assert run_post(tmp_path).returncode != 0
    write_run(tmp_path, supplies(amps(3.0), amps(1.0)))
    (tmp_path / "supplies.dat").unlink()
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "supplies.dat").write_text("time vlogic#branch\n1 2\nx y\n")
    assert run_post(tmp_path).returncode != 0
