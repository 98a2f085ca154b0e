# ============================================================================
# test_power_post.py   power averaging against known answers
# ============================================================================

import numpy as np
import pytest

from domgain import power_post as p
from domgain import waves as w


def supplies(column_a, logic_a, boost_a, vdd=1.2, vhv=2.7):
    time = np.linspace(0, 100e-9, 1001)
    return {"time": time, "vvdd#branch": -column_a(time), "vlogic#branch": -logic_a(time),
            "vvhv#branch": -boost_a(time), "vdd": np.full_like(time, vdd), "vhv": np.full_like(time, vhv)}


def test_constant_currents_give_exact_power():
    data = supplies(lambda t: np.full_like(t, 10e-6), lambda t: np.full_like(t, 5e-6), lambda t: np.full_like(t, 1e-6))
    found = p.average_power(data, 20e-9, 80e-9)
    assert found["column"] == pytest.approx(12e-6, rel=1e-9)
    assert found["logic"] == pytest.approx(6e-6, rel=1e-9)
    assert found["boost"] == pytest.approx(2.7e-6, rel=1e-9)


def test_window_limits_the_average():
    # a 1 mA pulse from 40 to 50 ns: inside a 20-80 ns window it averages to 1/6 mA
    pulse = lambda t: np.where((t >= 40e-9) & (t < 50e-9), 1e-3, 0.0)
    zero = lambda t: np.zeros_like(t)
    found = p.average_power(supplies(pulse, zero, zero), 20e-9, 80e-9)
    assert found["column"] == pytest.approx(1.2e-3 / 6, rel=0.02)
    assert p.average_power(supplies(pulse, zero, zero), 60e-9, 80e-9)["column"] == pytest.approx(0.0, abs=1e-12)


def test_window_is_read_from_the_log_and_checked():
    assert p.window("x\nmeas_start_ns = 161.003\nmeas_stop_ns = 861.017\n") == pytest.approx((161.003e-9, 861.017e-9))
    with pytest.raises(w.WaveError, match="no measurement window"):
        p.window("meas_start_ns = 1\n")
    with pytest.raises(w.WaveError, match="reversed"):
        p.window("meas_start_ns = 9\nmeas_stop_ns = 1\n")
    with pytest.raises(w.WaveError, match="outside"):
        p.average_power(supplies(np.zeros_like, np.zeros_like, np.zeros_like), 20e-9, 200e-9)
