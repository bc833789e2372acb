#!/usr/bin/env python3
"""Run one of the brown-out flag's bench files on the run's netlist and print its figures;
a run that stalls goes again with its step sequence changed.

A bench file with two control blocks settles its circuit in the first, which ends in
wrnodev settled.ic, and runs its figures in the second from that state: every node held at
its settled voltage (.ic) for the operating point, the bipolars that are off there flagged
off, and the shunts of settled.py.

usage: flag_run.py BENCH_FILE STEP FINE_STEP FIGURE..."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from settled import SHUNT, node_voltages, off_flags, set_parameters  # noqa: E402
from spice_run import SimulationError, bench_text, includes, simulate, simulate_ladder  # noqa: E402

# a Newton iterate that wanders far on one step (the npn13G2 model gives nan there, and
# ngspice retries each shorter step from that nan) stops a run at one step and method and
# not at another; the second run changes the method, the third takes three quarters of
# the largest step, which moves every time point, and the fourth takes the fine step and
# drops the coarse run's largest step, which the start-up at tt needs
SECOND_STEP = 0.75
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
CONTROL = re.compile(r"(?ims)^\.control\s*$.*?^\.endc\s*$")
SETTLED = "settled.ic"


def deck(name, header, netlist, environment=None):
    """The bench file on the run's netlist, its .param defaults replaced by the run's values."""
    body = set_parameters(bench_text(name), os.environ if environment is None else environment)
    return f"* {Path(name).stem}\n{header}{includes(netlist)}{body}.end\n"


def stages(text):
    """The deck as it runs: itself alone, or its settling deck and its figure deck, each with
    one of its two control blocks."""
    blocks = CONTROL.findall(text)
    if len(blocks) == 1:
        return [text]
    if len(blocks) != 2:
        raise SimulationError(f"the deck has {len(blocks)} control blocks, not one or two")
    settle, figure = blocks
    if f"wrnodev {SETTLED}" not in settle:
        raise SimulationError(f"the first control block does not end in wrnodev {SETTLED}")
    return [text.replace(figure, ""), text.replace(settle, "")]


def from_settled(text, voltages):
    """The figure deck holding every settled node (.ic) for its operating point, with the
    bipolars that are off flagged off."""
    flags = off_flags(text, voltages)
    levels = "".join(f".ic v({node})={volts:.9g}\n" for node, volts in voltages if "#" not in node)
    block = CONTROL.search(text)
    control = re.sub(r"(?im)^\.control\s*$", lambda m: m[0] + "\n" + flags.rstrip("\n"), block[0], count=1)
    return text[:block.start()] + levels + SHUNT + control + text[block.end():]


def finer(text, coarse, fine):
    """The deck with each transient at the fine step and no larger largest step."""
    pattern = rf"(?im)^(\s*tran\s+){re.escape(coarse)}(\s+\S+)(?:\s+0\s+\S+)?(\s+uic)?[ \t]*$"
    text, count = re.subn(pattern, lambda m: f"{m[1]}{fine}{m[2]}{m[3] or ''}", text)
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
    pattern = r"(?im)^(\s*tran\s+)(\S+)(\s+\S+)(?:\s+0\s+(\S+))?(\s+uic)?[ \t]*$"

    def cut(match):
        largest = seconds(match[4] or match[2]) * factor
        return f"{match[1]}{match[2]}{match[3]} 0 {largest * 1e9:.4g}n{match[5] or ''}"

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
    stem = Path(name).stem
    parts = stages(deck(name, header, netlist))
    if len(parts) == 1:
        log = run(parts[0], folder, stem, step, fine)
    else:
        settle, figure = parts
        (folder / SETTLED).unlink(missing_ok=True)
        log = run(settle, folder, f"{stem}_settle", step, fine)
        if not (folder / SETTLED).is_file():
            reasons = [line.strip() for line in log.splitlines() if line.startswith("the flag")]
            raise SimulationError(f"the settling run wrote no {SETTLED}" + (f": {reasons[0]}" if reasons else ""))
        voltages = node_voltages((folder / SETTLED).read_text(), supply="vdd")
        log += run(from_settled(figure, voltages), folder, stem, step, fine)
    for figure, values in figures(log, names).items():
        for value in values:
            print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, KeyError, OSError) as error:
        print(f"flag_run: {error}", file=sys.stderr)
        sys.exit(1)
