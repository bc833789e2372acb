#!/usr/bin/env python3
"""Hold the supply 5 mV inside each threshold of the brown-out flag while the load steps and
the trim comparator strobes, and count the flag's toggles."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from spice_run import SimulationError, bench_text, includes, simulate_finer  # noqa: E402

# the strobes' 5 ns edges, with the start-up sense npn deep in saturation, have stopped runs
# on a nan in its thermal node at either step; a stalled run goes once more at the fine one
STEP, FINE_STEP = "200n", "50n"
FIGURES = ("fall_v", "rise_v", "toggles")


def deck(header, netlist):
    return f"* bod steady\n{header}{includes(netlist)}{bench_text('bod_steady.spice')}.end\n"


def figures(log):
    """The last value printed under each figure; a missing or garbled one is an error."""
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] in FIGURES and parts[1] == "=":
            try:
                value = float(parts[2])
            except ValueError as error:
                raise SimulationError(f"{parts[0]} is not a number: {line.strip()}") from error
            if not math.isfinite(value):
                raise SimulationError(f"{parts[0]} is not finite: {line.strip()}")
            found[parts[0]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        reasons = [line.strip() for line in log.splitlines() if line.startswith("the flag")]
        raise SimulationError(f"no {', '.join(missing)}" + (f": {reasons[0]}" if reasons else ""))
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    log = simulate_finer(deck(header, netlist), folder, "steady", STEP, FINE_STEP)
    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f"bod_steady: {error}", file=sys.stderr)
        sys.exit(1)
