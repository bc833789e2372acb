#!/usr/bin/env python3
"""Reset test of the trim logic in Icarus (tests/logic/trim_reset.sv); prints unknown_outputs."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "logic" / "trim_reset.sv", ROOT / "rtl" / "tokar_trim.sv"]
WORK = ROOT / "build" / "logic" / "reset"


class ResetError(Exception):
    pass


def unknown_outputs(text):
    """The one unknown_outputs figure of the testbench's output, a whole number."""
    values = re.findall(r"^unknown_outputs = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise ResetError(f"the testbench printed unknown_outputs {len(values)} times, not once")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise ResetError(f"unknown_outputs is not a count: {values[0]}")
    return int(values[0])


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"{Path(command[0]).name} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ResetError(f"{tool} is not installed")
    WORK.mkdir(parents=True, exist_ok=True)
    vvp = WORK / "trim_reset.vvp"
    vvp.unlink(missing_ok=True)

    # the testbench goes first, so its timescale covers the logic
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "trim_reset", "-o", str(vvp),
         *map(str, SOURCES)], WORK / "compile.log")
    output = run(["vvp", "-n", str(vvp)], WORK / "run.log")

    count = unknown_outputs(output)
    for line in output.splitlines():
        if line.startswith("unknown: "):
            print(line)
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    try:
        main()
    except ResetError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
