# ============================================================================
# test_leakage.py   leakage bench tables against known answers
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from domgain import leakage

VDD = 1.32


def write_bench(folder, wt_wbl0=2e-12, fall_a=0.010, fall_b=0.004):
    sweep = np.arange(0, 1.6001, 0.02)
    for state in leakage.STATES:
        gate = 2.5e-9 * sweep / VDD if state.startswith("low") else -1e-12 * np.ones_like(sweep)
        wt = wt_wbl0 * np.ones_like(sweep) if state.endswith("wbl0") else -5e-15 * np.ones_like(sweep)
        rows = ["v-sweep total st_gate wt rest"]
        rows += [f"{v:.6e} {g + t:.6e} {g:.6e} {t:.6e} 0" for v, g, t in zip(sweep, gate, wt)]
        (folder / f"leakage_{state}.dat").write_text("\n".join(rows) + "\n")
    for point in leakage.CAPACITANCE_POINTS:
        name = "0" if point == 0 else f"{point:.1f}"
        (folder / f"capacitance_{name}").write_text("frequency c_low c_high\n1e6 -3.6e-14 -3.1e-14\n")
    start = np.array(leakage.HOLD_FRACTIONS) * VDD
    columns = {"a": (start - fall_a), "b": (start - fall_b), "c": start - 0.3}
    header = "time " + " ".join(f"x{g}{k}.sn" for g in "abc" for k in range(len(start)))
    first = " ".join(f"{v:.6e}" for g in "abc" for v in start)
    lifted = " ".join(f"{v + 0.1:.6e}" for g in "abc" for v in start)
    last = " ".join(f"{v:.6e}" for g in "abc" for v in columns[g])
    (folder / "hold.dat").write_text(f"{header}\n0 {first}\n5e-9 {lifted}\n3.002e-5 {last}\n")


def test_figures_of_a_known_table(tmp_path):
    write_bench(tmp_path)
    found = leakage.figures(leakage.read_bench(tmp_path), VDD)
    assert found["st_gate_rsl_low_vdd_na"] == pytest.approx(2.5, rel=1e-6)
    assert found["st_gate_rsl_low_0v7_pa"] == pytest.approx(2500 * 0.7 / VDD, rel=1e-6)
    assert found["wt_wbl0_vdd_pa"] == pytest.approx(2.0, rel=1e-6)
    assert found["loss_rsl_high_wbl0_mv"] == pytest.approx(10.0, abs=1e-6)
    assert found["loss_rsl_high_wbl1_mv"] == pytest.approx(4.0, abs=1e-6)
    assert found["loss_rsl_low_mv"] == pytest.approx(300.0, abs=1e-6)
    assert found["lift_top_mv"] == pytest.approx(100.0, abs=1e-6)
    assert found["c_read_ff"] == pytest.approx(36.0)
    assert found["c_hold_ff"] == pytest.approx(31.0)


@pytest.mark.parametrize("fall_a, fall_b", [(0.010, 0.004), (0.004, 0.010)])
def test_worst_fall_is_the_larger_of_both_states(tmp_path, fall_a, fall_b):
    write_bench(tmp_path, fall_a=fall_a, fall_b=fall_b)
    found = leakage.figures(leakage.read_bench(tmp_path), VDD)
    assert found["fall_rsl_high_mv"] == pytest.approx(10.0, abs=1e-6)


def test_missing_and_garbled_files_fail(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "leakage_low_wbl1.dat").unlink()
    with pytest.raises(leakage.BenchOutputError, match="missing"):
        leakage.read_bench(tmp_path)
    write_bench(tmp_path)
    text = (tmp_path / "hold.dat").read_text().replace("5e-9", "5e-9x")
    (tmp_path / "hold.dat").write_text(text)
    with pytest.raises(leakage.BenchOutputError, match="not numbers"):
        leakage.read_bench(tmp_path)
