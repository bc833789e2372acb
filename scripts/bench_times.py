#!/usr/bin/env python3
"""Time of each bench in a sign-off run, from its run folders, as a Markdown table, with the
share of it spent in reruns of stalled simulations.

usage: bench_times.py [build/signoff/tokar/spec]

A run's time is from the first file written in its folder (the deck or the header) to the
last one (its log). The report of the run holds no time per bench, so the folders stand in.
A simulation's time is from its deck (STEM.sp) to the end of its log (STEM.log); a rerun is a
simulation whose stem carries a rerun suffix.
"""

import re
import sys
from pathlib import Path

# flag_run.py and drift.py ladders, segment reruns
RERUN = re.compile(r"_(?:method|second|trap|fine|rerun\d*)$")


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise SystemExit(f"bench_times: {folder} holds no finished run")
    return max(times) - min(times)


def rerun_seconds(folder):
    """Summed time of the reruns in a run folder; a rerun log without its deck is an error."""
    total = 0.0
    for log in folder.glob("*.log"):
        if not RERUN.search(log.stem):
            continue
        deck = log.with_suffix(".sp")
        if not deck.is_file():
            raise SystemExit(f"bench_times: {log} has no deck {deck.name}")
        total += max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
    return total


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tokar/spec")
    if not spec.is_dir():
        raise SystemExit(f"bench_times: no run folders in {spec}")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = [folder for folder in bench.iterdir() if folder.is_dir()]
        if folders:
            runs = [run_seconds(folder) for folder in folders]
            reruns = sum(rerun_seconds(folder) for folder in folders)
            rows.append((sum(runs), bench.name, len(runs), max(runs), reruns))
    if not rows:
        raise SystemExit(f"bench_times: no bench ran in {spec}")
    print("| Bench | Runs | Summed run time | Longest run | Reruns |")
    print("|---|---|---|---|---|")
    for total, name, count, longest, reruns in sorted(rows, reverse=True):
        print(f"| {name} | {count} | {total / 60:.1f} min | {longest / 60:.1f} min | {100 * reruns / total:.0f} % |")
    total = sum(row[0] for row in rows)
    reruns = sum(row[4] for row in rows)
    print(f"| all | {sum(row[2] for row in rows)} | {total / 60:.1f} min | | {100 * reruns / total:.0f} % |")


if __name__ == "__main__":
    main()
