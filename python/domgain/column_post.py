# ============================================================================
# column_post.py   read margins and share gaps of a column run
# ============================================================================

import os
import sys
from pathlib import Path

from . import waves as w

HOLD_PAUSE = 1e-6
GAP_PAIRS = (("xcol.pch_w", "xcol.share_w"), ("xcol.pch_r", "xcol.share_r"))


def read_ends(compare_events, decided, first_reference=1):
    """End of the last window of every read; a read starts with its compare against R12."""
    ends = []
    for (start, _, reference, *_), (_, end, *_) in zip(compare_events, decided):
        if reference == first_reference or not ends:
            ends.append(end)
        else:
            ends[-1] = end
    return ends


def figures(data, vdd, holds=False, clock="clk"):
    """Read margins, decisions, share gaps and capture margins; with the logic
    as cells also the wrong reads at RDATA.

    With holds, the reads come in bursts after holds of 30 us and 60 us in
    turn, and the wrong reads are counted for each length.
    """
    names = w.column_names(flat=w.column_names(flat=True)["cell"][0] in data)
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
        keep = data["time"] >= w.SETTLED
        gaps += w.nonoverlap_gaps(data["time"][keep], w.signal(data, precharge)[keep], w.signal(data, share)[keep], vdd)
    if not gaps:
        raise w.WaveError("the run holds no precharge-to-share edge")
    found["share_gap_ps"] = 1e12 * min(gaps)

    decided = w.decisions(data, vdd, names, compare_events)
    wrong = w.wrong_compares(write_events, compare_events, decided)
    found["wrong_compares"] = len(wrong)
    for when, row, reference, level in wrong:
        print(f"# wrong compare at {when * 1e9:.2f} ns: row {row}, L{level} against {('R01', 'R12', 'R23')[reference]}")
    slowest, window, lead = w.decision_times(decided)
    found["slowest_decision_ps"] = 1e12 * slowest
    found["window_ps"] = 1e12 * window
    found["decision_lead_ps"] = 1e12 * lead

    for name, volts in sorted(w.written_levels(data, vdd, names, compare_events).items()):
        found[f"written_{name.lower()}_v"] = volts
    if "level" in data and "rsl0" in data:
        rises = w.rsl_rises(data, vdd, compare_events)
        found["rsl_rise_mv"] = 1e3 * max(rise for *_, rise in rises)
        if any(not high for *_, high, _ in rises):
            found["rsl_rise_difference_mv"] = 1e3 * w.rsl_difference(rises)
    if clock in data:
        captures = w.capture_margins(data, vdd, clock, names["bits"], read_ends(compare_events, decided))
        if captures:
            found["capture_margin_ps"] = 1e12 * min(captures)

    if "rdata1" in data:
        starts = w.read_starts(compare_events)
        wrong = w.read_errors(write_events, starts, w.rdata_samples(data, vdd))
        found["errors"] = len(wrong)
        found["reads"] = len(starts)
        if holds:
            bursts = w.bursts(starts, HOLD_PAUSE)
            if len(bursts) % 2:
                raise w.WaveError(f"the reads come in {len(bursts)} bursts, not in pairs of 30 us and 60 us holds")
            for index, length in ((0, 30), (1, 60)):
                times = {when for burst in bursts[index::2] for when, _ in burst}
                found[f"errors_{length}us"] = sum(when in times for when, *_ in wrong)
    return found


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("column_post: SIGNOFF_DIR and SIGNOFF_VDD must be set by the bench")
    holds = sys.argv[1:] == ["holds"]
    if sys.argv[1:] and not holds:
        sys.exit("column_post: the only argument is 'holds'")
    try:
        found = figures(w.read_wrdata(Path(folder) / "column.dat"), float(vdd), holds)
    except w.WaveError as error:
        sys.exit(f"column_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
