# ============================================================================
# written.py   written levels of a pattern run, for the allocation
# ============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

SIZES = ("seg_a", "seg_b", "ref01", "ref12", "ref23")
LEVELS = ("L1", "L2", "R01", "R12", "R23")


class WrittenError(Exception):
    """A figure or a size is missing or garbled."""


def sizes_of(include_text):
    found = dict(re.findall(r"(?m)^\.param\s+(\w+)_side\s*=\s*([0-9.]+)u\s*$", include_text))
    if sorted(found) != sorted(SIZES):
        raise WrittenError(f"the allocation include gives sizes for {sorted(found)}, not for {list(SIZES)}")
    return {key: float(value) for key, value in found.items()}


def levels_of(post_text):
    found = {}
    for name in LEVELS:
        values = re.findall(rf"(?m)^written_{name.lower()}_v\s*=\s*([-+0-9.eE]+)\s*$", post_text)
        if len(values) != 1:
            raise WrittenError(f"the run printed written_{name.lower()}_v {len(values)} times, not once")
        found[name] = float(values[0])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="record the levels written at tt with the sizes that wrote them")
    parser.add_argument("log", help="log of the pattern bench at tt, with its written_*_v figures")
    parser.add_argument("include", help="the allocation include the run used")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        record = {
            "generated_by": "make calibrate (the pattern bench at tt through python/domgain/written.py)",
            "sizes": sizes_of(Path(args.include).read_text()),
            "levels": levels_of(Path(args.log).read_text()),
        }
    except (OSError, WrittenError) as error:
        sys.exit(f"written: {error}")
    Path(args.output).write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
