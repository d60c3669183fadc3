"""Parallel fingers of an extracted netlist merged into one multiplied device each: python3 tools/merge_fingers.py IN OUT

Magic extracts every finger of a drawn transistor as a device of its own, which makes the whole converter four
times slower to simulate than its schematic. Fingers with the same model, gate, bulk, channel ends, width and
length are one device in parallel: they become one instance with m equal to their count, and each junction's
area and perimeter is the mean over the fingers, so the totals stay exactly as extracted. The kit scales a
device's mismatch by 1/sqrt(m w l), so the merged device keeps the statistics of its fingers. Dummies with all
four terminals on one net carry no current and are left out. Everything else is copied as it is.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BadNetlist(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise BadNetlist(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def parse_device(line, number_of_line):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise BadNetlist(f"line {number_of_line}: '{word}' is not a parameter")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + JUNCTIONS:
        if key not in params:
            raise BadNetlist(f"line {number_of_line}: {name} has no {key}")
    values = {key: number(params[key]) for key in JUNCTIONS}
    number(params["w"])
    number(params["l"])
    multiplier = number(params.pop("m", "1"))
    if multiplier != int(multiplier) or multiplier < 1:
        raise BadNetlist(f"line {number_of_line}: {name} has m={multiplier}")
    rest = {key: value for key, value in params.items() if key not in JUNCTIONS}
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "junctions": values, "m": int(multiplier), "rest": rest}


def merge(text):
    """The netlist text with parallel fingers merged, and (devices before, devices after)."""
    lines = text.splitlines()
    groups = {}
    order = []
    kept = []
    before = 0
    for index, line in enumerate(lines, 1):
        if not line.startswith(("X", "x")):
            kept.append(("line", line))
            continue
        device = parse_device(line, index)
        if device is None:
            kept.append(("line", line))
            continue
        before += 1
        terminals = {device["drain"], device["gate"], device["source"], device["bulk"]}
        if len(terminals) == 1:
            continue
        key = (device["model"], device["gate"], device["bulk"], frozenset((device["drain"], device["source"])),
               device["rest"]["w"].lower(), device["rest"]["l"].lower(),
               tuple(sorted((k, v.lower()) for k, v in device["rest"].items() if k not in ("w", "l"))))
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(("group", key))
        groups[key].append(device)

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        total = {key: 0.0 for key in JUNCTIONS}
        count = 0
        for finger in fingers:
            swapped = finger["drain"] != first["drain"]
            sides = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if swapped else {key: key for key in JUNCTIONS}
            for key in JUNCTIONS:
                total[key] += finger["junctions"][sides[key]] * finger["m"]
            count += finger["m"]
        params = " ".join(f"{key}={total[key] / count:.6g}" for key in JUNCTIONS)
        rest = " ".join(f"{key}={value}" for key, value in first["rest"].items())
        out.append(f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['bulk']} "
                   f"{first['model']} {params} {rest} m={count}")
    return "\n".join(out) + "\n", (before, len(order))


def main():
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        if not source.is_file():
            raise BadNetlist(f"{source} is missing")
        text, (before, after) = merge(source.read_text())
        if after == 0:
            raise BadNetlist(f"{source} holds no transistor")
    except BadNetlist as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.stem}: {before} extracted transistors merged into {after} by tools/merge_fingers.py\n"
                      + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
