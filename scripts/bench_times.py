#!/usr/bin/env python3
"""Time of each bench in a sign-off run, from its run folders, as a Markdown table.

usage: bench_times.py [build/signoff/tokar/spec]

A run's time is from the first file written in its folder (the deck or the header) to the
last one (its log). The report of the run holds no time per bench, so the folders stand in.
"""

import sys
from pathlib import Path


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise SystemExit(f"bench_times: {folder} holds no finished run")
    return max(times) - min(times)


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tokar/spec")
    if not spec.is_dir():
        raise SystemExit(f"bench_times: no run folders in {spec}")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(folder) for folder in bench.iterdir() if folder.is_dir()]
        if runs:
            rows.append((sum(runs), bench.name, len(runs), max(runs)))
    print("| Bench | Runs | Summed run time | Longest run |")
    print("|---|---|---|---|")
    for total, name, count, longest in sorted(rows, reverse=True):
        print(f"| {name} | {count} | {total / 60:.1f} min | {longest / 60:.1f} min |")
    print(f"| all | {sum(row[2] for row in rows)} | {sum(row[0] for row in rows) / 60:.1f} min | |")


if __name__ == "__main__":
    main()
