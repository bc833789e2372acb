#!/usr/bin/env python3
"""Run the shortest bench of each block at the crossings of the specification's ranges and write doc/crossings.rst."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = Path("mk/crossings.toml")
PAGE = Path("doc/crossings.rst")
OUT = Path("build/crossings")
# longest first, so that the workers finish close together
BENCHES = ("startup", "limit", "sweep", "noise", "loop", "vrm_loop", "psrr", "load", "iq",
           "bod_threshold", "comparator", "ptat")
WORKERS = 6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# signoff prints a vector as its least and greatest value
VALUE = rf"{NUMBER}(?:\.\.{NUMBER})?"


class CrossingError(RuntimeError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    figures: list = field(default_factory=list)
    rows: dict = field(default_factory=dict)
    stopped: list = field(default_factory=list)
    netlist: str = ""


def load_config(path, seen=()):
    """The configuration with its included files, as one list of corners and one of rows."""
    path = Path(path)
    if path in seen:
        raise CrossingError(f"{path} includes itself")
    if not (ROOT / path).is_file():
        raise CrossingError(f"no configuration {path}")
    data = tomllib.loads((ROOT / path).read_text())
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_config(name, seen + (path,))
        corners += more_corners
        rows += more_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def crossings(path=CROSSINGS):
    """The corners that the crossing file itself adds (not those of the files that it includes)."""
    if not (ROOT / path).is_file():
        raise CrossingError(f"no crossing file {path}")
    corners = tomllib.loads((ROOT / path).read_text()).get("corner", [])
    if not corners:
        raise CrossingError(f"{path} adds no corner")
    return corners


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        raise CrossingError(f"row {row.get('name')} has no limit")
    return text + (" (stretch)" if row.get("stretch") else "")


def parse_run(text, bench, corner):
    """Figures, row verdicts and stopped runs from what signoff sim printed; any other line is an error."""
    run = Run(bench, corner)
    prefix = re.compile(rf"{re.escape(bench)} {re.escape(corner)}((?: \S+=\S+)*): (.*)")
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("note:"):
            continue
        if line.startswith("Not a sign-off."):
            run.netlist = line.removeprefix("Not a sign-off.").split(";")[0].strip()
            continue
        row = re.fullmatch(r"row (\w+), ([^:]+): (.*)", line)
        if row:
            run.rows[row[1]] = (row[2], row[3])
            continue
        match = prefix.fullmatch(line)
        if not match:
            raise CrossingError(f"unread line from {bench} at {corner}: {line}")
        where = match[1].strip()
        pairs = [re.fullmatch(r"(\w+)=(\S+)", item) for item in match[2].split(", ")]
        if all(pairs):
            for pair in pairs:
                if not re.fullmatch(VALUE, pair[2]):
                    raise CrossingError(f"{bench} at {corner}: {pair[1]} is not a number: {pair[2]}")
                run.figures.append((where, pair[1], pair[2]))
        else:
            run.stopped.append(f"{where}: {match[2]}" if where else match[2])
    if not run.figures and not run.stopped:
        raise CrossingError(f"{bench} at {corner} printed no figure")
    # signoff closes every finished run with this line
    if not run.netlist:
        raise CrossingError(f"{bench} at {corner} did not finish")
    return run


def simulate(config, bench, corner, reuse=False):
    out = OUT / corner / bench
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{bench}.log"
    status = out.parent / f"{bench}.exit"
    if not reuse:
        command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", str(out)]
        # the log is written as the run goes, so that a run that stops leaves its evidence
        with open(ROOT / log, "w") as stream:
            done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, text=True)
        (ROOT / status).write_text(f"{done.returncode}\n")
    if not (ROOT / log).is_file():
        return Run(bench, corner, stopped=[f"no log of an earlier run in {out.parent}"])
    returncode = int((ROOT / status).read_text()) if (ROOT / status).is_file() else 0
    text = (ROOT / log).read_text()
    try:
        run = parse_run(text, bench, corner)
    except CrossingError as error:
        run = Run(bench, corner, stopped=[str(error)])
    missed = any(not status.startswith("met") for status, _ in run.rows.values())
    if returncode and not (run.stopped or missed):
        tail = text.strip().splitlines()[-1:] or ["no output"]
        run.stopped.append(f"signoff exit {returncode}: {tail[0]}")
    return run


def table(lines):
    """A list-table from rows of cells, the first row being the header."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


def verdict(status):
    return status if status.startswith("met") else f"**{status}**"


def section(corner, runs, rows):
    title = corner["name"]
    passives = ", ".join(f"{kind} {corner[kind]}" for kind in ("res", "cap", "hbt") if kind in corner)
    text = [title, "-" * len(title), "",
            f"{corner['process']} MOS with {passives}, {corner['temp']:g} C and {corner['vdd']:g} V.", ""]
    by_figure = {}
    for row in rows:
        by_figure.setdefault(row["figure"], []).append(row)
    lines = [["Figure", "Run", "Value", "Row", "Limit", "Result"]]
    for run in runs:
        for where, name, value in run.figures:
            judged = [row for row in by_figure.get(f"{run.bench}.{name}", []) if row["name"] in run.rows]
            if not judged:
                continue
            lines.append([f"{run.bench}.{name}", where or "corner", value,
                          ", ".join(row["name"] for row in judged),
                          ", ".join(limit_text(row) for row in judged),
                          ", ".join(verdict(run.rows[row["name"]][0]) for row in judged)])
    text += table(lines) + [""]
    misses = [f"- Row {name} {status}: {detail}" for run in runs for name, (status, detail) in run.rows.items()
              if not status.startswith("met")]
    stops = [f"- Bench {run.bench} stopped: {reason}" for run in runs for reason in run.stopped]
    if misses or stops:
        text += ["Misses and stopped runs at this crossing:", ""] + misses + stops + [""]
    else:
        text += ["Every row was met and every bench finished at this crossing.", ""]
    return text


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise CrossingError("git gives no commit")
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    return head.stdout.strip() + (" with uncommitted changes" if changed.strip() else "")


def page(corners, results, rows, command, revision):
    netlists = sorted({run.netlist for runs in results.values() for run in runs if run.netlist})
    text = ["Crossings of the operating ranges", "=================================", "",
            "The sign-off corners pair slow devices with the low supply and the cold end, and fast devices",
            "with the high supply and the hot end. The crossings below pair them the other way round and set",
            "the passive devices against the transistors. The shortest bench of each block is run once at",
            "each crossing, outside CI, with no mismatch sample. Rows that fix their own supply or",
            "temperature (supply rejection, quiescent current, the trim rows) keep them at a crossing.", "",
            f"This page is generated by ``scripts/crossings.py`` through ``{command}``, at commit",
            f"``{revision}``. Limits are those of the rows, and each result is the one that signoff printed",
            "for the row at that crossing. The tables hold the figures that rows judge. Every other figure",
            "that a bench printed is in its log, ``build/crossings/CROSSING/BENCH.log``.", ""]
    text += [f"Netlists: {netlist}." for netlist in netlists] + [""]
    for corner in corners:
        text += section(corner, results[corner["name"]], rows)
    return "\n".join(text).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(CROSSINGS), help="configuration that holds the crossings")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--page", default=str(PAGE))
    parser.add_argument("--reuse", action="store_true", help="write the page from the logs of the last run")
    arguments = parser.parse_args()

    corners = crossings()
    names = {corner["name"] for corner in corners}
    config_corners, rows = load_config(arguments.config)
    if not names <= {corner["name"] for corner in config_corners}:
        raise CrossingError(f"{arguments.config} does not hold the crossings of {CROSSINGS}")
    benches = [bench for bench in arguments.benches.split(",") if bench]

    jobs = [(corner["name"], bench) for bench in benches for corner in corners]
    with ThreadPoolExecutor(WORKERS) as pool:
        done = list(pool.map(lambda job: simulate(arguments.config, job[1], job[0], arguments.reuse), jobs))
    results = {corner["name"]: [run for run in done if run.corner == corner["name"]] for corner in corners}

    stamp = ROOT / OUT / "commit"
    if not arguments.reuse:
        stamp.parent.mkdir(parents=True, exist_ok=True)
        stamp.write_text(commit() + "\n")
    if not stamp.is_file():
        raise CrossingError(f"no commit recorded in {OUT}")
    command = "make crossings" if arguments.config == str(CROSSINGS) else f"make crossings CROSSINGS_CONFIG={arguments.config}"
    (ROOT / arguments.page).write_text(page(corners, results, rows, command, stamp.read_text().strip()))

    stretch = {row["name"] for row in rows if row.get("stretch")}
    failed = [f"{run.corner} {run.bench}: stopped" for run in done if run.stopped]
    failed += [f"{run.corner} {name}: {status}" for run in done for name, (status, _) in run.rows.items()
               if not status.startswith("met") and name not in stretch]
    for line in failed:
        print(line, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
