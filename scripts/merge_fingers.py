#!/usr/bin/env python3
"""The extracted core with the fingers of each multi-finger MOS as one device.

Magic writes each finger of a drawn MOS as a device of its own: the ten 400 um trim switches,
drawn as 40 fingers of 10 um (the widest finger that the kit's lv MOS model covers), become
400 of the core's 681 devices, and a transient spends its time evaluating them one by one.
The kit's MOS subcircuits take w as the whole width and ng as the number of fingers, and
hand the model nf, so the fingers that share gate, bulk and the same two diffusion nets,
with the same model, length and finger width, are written here as one device of ng fingers
whose width and junction areas and perimeters are the fingers' sums. Every other line,
the wiring capacitances included, is kept as Magic wrote it.

usage: merge_fingers.py EXTRACTED OUT"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:n|p)mos)\s+(.*)$")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"(?i)([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"merge_fingers: {text} is not a number")
    return float(match[1]) * SCALE[match[2].lower()]


def parameters(text):
    pairs = OrderedDict()
    for word in text.split():
        if "=" not in word:
            raise SystemExit(f"merge_fingers: {word} is not a parameter")
        key, value = word.split("=", 1)
        pairs[key.lower()] = value
    return pairs


def merged(lines):
    """The lines with each group of parallel fingers as one device, in the place of its first
    finger; returns the lines and the number of devices before and after."""
    groups, order, out = OrderedDict(), [], []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if values.get("ng", "1") != "1" or "m" in values:
            out.append(line)
            continue
        key = (model.lower(), gate, bulk, frozenset((drain, source)), values.get("l"), values.get("w"),
               tuple(sorted((k, v) for k, v in values.items() if k not in SUMMED)))
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append((name, drain, source, values))
    written = []
    for item in out:
        if not isinstance(item, tuple):
            written.append(item)
            continue
        fingers = groups[item]
        name, drain, source, first = fingers[0]
        if len(fingers) == 1:
            values = first
        else:
            values = OrderedDict(first)
            for key in ("w",):
                values[key] = f"{sum(number(f[3][key]) for f in fingers):.6g}"
            # each finger's drain junction goes to the net that is its drain, which may be
            # the merged device's source where the fingers alternate
            for area, perimeter in (("ad", "pd"), ("as", "ps")):
                if area not in first:
                    continue
                total = {drain: [0.0, 0.0], source: [0.0, 0.0]}
                for _, d, s, v in fingers:
                    for net, (a, p) in ((d, ("ad", "pd")), (s, ("as", "ps"))):
                        total[net][0] += number(v[a])
                        total[net][1] += number(v[p])
                net = drain if area == "ad" else source
                values[area], values[perimeter] = (f"{value:.6g}" for value in total[net])
            values["ng"] = str(len(fingers))
        model, gate, bulk = item[0], item[1], item[2]
        text = " ".join(f"{key}={value}" for key, value in values.items())
        written.append(f"{name} {drain} {gate} {source} {bulk} {model} {text}")
    before = sum(len(fingers) for fingers in groups.values())
    return written, before, len(groups)


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__.splitlines()[-1])
    source, target = Path(argv[0]), Path(argv[1])
    lines = source.read_text().splitlines()
    written, before, after = merged(lines)
    header = f"* {source.name} with parallel MOS fingers merged by scripts/merge_fingers.py: {before} MOS devices as {after}\n"
    target.write_text(header + "\n".join(written) + "\n")
    print(f"{target}: {before} MOS fingers as {after} devices")


if __name__ == "__main__":
    main(sys.argv[1:])
