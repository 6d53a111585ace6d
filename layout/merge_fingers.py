"""Merges the parallel fingers of each transistor in an extracted netlist (run by `make pex`).

Magic writes every finger of a multi-finger transistor as a device of its own, so csa_ota's 35
schematic transistors come out as 269, and each bench of the channel spends most of its time on
them. Fingers with the same gate, bulk, width, length and pair of source and drain nets are one
device electrically; this writes them as one instance with m = number of fingers, and the mean of
their junction areas and perimeters (a finger whose drain and source are swapped against the first
gives its source values to the drain and back). Every other line, the parasitic capacitors
included, is copied unchanged.

    python3 layout/merge_fingers.py IN.spice OUT.spice
"""

import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def merge(lines):
    kept, groups = [], {}
    for line in lines:
        if line.startswith("+"):
            raise ValueError("continuation lines are not read here")
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith(("sg13_lv_", "sg13_hv_")):
            name, drain, gate, source, bulk, model = words[:6]
            params = dict(word.split("=", 1) for word in words[6:])
            if params.get("m", "1") != "1":
                raise ValueError(f"{name} already has m={params['m']}")
            key = (frozenset((drain, source)), gate, bulk, model, params["w"], params["l"])
            groups.setdefault(key, []).append((name, drain, source, params))
            continue
        kept.append(line)
    devices = []
    for (_, gate, bulk, model, _, _), fingers in groups.items():
        name, drain, source, params = fingers[0]
        merged = dict(params)
        for key in ("ad", "as", "pd", "ps"):
            total = sum(value(p[SWAP[key] if d != drain else key]) for _, d, _, p in fingers)
            merged[key] = f"{total / len(fingers):.6g}"
        merged["m"] = str(len(fingers))
        words = " ".join(f"{k}={v}" for k, v in merged.items())
        devices.append(f"{name} {drain} {gate} {source} {bulk} {model} {words}")
    start = next(i for i, line in enumerate(kept) if line.lower().startswith(".subckt"))
    header = f"* transistor fingers merged by layout/merge_fingers.py: {len(devices)} devices from {sum(map(len, groups.values()))}"
    return kept[:start] + [header] + kept[start : start + 1] + devices + kept[start + 1 :]


def main(source, target):
    with open(source) as f:
        lines = f.read().split("\n")
    with open(target, "w") as f:
        f.write("\n".join(merge(lines)))


if __name__ == "__main__":
    main(*sys.argv[1:])
