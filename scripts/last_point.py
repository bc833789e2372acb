#!/usr/bin/env python3
"""The last accepted time point of a transient that stopped: runs a copy of the deck with
every node saved, then prints the time, any node outside the rails, the nodes of the device
that ngspice named, and the nodes that moved most over the last accepted steps.

The plan's "Bench cost and sturdiness" asks this of every stop before it is called
numerical: every node inside the rails and ratings, and no branch open.

usage: last_point.py DECK OUT_FOLDER [--margin VOLTS]

DECK is a deck that signoff or a bench script wrote into a run folder (its includes are
absolute, its .ic files lie beside it); the copy runs in that folder, with the .spiceinit
that signoff left in the run's spice folder, and writes its log and raw file into
OUT_FOLDER."""

import argparse
import math
import os
import re
import struct
import subprocess
import sys
from pathlib import Path

CONTROL = re.compile(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$")
TRAN = re.compile(r"(?im)^\s*tran\s.*$")
TROUBLE = re.compile(r"trouble with (\S+?)-instance (\S+)")
STOP = re.compile(r"time = (\S+), timestep = (\S+)")


def copy_deck(text, raw):
    """The deck with no .save (so every node is kept) and an ascii write of all that was
    accepted after each transient of its control blocks, to a binary raw file numbered by the transient."""
    text = re.sub(r"(?im)^\.save\s.*$", "", text)
    if not CONTROL.search(text):
        raise SystemExit("last_point: the deck has no control block")
    count = 0

    def written(match):
        nonlocal count
        count += 1
        return f"{match[0]}\nset filetype=binary\nwrite {raw}.{count} all"

    text = TRAN.sub(written, text)
    if not count:
        raise SystemExit("last_point: the deck has no transient")
    return text


def read_raw(path):
    """Names and the points of a binary raw file of real values, each point a list of floats
    with the time first."""
    data = Path(path).read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    lines = head.decode(errors="replace").splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("Variables:"))
    names = [line.split()[1] for line in lines[start + 1:] if line.strip()]
    width = len(names)
    count = len(body) // (8 * width)
    values = struct.unpack(f"<{count * width}d", body[:count * width * 8])
    return names, [list(values[k * width:(k + 1) * width]) for k in range(count)]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("out")
    parser.add_argument("--margin", type=float, default=0.05)
    args = parser.parse_args()
    deck = Path(args.deck).resolve()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    raw = out / "last_point.raw"
    for old in out.glob("last_point.raw.*"):
        old.unlink()
    copy = deck.parent / f"{deck.stem}_last_point.sp"
    copy.write_text(copy_deck(deck.read_text(), raw))
    inits = [folder / "spice" for folder in deck.parents if (folder / "spice" / ".spiceinit").is_file()]
    if not inits:
        raise SystemExit("last_point: no spice/.spiceinit above the deck")
    environment = dict(os.environ, HOME=str(inits[0]))
    result = subprocess.run(["ngspice", "-b", copy.name], cwd=deck.parent, capture_output=True, text=True,
                            env=environment)
    copy.unlink()
    log = result.stdout + result.stderr
    (out / "last_point.log").write_text(log)
    stop = STOP.search(log)
    trouble = TROUBLE.search(log)
    print(f"stop: {stop[0] if stop else 'none; the transient ran through'}")
    if trouble:
        print(f"named device: {trouble[2]} ({trouble[1]})")
    runs = [read_raw(path) for path in sorted(out.glob("last_point.raw.*"), key=lambda path: int(path.suffix[1:]))]
    runs = [(names, points) for names, points in runs if points]
    if not runs:
        raise SystemExit("last_point: no accepted point in any raw file")
    names, points = runs[-1]
    if stop:
        stopped = [run for run in runs if math.isclose(run[1][-1][0], float(stop[1]), rel_tol=1e-5)]
        names, points = stopped[0] if stopped else runs[-1]
    last = dict(zip(names, points[-1]))
    print(f"last accepted time: {last['time']:.9g} s, after {len(points)} points")
    voltages = {name: value for name, value in last.items() if name.startswith("v(") or not name.startswith("i(")}
    voltages.pop("time", None)
    currents = {name: value for name, value in last.items() if name.startswith("i(") or name.endswith("#branch")}
    for name in currents:
        voltages.pop(name, None)
    supply = max(value for value in voltages.values() if math.isfinite(value))
    top = voltages.get("vdd", voltages.get("v(vdd)", supply))
    print(f"vdd {top:.6g} V; highest node {supply:.6g} V")
    bad = [(name, value) for name, value in voltages.items()
           if not math.isfinite(value) or value < -args.margin or value > top + args.margin]
    print(f"nodes outside 0 V to vdd by more than {args.margin} V: {len(bad)}")
    for name, value in sorted(bad, key=lambda item: -abs(item[1]) if math.isfinite(item[1]) else -1e99)[:20]:
        print(f"  {name} = {value:.6g}")
    if trouble:
        path = trouble[2].split(".")
        stem = ".".join(path[1:-1]).lower()
        near = {name: value for name, value in voltages.items() if stem and stem in name.lower()}
        print(f"nodes of {stem}:")
        for name, value in sorted(near.items()):
            print(f"  {name} = {value:.6g}")
        parent, instance = ".".join(stem.split(".")[:-1]), stem.split(".")[-1]
        for cells in sorted(deck.parent.glob("*.spice")):
            for line in cells.read_text().splitlines():
                words = line.split()
                if words and words[0].lower() == instance:
                    print(f"terminals of {line.strip()} ({cells.name}):")
                    for net in words[1:]:
                        if "=" in net:
                            break
                        for name in (f"v({parent}.{net.lower()})", f"v({net.lower()})"):
                            if name in voltages:
                                print(f"  {name} = {voltages[name]:.6g}")
                                break
    if len(points) > 3:
        before = dict(zip(names, points[-4]))
        span = last["time"] - before["time"]
        moves = sorted(((abs(last[name] - before[name]), name) for name in voltages
                        if math.isfinite(last[name]) and math.isfinite(before[name])), reverse=True)[:12]
        print(f"largest moves over the last three steps ({span:.3g} s):")
        for move, name in moves:
            print(f"  {name}: {before[name]:.6g} -> {last[name]:.6g} V")
    largest = sorted(((abs(value), name) for name, value in currents.items() if math.isfinite(value)), reverse=True)[:6]
    print("largest source currents:")
    for value, name in largest:
        print(f"  {name} = {last[name]:.6g} A")


if __name__ == "__main__":
    sys.exit(main())
