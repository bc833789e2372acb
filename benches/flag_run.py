#!/usr/bin/env python3
"""Run one of the brown-out flag's bench files on the run's netlist and print its figures;
a run that stalls goes again with its step sequence changed.

usage: flag_run.py BENCH_FILE STEP FINE_STEP FIGURE..."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from settled import set_parameters  # noqa: E402
from spice_run import SimulationError, bench_text, includes, simulate, simulate_ladder  # noqa: E402

# a Newton iterate that wanders far on one step (the npn13G2 model gives nan there, and
# ngspice retries each shorter step from that nan) stops a run at one step and method and
# not at another; the second run changes the method, the third takes three quarters of
# the largest step, which moves every time point, and the fourth takes the fine step and
# drops the coarse run's largest step, which the start-up at tt needs
SECOND_STEP = 0.75
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def deck(name, header, netlist, environment=None):
    """The bench file on the run's netlist, its .param defaults replaced by the run's values."""
    body = set_parameters(bench_text(name), os.environ if environment is None else environment)
    return f"* {Path(name).stem}\n{header}{includes(netlist)}{body}.end\n"


def finer(text, coarse, fine):
    """The deck with each transient at the fine step and no larger largest step."""
    pattern = rf"(?im)^(\s*tran\s+){re.escape(coarse)}(\s+\S+)(?:\s+0\s+\S+)?(\s+uic)\s*$"
    text, count = re.subn(pattern, lambda m: f"{m[1]}{fine}{m[2]}{m[3]}", text)
    if not count:
        raise SimulationError(f"the deck has no transient at {coarse} to run finer")
    return text


def seconds(value):
    """A transient's time argument in seconds: a number with an optional f, p, n, u or m."""
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnum]?)s?", value.lower())
    if not match:
        raise SimulationError(f"{value} is not a time")
    return float(match[1]) * SCALE[match[2]]


def smaller_step(text, factor=SECOND_STEP):
    """The deck with each transient's largest step (its own, or its step where it gives none)
    cut by factor."""
    pattern = r"(?im)^(\s*tran\s+)(\S+)(\s+\S+)(?:\s+0\s+(\S+))?(\s+uic)\s*$"

    def cut(match):
        largest = seconds(match[4] or match[2]) * factor
        return f"{match[1]}{match[2]}{match[3]} 0 {largest * 1e9:.4g}n{match[5]}"

    text, count = re.subn(pattern, cut, text)
    if not count:
        raise SimulationError("the deck has no transient whose largest step can be cut")
    return text


def other_method(text):
    """The deck under the other integration method (gear and the trapezoidal rule)."""
    swapped, count = re.subn(r"(?im)\bmethod\s*=\s*(gear|trap)\b",
                             lambda m: "method=trap" if m[1].lower() == "gear" else "method=gear", text)
    if not count:
        raise SimulationError("the deck names no integration method to change")
    return swapped


def run(text, folder, stem, coarse, fine):
    """One run; if it stalls, once more under the other method, then at three quarters of
    the largest step, then at the fine step; every log kept."""
    return simulate_ladder([(stem, lambda: text, ""),
                            (f"{stem}_method", lambda: other_method(text), "under the other method"),
                            (f"{stem}_second", lambda: smaller_step(text), "at three quarters of the largest step"),
                            (f"{stem}_fine", lambda: finer(text, coarse, fine), f"at {fine}")],
                           folder, run=simulate)


def figures(log, names):
    """Every value printed under each name, in order; a missing, garbled or infinite one is an error."""
    found = {name: [] for name in names}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in found:
            continue
        try:
            value = float(match[2])
        except ValueError as error:
            raise SimulationError(f"{match[1]} is not a number: {line.strip()}") from error
        if not math.isfinite(value):
            raise SimulationError(f"{match[1]} is not finite: {line.strip()}")
        found[match[1]].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        reasons = [line.strip() for line in log.splitlines() if line.startswith("the flag")]
        raise SimulationError(f"no {', '.join(missing)}" + (f": {reasons[0]}" if reasons else ""))
    return found


def main(argv):
    if len(argv) < 4:
        raise SimulationError("usage: flag_run.py BENCH_FILE STEP FINE_STEP FIGURE...")
    name, step, fine, names = argv[0], argv[1], argv[2], argv[3:]
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    log = run(deck(name, header, netlist), folder, Path(name).stem, step, fine)
    for figure, values in figures(log, names).items():
        for value in values:
            print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, KeyError, OSError) as error:
        print(f"flag_run: {error}", file=sys.stderr)
        sys.exit(1)
