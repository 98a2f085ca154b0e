# ============================================================================
# column_post.py   read margins and share gaps of a column run
# ============================================================================

import os
import sys
from pathlib import Path

from . import waves as w

HOLD_PAUSE = 1e-6
GAP_PAIRS = (("xcol.xlevel.pch_on", "xcol.xlevel.share_on"), ("xcol.xref.pch_on", "xcol.xref.share_on"))


def figures(data, vdd):
    names = w.column_names()
    write_events = w.writes(data, vdd, names)
    compare_events = w.compares(data, vdd, names)
    if not compare_events:
        raise w.WaveError("the run holds no compare")
    margins = w.read_margins(write_events, compare_events)
    found = {"compares": len(margins), "read_margin_mv": 1e3 * min(margin for *_, margin in margins)}
    groups = w.bursts(margins, HOLD_PAUSE)
    if len(groups) > 1:
        for index, group in enumerate(groups):
            found[f"read_margin_burst{index}_mv"] = 1e3 * min(margin for *_, margin in group)
    gaps = []
    for precharge, share in GAP_PAIRS:
        gaps += w.nonoverlap_gaps(data["time"], w.signal(data, precharge), w.signal(data, share), vdd)
    if not gaps:
        raise w.WaveError("the run holds no precharge-to-share edge")
    found["share_gap_ps"] = 1e12 * min(gaps)
    return found


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("column_post: SIGNOFF_DIR and SIGNOFF_VDD must be set by the bench")
    try:
        found = figures(w.read_wrdata(Path(folder) / "column.dat"), float(vdd))
    except w.WaveError as error:
        sys.exit(f"column_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
