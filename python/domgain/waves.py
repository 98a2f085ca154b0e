# ============================================================================
# waves.py   waveform measurements of the column benches
# ============================================================================

import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform file or signal is missing, garbled, or does not show the expected events."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """{name: array} of a wrdata file written with wr_vecnames and wr_singlescale; 'time' is the scale."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path} is empty")
    names = lines[0].split()
    if len(names) < 2 or len(set(names)) != len(names):
        raise WaveError(f"{path} has no header of unique vector names")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path} has a line that is not numbers ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise WaveError(f"{path} is short, ragged or holds a value that is not finite")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise WaveError(f"{path} has a scale that goes back")
    # ngspice can write a time point twice, at a breakpoint or at the end; the last copy is kept
    table = table[np.append(steps > 0, True)]
    waves = {name.lower(): table[:, k] for k, name in enumerate(names)}
    waves["time"] = waves.pop(names[0].lower())
    return waves


def signal(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveError(f"the waveforms hold no signal {name}") from None


# ----------------------------------------------------------------------------
# Edges and levels
# ----------------------------------------------------------------------------

def crossings(time, values, level, rising, after=0.0):
    """Times after 'after' at which the signal crosses the level upward (rising) or downward, interpolated."""
    keep = time >= after
    time, values = time[keep], values[keep]
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def high_at(waves, names, when, threshold):
    """The names whose signal is above the threshold at this time."""
    return [name for name in names if value_at(waves["time"], signal(waves, name), when) > threshold]


def one_high(waves, names, when, threshold, what):
    found = high_at(waves, names, when, threshold)
    if len(found) != 1:
        raise WaveError(f"{len(found)} of the {what} are high at {when * 1e9:.3f} ns, where exactly one must be")
    return names.index(found[0])


# ----------------------------------------------------------------------------
# Column events
# ----------------------------------------------------------------------------

def column_names(prefix="xcol", flat=False):
    """Signal names of a column run; flat for the whole core extracted as one
    cell, whose inner nets are named row_cell_net."""
    inner = "_" if flat else "."
    return {
        "wwl_en": f"{prefix}.wwl_en",
        "pch_b": f"{prefix}.pch_b",
        "share_r": f"{prefix}.share_r",
        "out": f"{prefix}.out",
        "outb": f"{prefix}.outb",
        "code": ["t1", "t2", "t3"],
        "sel": [f"sel{r}" for r in range(16)],
        "ref_en": [f"{prefix}.ref_en{k}" for k in range(3)],
        "cell": [f"{prefix}.xcore.xrows{inner}xcell{r}{inner}sn" for r in range(16)],
        "ref": [f"{prefix}.xcore.xbase{inner}xref{k}{inner}sn" for k in range(3)],
        "bits": ["bit1", "bit0"],
    }


# Strobes mean nothing while the supplies ramp, so events are taken after this.
SETTLED = 15e-9


def writes(waves, vdd, names):
    """(time, row, level) of every write, read at the rising WWL strobe."""
    found = []
    for when in crossings(waves["time"], signal(waves, names["wwl_en"]), vdd / 2, True, SETTLED):
        row = one_high(waves, names["sel"], when, vdd / 2, "row selects")
        level = len(high_at(waves, names["code"], when, vdd / 2))
        found.append((float(when), row, level))
    return found


def compares(waves, vdd, names, lead=20e-12):
    """(start, row, reference, cell volts, reference volts) of every compare.

    A compare belongs to the rise of its reference's word-line strobe and
    starts where the bitline precharge falls after it; both storage nodes
    are sampled just before that.
    """
    time = waves["time"]
    starts = crossings(time, signal(waves, names["pch_b"]), vdd / 2, False, SETTLED)
    found = []
    for reference, strobe in enumerate(names["ref_en"]):
        for when in crossings(time, signal(waves, strobe), vdd / 2, True, SETTLED):
            later = starts[starts > when]
            if not later.size:
                raise WaveError(f"the compare against R{reference} at {when * 1e9:.3f} ns never starts")
            start = float(later[0])
            row = one_high(waves, names["sel"], start, vdd / 2, "row selects")
            cell = value_at(time, signal(waves, names["cell"][row]), start - lead)
            volts = value_at(time, signal(waves, names["ref"][reference]), start - lead)
            found.append((start, row, reference, cell, volts))
    return sorted(found)


def read_margins(write_events, compare_events):
    """Signed margin of each compare, in volts: positive when the cell lies on its written level's side."""
    margins = []
    for when, row, reference, cell, volts in compare_events:
        written = written_before(write_events, row, when)
        above = written > reference
        margins.append((when, row, reference, (cell - volts) if above else (volts - cell)))
    return margins


def written_before(write_events, row, when):
    written = [level for time, written_row, level in write_events if written_row == row and time < when]
    if not written:
        raise WaveError(f"row {row} is read at {when * 1e9:.3f} ns before any write")
    return written[-1]


def bursts(events, pause):
    """Split time-ordered events where they are more than 'pause' apart."""
    groups = []
    for event in events:
        if groups and event[0] - groups[-1][-1][0] <= pause:
            groups[-1].append(event)
        else:
            groups.append([event])
    return groups


def nonoverlap_gaps(time, precharge, share, vdd):
    """Every gap, in seconds, between one enable falling through VDD/2 and the other rising through it.

    A negative gap is an overlap.  Each rising edge of either enable is paired
    with the last falling edge of the other one before it; a rise with no
    such fall is an overlap of the full pulse.
    """
    gaps = []
    for rising, falling in ((share, precharge), (precharge, share)):
        rises = crossings(time, rising, vdd / 2, True)
        falls = crossings(time, falling, vdd / 2, False)
        for when in rises:
            if value_at(time, falling, when) > vdd / 2:
                later = falls[falls > when]
                gaps.append(-(float(later[0]) - when) if later.size else -math.inf)
                continue
            before = falls[falls < when]
            if before.size:
                gaps.append(float(when - before[-1]))
    return gaps


# ----------------------------------------------------------------------------
# Read data at the logic's outputs
# ----------------------------------------------------------------------------

def read_starts(compare_events, first_reference=1):
    """(time, row) of every read, marked by its first compare against R12."""
    return [(when, row) for when, row, reference, *_ in compare_events if reference == first_reference]


def rdata_samples(waves, vdd, clock="clk", valid="valid", bits=("rdata1", "rdata0")):
    """(time, value) of RDATA at every falling CLK edge at which VALID is high."""
    time = waves["time"]
    found = []
    for when in crossings(time, signal(waves, clock), vdd / 2, False, SETTLED):
        if value_at(time, signal(waves, valid), when) > vdd / 2:
            value = sum((value_at(time, signal(waves, bit), when) > vdd / 2) << (len(bits) - 1 - k) for k, bit in enumerate(bits))
            found.append((float(when), value))
    return found


def read_errors(write_events, starts, samples):
    """(time, row, written level, read value or None) of every wrong or missing read.

    The n-th RDATA sample belongs to the n-th read; a read whose sample never
    came, or a sample taken before its read started, is wrong.
    """
    wrong = []
    for index, (when, row) in enumerate(starts):
        written = [level for time, written_row, level in write_events if written_row == row and time < when]
        if not written:
            raise WaveError(f"row {row} is read at {when * 1e9:.3f} ns before any write")
        sample = samples[index] if index < len(samples) else None
        if sample is None or sample[0] < when or sample[1] != written[-1]:
            wrong.append((when, row, written[-1], None if sample is None else sample[1]))
    if len(samples) > len(starts):
        raise WaveError(f"{len(samples)} read results came back for {len(starts)} reads")
    return wrong


# ----------------------------------------------------------------------------
# Read source line during compares
# ----------------------------------------------------------------------------

def rsl_rises(waves, vdd, compare_events, window=1e-9, rsl="rsl{row}", level="level"):
    """(row, reference, other columns high, rise in volts) of every compare: the
    highest RSL of the read row within the window after the RWL strobe."""
    time = waves["time"]
    found = []
    for when, row, reference, *_ in compare_events:
        inside = (time >= when) & (time <= when + window)
        values = signal(waves, rsl.format(row=row))[inside]
        if values.size == 0:
            raise WaveError(f"no sample of RSL in the compare at {when * 1e9:.3f} ns")
        high = value_at(time, signal(waves, level), when) > vdd / 2
        found.append((row, reference, high, float(values.max())))
    return found


def rsl_difference(rises):
    """Largest rise with the other columns high minus the same compare with them low."""
    low = {(row, reference): rise for row, reference, high, rise in rises if not high}
    pairs = [rise - low[(row, reference)] for row, reference, high, rise in rises if high and (row, reference) in low]
    if not pairs:
        raise WaveError("no compare was made both with the other columns at L3 and at L0")
    return max(pairs, key=abs)


# ----------------------------------------------------------------------------
# Levels as written
# ----------------------------------------------------------------------------

def written_levels(waves, vdd, names, compare_events):
    """{name: mean volts} of each data level and reference as the sense
    amplifier sees it: the storage node at the start of the first compare
    of each read, and each reference at the start of its compares.

    The node moves after the write (WWL fall, RSL rising, RSL and RWL again
    in the read), so the allocation is calibrated on the level at the
    compare and not on the level written.
    """
    found = {}
    write_events = writes(waves, vdd, names)
    seen = set()
    for start, row, reference, cell, volts in compare_events:
        found.setdefault(("R01", "R12", "R23")[reference], []).append(volts)
        written = [(when, level) for when, written_row, level in write_events if written_row == row and when < start]
        if written and (written[-1][0], row) not in seen:
            seen.add((written[-1][0], row))
            found.setdefault(f"L{written[-1][1]}", []).append(cell)
    return {name: float(np.mean(values)) for name, values in found.items()}


# ----------------------------------------------------------------------------
# Compare decisions
# ----------------------------------------------------------------------------

def compare_end(waves, vdd, names, start):
    """The end of the window that starts at 'start': the bitline precharge
    rising again, or the reference share falling at the end of the access."""
    time = waves["time"]
    ends = [crossings(time, signal(waves, names["pch_b"]), vdd / 2, True, start),
            crossings(time, signal(waves, names["share_r"]), vdd / 2, False, start)]
    later = np.concatenate(ends)
    if not later.size:
        raise WaveError(f"the compare at {start * 1e9:.3f} ns never ends")
    return float(later.min())


def decisions(waves, vdd, names, compare_events):
    """(start, end, decided, high) of every compare: the window, the first
    rise of either latch output inside it (None if neither rose), and
    whether it was the output for a cell above its reference."""
    time = waves["time"]
    outputs = [crossings(time, signal(waves, names[side]), vdd / 2, True, SETTLED) for side in ("out", "outb")]
    found = []
    for start, *_ in compare_events:
        end = compare_end(waves, vdd, names, start)
        first = [(float(rises[(rises > start) & (rises <= end)][0]), side)
                 for side, rises in enumerate(outputs) if np.any((rises > start) & (rises <= end))]
        if not first:
            found.append((start, end, None, None))
            continue
        when, side = min(first)
        found.append((start, end, when, side == 0))
    return found


def wrong_compares(write_events, compare_events, decided):
    """(time, row, reference, written level) of every compare that decided
    on the wrong side of its reference or did not decide in its window."""
    wrong = []
    for (start, row, reference, *_), (_, _, when, high) in zip(compare_events, decided):
        level = written_before(write_events, row, start)
        if when is None or high != (level > reference):
            wrong.append((start, row, reference, level))
    return wrong


def decision_times(decided):
    """(slowest decision after its window's start, shortest window, shortest
    lead of a decision before its window's end), in seconds, over the
    compares that decided."""
    made = [(when - start, end - start, end - when) for start, end, when, _ in decided if when is not None]
    if not made:
        raise WaveError("no compare decided inside its window")
    return max(m[0] for m in made), min(m[1] for m in made), min(m[2] for m in made)


# ----------------------------------------------------------------------------
# Capture of the result latches
# ----------------------------------------------------------------------------

def capture_margins(waves, vdd, clock, bits, read_ends):
    """For every read, the time from the rising clock edge that registers
    its result (the first after the read has ended) to the next change of
    either result latch. A read whose latches never change again is left
    out, because nothing can race its capture."""
    time = waves["time"]
    edges = crossings(time, signal(waves, clock), vdd / 2, True, SETTLED)
    changes = np.sort(np.concatenate([np.concatenate([crossings(time, signal(waves, bit), vdd / 2, rising, SETTLED)
                                                      for rising in (True, False)]) for bit in bits]))
    margins = []
    for end in read_ends:
        after = edges[edges > end]
        if not after.size:
            raise WaveError(f"no clock edge registers the read that ends at {end * 1e9:.3f} ns")
        edge = float(after[0])
        later = changes[changes > edge]
        if later.size:
            margins.append(float(later[0]) - edge)
    return margins
