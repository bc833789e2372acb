import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
VVP = ROOT / "build" / "cosim" / "tokar_trim.vvp"

# hang guards only, the deck itself stops at 100 us simulated
HANG_GUARD_S = 120
MISSING_GUARD_S = 10


def figures(output):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def run_smoke(target, cwd, guard=HANG_GUARD_S):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"
    return subprocess.run(
        [ngspice, "-b", "-D", f"target={target}", str(DECK)],
        cwd=cwd, capture_output=True, text=True, timeout=guard)


@pytest.fixture(scope="module")
def vvp():
    assert shutil.which("iverilog"), "iverilog not found"
    subprocess.run(["make", "-C", str(ROOT), "-f", "mk/logic.mk", "build/cosim/tokar_trim.vvp"],
                   check=True)
    assert VVP.is_file()
    return VVP


@pytest.mark.parametrize("target", [19, 6, 0, 31])
def test_search_finds_target(vvp, target):
    result = run_smoke(target, ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)

    assert found.get("code") == target
    assert found.get("done") == 1

    # first strobe on the falling edge at 19.5005 us, plus bridge delays
    assert 19.5 < found.get("strobe_us", 0) < 19.52


def test_missing_vvp_fails(tmp_path):
    # Run from an empty folder, so the deck's relative .vvp path finds nothing.
    # The ivlng shim of ngspice 45 often deadlocks once vvp has given up, so a
    # run that hangs past the guard also counts as failed.
    try:
        result = run_smoke(19, tmp_path, MISSING_GUARD_S)
        returncode, output = result.returncode, result.stdout + result.stderr
    except subprocess.TimeoutExpired as hang:
        returncode = None
        output = b"".join(part or b"" for part in (hang.stdout, hang.stderr)).decode()

    assert returncode != 0
    assert figures(output).get("done") != 1
    assert "tokar_trim.vvp: Unable to open input file" in output
