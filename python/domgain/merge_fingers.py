# ============================================================================
# merge_fingers.py   parallel fingers of an extraction as one device
# ============================================================================

"""Magic extracts every finger of a multi-finger device as a device of its
own. The fingers of one device share gate, bulk, model, length and width
and sit between the same two nets, so they are written back as one device
of ng fingers, with the junction areas and perimeters summed. The kit's
MOS subcircuits take explicit junction areas as they are and split the
width by ng, so the merged device simulates as its fingers did; its
mismatch draw is that of the whole width, as for the schematic's device.

    python -m domgain.merge_fingers INPUT OUTPUT

Parasitic capacitors and every other element are copied unchanged.
"""

import sys
from collections import OrderedDict
from pathlib import Path

from .core_wires import number

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    """A device line cannot be read."""


def value(word):
    found = number(word)
    if found is None:
        raise MergeError(f"value {word!r} is garbled")
    return found


def metres(number):
    return f"{number * 1e6:.6g}u"


def square_metres(number):
    return f"{number * 1e12:.6g}p"


def parse(words):
    """(name, drain, gate, source, bulk, model, {param: text}) of a MOS line, or None."""
    if len(words) < 6 or words[0][0] not in "xX" or words[5] not in MOS:
        return None
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"device {words[0]} has a stray word {word!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"device {words[0]} has no {key}")
    if "ng" in params and params["ng"] != "1":
        raise MergeError(f"device {words[0]} already has {params['ng']} fingers")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merged_lines(lines):
    """The subcircuit body with every group of parallel fingers as one device."""
    groups = OrderedDict()
    out = []
    for line in lines:
        words = line.split()
        device = parse(words) if words else None
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        low, high = sorted((drain, source))
        swapped = (drain, source) != (low, high)
        fixed = tuple((key, text) for key, text in params.items() if key not in SUMMED)
        key = (model, low, high, gate, bulk, fixed)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        # junctions follow the nets, so a finger drawn the other way round
        # gives its drain area to the source side
        sides = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if swapped else {k: k for k in SUMMED}
        for side in SUMMED:
            if side in params:
                group["sums"][sides[side]] += value(params[side])
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        model, low, high, gate, bulk, fixed = item
        group = groups[item]
        params = dict(fixed)
        count = group["count"]
        params["w"] = metres(value(params["w"]) * count)
        words = [group["name"], low, gate, high, bulk, model]
        for key, text_value in params.items():
            words.append(f"{key}={text_value}")
        words.append(f"ng={count}")
        for side in SUMMED:
            if group["sums"][side]:
                scale = square_metres if side in ("ad", "as") else metres
                words.append(f"{side}={scale(group['sums'][side])}")
        text.append(" ".join(words))
    return text


def merge(netlist):
    """The netlist with the parallel fingers of each subcircuit merged."""
    lines = netlist.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("the netlist has continuation lines, which this reader does not join")
    result, body, inside = [], [], False
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            if inside:
                raise MergeError("a subcircuit is not closed")
            inside, body = True, []
            result.append(line)
        elif head == ".ends":
            if not inside:
                raise MergeError(".ends without .subckt")
            result.extend(merged_lines(body))
            result.append(line)
            inside = False
        elif inside:
            body.append(line)
        else:
            result.append(line)
    if inside:
        raise MergeError("a subcircuit is not closed")
    return "\n".join(result) + "\n"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text = merge(source.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
