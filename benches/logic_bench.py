#!/usr/bin/env python3
"""cocotb bench of the trim search (tests/logic/trim_bench.py) on Icarus; prints each miss and failures."""

import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic"
WORK = ROOT / "build" / "logic" / "bench"
SEED = 20261


class BenchError(Exception):
    pass


def outcomes(results):
    """(name, message) of each case in a cocotb results file, message None where it passed."""
    if not results.is_file():
        raise BenchError(f"no results file {results}: the simulation ended early")
    try:
        root = ElementTree.parse(results).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"unread results file {results}: {error}") from error

    found = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"a case with no name in {results}")
        message = None
        for kind in ("failure", "error", "skipped"):
            element = case.find(kind)
            if element is not None:
                message = element.get("message") or element.text or kind
                message = message.strip().splitlines()[0] if message.strip() else kind
        found.append((name, message))
    if not found:
        raise BenchError(f"no case in {results}")
    return found


def main():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed in {sys.executable}: make the venv first") from error

    # the runner hands its own sys.path to the simulator's Python
    sys.path.insert(0, str(BENCH))
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "tokar_trim.sv"], hdl_toplevel="tokar_trim",
                 build_dir=WORK, timescale=("1ns", "1ps"), always=True,
                 log_file=WORK / "build.log")
    # a crashed simulation must not leave the last run's results to be read
    (WORK / "results.xml").unlink(missing_ok=True)
    results = runner.test(test_module="trim_bench", hdl_toplevel="tokar_trim", build_dir=WORK,
                          test_dir=WORK, seed=SEED,
                          log_file=WORK / "bench.log")

    found = outcomes(Path(results))
    misses = [(name, message) for name, message in found if message is not None]
    for name, message in misses:
        print(f"miss: {name}: {message}")
    print(f"cases = {len(found)}")
    print(f"failures = {len(misses)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
