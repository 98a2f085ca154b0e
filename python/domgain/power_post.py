# ============================================================================
# power_post.py   average supply power over the tester's window
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import waves as w

WINDOW = re.compile(r"(?m)^meas_(start|stop)_ns\s*=\s*([-+0-9.eE]+)\s*$")
RAILS = {"column": ("vvdd#branch", "vdd"), "logic": ("vlogic#branch", "vdd"), "boost": ("vvhv#branch", "vhv")}


def window(log_text):
    """(start, stop) in seconds, as the tester printed them."""
    found = {}
    for name, value in WINDOW.findall(log_text):
        if name in found:
            raise w.WaveError(f"the tester printed meas_{name}_ns twice")
        found[name] = float(value) * 1e-9
    if set(found) != {"start", "stop"}:
        raise w.WaveError("the tester printed no measurement window (meas_start_ns, meas_stop_ns)")
    if not found["start"] < found["stop"]:
        raise w.WaveError("the measurement window is empty or reversed")
    return found["start"], found["stop"]


def average_power(data, start, stop):
    """{rail: watts} drawn from each rail over the window; a source's current is negative when it delivers."""
    time = data["time"]
    if start < time[0] or stop > time[-1]:
        raise w.WaveError("the measurement window lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    found = {}
    for rail, (current, volts) in RAILS.items():
        power = -np.interp(grid, time, w.signal(data, current)) * np.interp(grid, time, w.signal(data, volts))
        found[rail] = float(np.trapezoid(power, grid) / (stop - start))
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("power_post: SIGNOFF_DIR must be set by the bench")
    try:
        start, stop = window(Path(folder, "run.log").read_text())
        found = average_power(w.read_wrdata(Path(folder) / "supplies.dat"), start, stop)
    except (OSError, w.WaveError) as error:
        sys.exit(f"power_post: {error}")
    print(f"column_uw = {found['column'] * 1e6:.6g}")
    print(f"logic_uw = {found['logic'] * 1e6:.6g}")
    print(f"boost_uw = {found['boost'] * 1e6:.6g}")
    print(f"total_uw = {sum(found.values()) * 1e6:.6g}")


if __name__ == "__main__":
    main()
